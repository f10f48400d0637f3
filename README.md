# veesampleclock

veesampleclock is a 4.5 GHz sampling-clock PLL for a high-speed ADC, designed at transistor level on the ASAP7
predictive FinFET kit at 0.7 V. It multiplies a 250 MHz reference by N = 16 to 19 (4.0 to 4.75 GHz). The loop
is hybrid: a PFD and a linear charge pump into a resistor form the proportional path, which sets the bandwidth,
and a bang-bang detector with a digital accumulator and a current DAC forms the integral path, which removes
static frequency error. The bandwidth is calibrated on chip by modulating the divider between 17 and 18 and
measuring every feedback period with a ring-oscillator TDC, after the method of the thesis "Design of a
Bandwidth Calibration Unit for a PLL" (chapters 3 and 4).

## Block diagram

```
 ref 250 MHz ──┬──────────────► pfd ── up/dn ──► charge_pump ──► prop_filter ──► vprop ─┐
               │                 ▲                (code 10..31)   R ∥ Crip              │
               ├──► bbpd ── early ──► [logic] integral_path ──► integral_dac ── iint ┐  │
               │      ▲                    │ band, pump_code, S, mod, tdc_en          │  │
               │      │                    ▼                                        ▼  ▼
               │      fb ◄── divider_counters ◄── prescaler (4/5) ◄── ring_vco ◄── vco_regulator
               │      │      └─ fb_count (Gray) ──► [logic]                 │
               │      └──► tdc (gated) ──► [logic] cal_datapath             ▼
 vref ─► bias ─► pump, DAC and regulator currents, vcm          output_buffer ─► 40 fF per side
```

Each analog block is one subcircuit in `circuits/`, with the reason for each size beside the device. The logic
is SystemVerilog in `rtl/`. The behavioural model is in `model/`, and the measurements, fits and simulation
helpers are the Python package `veesample/`.

## Results

Figures come from the runs named in the last column. "Schematic" means the transistor subcircuits with 0.15 fF
of wire load on every local net. No layout exists, and nothing here is extracted.

| Quantity | tt | ss | ff | Limit | Source and run |
|---|---|---|---|---|---|
| RESULTS_TABLE |

## Set-up and use

Two commands do everything, each from a fresh clone. They install the Python packages in `requirements.txt`
and build the Verilog-A models and the Verilator library first.

```
make loop     # the closed loop on transistors at tt, with its lock and power figures
make test     # the unit tests of the measurements, the logic and the model
```

Other targets: `make vco` (the band table at tt), `make model-cal` (the behavioural loop and the calibration
metric at three pump codes), `make tables` (gm/ID and delay tables of the kit's devices), `make rtl-reset`,
`make rtl-lint`, `make rtl-synth` and `make cosim-test`.

## Sign-off

The project needs `signoff`, the sign-off command installed on this machine. `signoff run signoff/pll.toml`
runs every bench at the typical, slow and fast corners and holds each figure to the specification's limits in
`signoff/pll.limits.toml`, which is a locked copy and never edited here. Its last line is the verdict, and only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`
with its reason. CI (`.ci/run`) builds everything from source, runs `make test` and `make model-cal`, runs
`signoff run signoff/pll.toml` whole and prints `signoff/pending`.

## Documents

- `doc/design_review.rst`: the review of the plan, each finding with its fix and the test or run that covers it.
- `doc/failures.rst`: the design failures met on the way, with cause and fix.
