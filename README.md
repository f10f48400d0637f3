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
| Lowest frequency, GHz | 2.810 | 1.923 | 4.287 (missed) | at most 4.0 | schematic, vco bench in CI's `signoff run` |
| Highest frequency, GHz | 7.423 | 5.103 | 10.907 | at least 4.75 | schematic, vco bench in CI's `signoff run` |
| Least band overlap in 4.0 to 4.75 GHz, % | 9.01 | 3.68 | 12.05 | at least 3 | schematic, vco bench in CI's `signoff run` |
| Kvp at 4.5 GHz, GHz/V | 2.80 | 2.42 | | | schematic, loop bench preset search |
| DAC step at 4.5 GHz, MHz | 0.27 | 0.18 | | at most 0.5 | schematic, loop bench preset search |
| Phase error from cycle 30 on, ps | 5.05 | 18.98 (missed) | does not run | at most 10 | schematic, loop bench in CI's `signoff run` (ff: no band reaches 4.5 GHz at mid DAC code) |
| Power in lock, TDC off, mW | 0.784 | | | at most 20 | schematic, loop bench |
| Loop bench wall time, min | 30.5 | 30.1 | | | whole bench with the preset search, CI's `signoff run` on a clean clone |
| Transistor deck wall time, min | 25.2 to 30.0 | 24.7 to 29.2 | | two-run method above 30 | the closed-loop deck alone, two clean-clone CI runs of `signoff run` with the corners sharing the cores; 18.9 at tt in the reversed-detector run below, with the machine otherwise quiet |
| Phase error from cycle 30 on, ps | 0.50 | | | | model, `make model-lock` |
| Calibration metric at pump code 12, 18, 28 | 0.497, 0.344, 0.223 | | | falls as the code rises | model with the RTL datapath and the tt TDC stage delay of 10.60 ps, `make model-cal` |
| PFD reset pulse, ps | 39.6 | 52.4 | 32.1 | 30 to 60 | schematic, pfd bench |
| Pump up/dn mismatch, % | 0.25 | 1.42 | 0.24 | at most 5 | schematic, pump_match bench (nominal devices) |
| BBPD offset, ps / slowest decision, ps | 0.003 / 67 | 0.003 / 92 | 0.002 / 50 | 1 / 1000 | schematic, bbpd bench |
| TDC stage delay, ps | 10.60 | 14.44 | 8.21 | 8 to 15 | schematic, tdc bench |
| TDC capture errors over one reference period | 0 | 0 | 0 | 0 | schematic, tdc_capture bench |
| Divider periods other than 17 or 18 with mod toggled | 0 | 0 | 0 | 0 | schematic, divider bench |
| Output buffer duty cycle, % | 51.8 | 50.6 | 52.1 | 47 to 53 | schematic, buffer bench |

The loop bench starts from preset codes found by a short run of the loaded oscillator at the same corner, with
the DAC preset 15 ps of static error below target and the integral path in its acquisition gear. The first
reference edge comes 100 ps ahead of the first feedback edge. At tt the error falls from 99.6 ps to -5.5 ps at cycle 28 and ends at 0.7 ps at cycle
40. The whole transistor deck ran within 30 minutes at tt, so the two-run method of the specification is not
used. Under CI's load it reached exactly 30.0 minutes once, so that margin is listed in `signoff/pending`.

The same run with the detector's hold latch reversed (`tests/faults/bbpd_swapped.patch`, applied to a copy
and run once by hand at tt, outside CI) ends 45.8 ps off, so the row catches a reversed integral path.
`doc/plots/lock_tt.png` shows the tt run of `signoff sim signoff/pll.toml loop --corner tt`, whose
figures equal CI's (5.048 ps); `doc/plots/lock.py` generated it from that run's `errors.txt`.
`doc/plots/tuning.png` shows the band table at tt, ss and ff from CI's vco bench runs;
`doc/plots/tuning.py` generated it from their logs. Every row that is not met yet, and every part not built yet, is listed in `signoff/pending`.

## Logic

The logic is `rtl/pll_ctrl.sv`, clocked by clk_ref and, for the TDC datapath, clk_fb. After reset the sequencer
enables bias and regulator, waits 1 us, searches the band at N = 18 over 64-cycle windows with the pump code at 0,
recounts the two bracketing bands over 512 cycles and keeps the nearer, then searches the DAC's upper bits over
256-cycle windows and closes the loop in the acquisition gear. Lock needs 256 cycles without a count error and a
change of sign of the bang-bang decision within the last 16. Before calibration the band and DAC are searched
again for 17.5 fref with the DAC then held, so the modulated swing is centred on vcm. Calibration runs at N = 18
with the TDC on and the integral path held, one pump code a step from the default toward A_target, and keeps the
code of least |A - A_target|. The operating S is then set, the code is scaled by N/18, band and DAC are searched
again and the loop relocks, and only then does `locked` rise. A count error, 255 cycles with the DAC in its outer
10% or a SWALLOW write restarts the band search with the calibrated code kept.

fb_count and early are sampled on the falling edge of clk_ref. A calibration request crosses to clk_fb as a step
of a 2-bit Gray sequence and its answer comes back the same way, so a one-cycle restart is never lost, and a
clk_ref watchdog allows 4096 cycles a measurement. Manual mode (CONTROL bit 0) hands band, pump code, swallow,
DAC preset and the gates to the registers, which the transistor loop bench uses.

| Port | Width | Direction | Use |
|---|---|---|---|
| clk_ref, rst_n | 1 | in | reference clock, asynchronous reset |
| clk_fb | 1 | in | feedback clock; the TDC outputs are captured on its falling edge |
| early | 1 | in | BBPD decision, 1 when the fb edge comes before the reference edge (oscillator fast) |
| fb_count | 4 | in | Gray-coded count of fb edges |
| tdc_state, tdc_count_a, tdc_count_b | 9, 5, 5 | in | TDC outputs, held for one fb period |
| reg_addr, reg_wdata, reg_write, reg_rdata | 4, 16, 1, 16 | in, in, in, out | register port |
| band | 5 | out | band code; a higher code switches in more capacitance and lowers the frequency |
| dac_code | 11 | out | integral DAC; a higher code raises iint and the frequency; early = 1 steps it down |
| pump_code | 5 | out | charge pump code, 0 during the searches |
| swallow, mod | 2, 1 | out | N = 16 + S - mod |
| tdc_en, vco_en | 1 | out | gates |
| locked, cal_done, cal_fail | 1 | out | status |

| Address | Register | Access | Reset | Contents |
|---|---|---|---|---|
| 0 | CONTROL | rw | 0x0010 | [0] manual, [1] vco_en, [2] tdc_en, [3] hold, [4] acquire (these act in manual mode), [5] cal_start and [6] restart (write 1, read 0); a write with bits 15:7 set is refused |
| 1 | BAND | rw | 16 | manual band; above 31 refused |
| 2 | PUMP_CODE | rw | 18 | default code, used before calibration, after a failed one and in manual mode; below 10 or above 31 clamped |
| 3 | SWALLOW | rw | 2 | operating S; above 3 refused; once calibrated, a write searches again at the new N |
| 4 | DAC_PRESET | rw | 1024 | in manual mode a write loads the integral path; above 2047 refused |
| 5 | DAC_CODE | r | | integral DAC code |
| 6 | METRIC | r | 0 | last measured metric, UQ1.15 |
| 7 | A_TARGET | rw | `A_TARGET_RESET` | search target |
| 8 | STATUS | r, a write clears [4] | | [0] cal_done, [1] cal_fail, [2] locked, [3] calibration busy, [4] write_error, set by any refused or clamped write |
| 9 | WINDOW | rw | A_TARGET_RESET / 20 | largest error accepted at code 10 or 31 |
| 10 | CODES | r | | [4:0] calibrated code, [9:5] pump_code, [14:10] band |
| 11 | SEQUENCE | r | | [3:0] state, [4] operating, [8:5] feedback count in binary |

In tracking the integral path steps dac_code at most once every 16 reference cycles, and once every 2 in the
acquisition gear. dac_code saturates at 0 and 2047.

## Set-up and use

Two commands do everything, each from a fresh clone. They install the Python packages in `requirements.txt`
and build the Verilog-A models and the Verilator library first.

```
make loop     # the closed loop on transistors at tt, with its lock and power figures
make test     # the unit tests of the measurements, the logic and the model
```

`make loop` runs `benches/loop.py` at tt and prints its figures, and its runs land in `build/loop/tt`.
`signoff sim signoff/pll.toml loop --corner tt` runs the same bench under the sign-off command and holds it to
the rows. Other targets: `make vco` (the band table at tt), `make model-cal` (the behavioural loop and the calibration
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
