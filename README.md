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

vref is 0.35 V, applied through 1 kohm in every bench. Each of the bias block's copies carries vref over 35 kohm,
10 uA at tt.

Each analog block is one subcircuit in `circuits/`, with the reason for each size beside the device. The logic
is SystemVerilog in `rtl/`. The behavioural model is in `model/`, and the measurements, fits and simulation
helpers are the Python package `veesample/`.

## Results

"Schematic" means the transistor subcircuits with 0.15 fF of wire load on every local net, and "model" the
behavioural loop fitted to block runs of the schematic at the same corner. No layout exists, and nothing here is
extracted. Unless the last column says otherwise, every figure comes from `signoff run signoff/pll.toml` on a
clean clone of commit 6a435a2 (`.ci/run` in the clone with an empty HOME), tabled by `doc/tables/readme_table.py` from its logs;
the same script on the logs of the clean-clone CI of 534519a, the last CI run, gives the same table. Every row that is not met, and every part not
built yet, is listed in `signoff/pending` with its figure.

| Quantity | tt | ss | ff | Limit | Source |
|---|---|---|---|---|---|
| Lowest and highest frequency, GHz | 2.563, 6.119 | 1.962, 5.022 | 3.417, 7.487 | at most 4.0, at least 4.75 | schematic, vco bench |
| Range margin below 4.0 and above 4.75 GHz, % | 35.9, 28.8 | 50.9, 5.7 | 14.6, 57.6 | at least 5 | schematic, vco bench |
| Least band overlap in 4.0 to 4.75 GHz, % | 10.14 | 11.69 | 9.35 | at least 3 | schematic, vco bench |
| DAC span less the largest band step, points | 11.1 | 12.5 | 10.2 | at least 5 | schematic, vco bench |
| DAC step at 4.5 GHz, MHz | 0.282 | 0.300 | 0.257 | at most 0.5 | schematic, vco bench |
| Kvp at vcm, GHz/V | 3.47 | 3.56 | 3.37 | 2.17 to 5.0 | schematic, vco bench |
| Port slope at vcm against its mean over +/-80 mV, % | 2.9 | 2.0 | 4.3 | at most 10 | schematic, vco bench |
| Ring and regulator power, mW | 2.50 | 2.02 | 3.11 |  | schematic, vco bench |
| Pushing, worst of 10, 30 and 100 MHz, GHz/V | 0.139 | 0.122 | 0.144 | at most 0.3 | schematic, vco bench |
| Regulator's share of jitter, ps | 0.42 |  |  | at most 0.7 | schematic noise and model transfer, vco bench |
| Regulator loop gain, dB, and phase margin, degrees | 46.7, 80 | 36.9, 88 | 52.6, 67 | at least 30 and 45 | schematic, regulator bench |
| Regulator start-up to 1% from en, supply settled, us | 0.49 | 0.88 | 0.26 | at most 1.0 | schematic, regulator_startup bench |
| Phase error from cycle 30 to its first turn after the hand-over, ps | 4.69 | 3.97 | 4.44 | at most 10 | settling run of the loop bench (behavioural ring and divider, other blocks schematic) |
| Static error of the DAC preset with the pump's offset, ps | 16.0 | 15.8 | 15.3 | at least 15 | schematic, loop bench presets |
| PFD and pump offset in the preset, ps | 1.1 | 10.7 | 0.8 |  | schematic, loop bench presets |
| fb count and Gray errors in ten locked cycles | 0, 0 | 0, 0 | 0, 0 | 0 | schematic, loop bench transistor run |
| Transistor run from 20 ps behind lock, first and last error, ps | 22.3, 2.6 | 23.1, 1.0 | 21.6, 2.4 | toward zero | schematic, loop bench transistor run |
| First four decisions of the transistor run call for the correcting step | 1 | 1 | 1 | 1 | schematic, loop bench transistor run |
| Power in lock, TDC off, mW | 3.17 | 2.59 | 3.92 | at most 20 at tt | schematic, loop bench transistor run |
| Fitted model's worst error from cycle 30 to 200, ps | 4.20 | 4.52 | 4.40 | at most 10 | model, loop bench |
| Tracking gear's limit cycle after the hand-over, rms, low and high end of the lock window, ps | 0.86, 0.64 | 0.77, 0.62 | 0.80, 0.60 | at most 1.4 | model with pll_ctrl, loop bench |
| Cycle at which locked rises, low and high end | 261, 261 | 267, 261 | 263, 261 |  | model with pll_ctrl, loop bench |
| Model against the settling run, % | 2.1 | 3.3 | 1.4 | at most 20 | model and settling run, loop bench |
| Calibrated pump code | 16 | 15 | 16 |  | model, model bench with the RTL search |
| Calibrated bandwidth, MHz, and peaking, dB | 8.24, 0.03 | 8.52, 0.04 | 7.54, 0.03 | 6.8 to 9.2, at most 2 | model, model bench |
| Integral path's move of calibrated bandwidth, %, and peaking, dB, at half to twice the detector error | 1.41, 0.122 | 1.16, 0.147 | 2.80, 0.117 | at most 5 and 0.5 | model, model bench |
| Behavioural tones' bandwidth, MHz, and peaking, dB, tracking with seeded wander | 8.68, 0.029 | 8.78, 0.036 | 7.76, 0.019 |  | model, model bench |
| Behavioural against linear bandwidth, %, and peaking, dB | 5.24, 0.015 | 2.91, 0.019 | 2.58, 0.007 | at most 10 and 0.5 | model, model bench |
| Default-code bandwidth, MHz, and peaking, dB | 9.58, 0.02 | 10.78, 0.02 | 8.75, 0.02 | locks, at most 3 | model, model bench |
| vprop swing either side of vcm during calibration, mV | 53.7 | 47.5 | 62.5 |  | model, model bench |
| PFD reset pulse, shortest and longest, ps | 38.5, 41.8 | 47.7, 52.4 | 33.1, 35.6 | 30 to 60 | schematic, pfd bench |
| PFD net width error against the offset, and at zero offset, ps | 1.75, 0.36 | 2.05, 0.59 | 1.61, 0.22 | at most 5, within 1 | schematic, pfd bench into the real pump |
| PFD pulses beyond one a period, up and dn, or missing | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 | 0 | schematic, pfd bench over offsets to +/-1.5 ns |
| Pump mismatch, nominal and worst of 10 seeds, % | 0.22, 3.77 | 1.72, 3.28 | 0.11, 4.19 | at most 5 | schematic, pump_seeds bench |
| Pump current between pulses, uA, and charge swing a cycle, fC | 0.021, 0.011 | 0.219, 0.044 | 0.014, 0.006 | at most 0.5 and 0.1 | schematic, pump_settle bench |
| Pump follower's phase margin, degrees | 75 | 68 | 83 | at least 45 | schematic, pump_follower bench |
| vcm, V, and its movement at a pump pulse, mV | 0.274, 0.59 | 0.267, 0.87 | 0.277, 1.03 | at most 2 mV | schematic, bias and vcm_pulse benches |
| Bias copy error, nominal and worst of 10 seeds, % | 0.08, 2.45 | 0.29, 2.35 | 0.06, 2.55 | 2 and 5 | schematic, bias bench |
| BBPD offset, ps, and slowest decision, ps | 0.003, 66 | 0.004, 92 | 0.003, 50 | 1, 1000 | schematic, bbpd bench |
| TDC stage delay, ps | 10.62 | 14.42 | 8.26 | 8 to 15 | schematic, tdc bench |
| TDC capture errors over 81 captures | 0 | 0 | 0 | 0 | schematic, tdc_capture bench |
| Divider held level, % of vdd | 97.4 | 97.4 | 97.1 | at least 90 | schematic, divider bench at 4.5, 3.4 and 2 GHz |
| Divider periods other than 17 or 18 with mod toggled | 0 | 0 | 0 | 0 | schematic, divider bench |
| Output buffer duty cycle, % | 51.8 | 50.5 | 52.1 | 47 to 53 | schematic, buffer bench |

Bandwidth is the closed-loop -3 dB of the phase transfer at N = 18 with the ripple pole, the PFD's sampling and
the port pole. The integral path sits beside the proportional path behind two lags. One is the integral port's
pole, which the model bench measures at its corner with the loop bench's lag deck (21.0, 32.5 and 12.9 ns at tt,
ss and ff). The other is a decision delay of 16 reference cycles for the vote count and the half cycle, fitted
once to a reference-modulation run of the behavioural loop (tt, code 14, 8000 cycles, 6.31 ps rms at the
detector). The bang-bang detector is linearised at an rms error of 4.69 ps, the ring's 4.39 ps estimate at tt
with the budget's other random terms. That estimate exists at tt alone and stands for every corner. Bandwidth and
peaking are also printed at half and twice that error, with the DAC step that the model bench measures in the
lock band. The tracking gear takes 128 net votes a DAC step, so over that range of error the integral path moves
the calibrated bandwidth by at most 1.41, 1.16 and 2.80% from the held loop's 8.36, 8.62 and 7.71 MHz, and its
peaking by at most 0.12, 0.15 and 0.12 dB (rows tracking_bandwidth_share and tracking_peaking_share). With 16
votes, as before, peaking rose by 2.2 dB at half the error, and 31 votes, the most that the old counter held,
still gave about 0.9 dB. A_target (0.3439) is the fitted model's metric at 8 MHz at tt with the integral path
tracking.

The model bench also runs the behavioural loop at the calibrated code for 1500 cycles with the integral path
tracking and a seeded reference wander of about 6 ps rms at the detector, and fits the bandwidth of its reference
tones. It agrees with the linear loop's within 5.24, 2.91 and 2.58% and 0.015, 0.019 and 0.007 dB (rows
tracking_check_bandwidth and tracking_check_peaking). Such fits spread by about 7% over the quarters of one
8000-cycle run, so the bandwidth row carries the run's own scatter. The calibration at 0.65 and 1.5 times the tt
Kvp ended at codes 25 and 10 with cal_fail low (8.41 and 7.58 MHz; `make model-kvp` by hand with the final
A_target, the measured DAC step and 128 votes). Code 10 is the lowest code, and its metric lies within the
window by 0.0125 of 0.0172, so little margin is left at that end.

With the ripple capacitor ten times its value (`tests/faults/ripple_cap_decade.patch`, a [[fault]] entry) the
model bench reads the slipped filter from the netlist, and calibrated peaking rises to 5.29, 4.70 and 3.50 dB at
tt, ss and ff, so the row peaking_calibrated fails at every corner (the faults' runs of the clean-clone CI of
f121047). The search run stops when `done` rises and holds enough measurements for either end code, so the
faulted bench takes about as long as the plain one.

The loop bench uses the specification's two-run method, because the whole transistor deck took 34 minutes at
tt with the machine loaded. The settling run puts a behavioural ring and divider, fitted to the chain's runs at
that corner, among the other blocks on transistors, and starts from the preset codes with a 100 ps step. Its DAC
preset holds 15 to 17 ps of static error measured at the corner: the chain's frequency error at the preset through
the port's measured curve, plus the PFD and pump's own offset from a short run with fb on the reference and 20 ps
behind it. The behavioural ring takes the DAC current through a copy of the port's diode and its 5 pF, and the
bench measures that time constant; the fitted model carries it and the pump's offset, and runs the same step from
the same presets. The ten transistor cycles start in lock: a warm-up with the PFD idle runs in 12 ns segments until
the ring moves less than 0.3 MHz in 2 ns, every node starts where the warm-up left it, the DAC sits at the code
that puts the settled ring on 4.5 GHz, and fb lags by 20 ps. The pump code is the register's default of 18,
because the lock row must hold whether or not calibration has run. The presets try two DAC codes at once and
keep the one whose measured static error lies nearest 15.6 ps in the 15 to 17 ps window. Every tuning and
preset run of the chain after the first starts where the run before it ended, so only the first waits for the
regulator to settle, and the settling deck's operating point is searched from the bias and regulator voltages
where the last of them ended. The warm-up still starts from an operating point. The transistor run
starts as soon as the band and code are tuned, and the settling run and the model's step follow the presets, one
ngspice process each. The settling run runs 56 cycles. Its bang-bang decision first changes sign at cycles 34, 35
and 37 at tt, ss and ff, its error first turns after that at cycles 43, 45 and 45 (at -4.69, -3.97 and -3.23 ps),
and the lock row takes the largest error from cycle 30 to that turn. The TDC, gated off in lock, stands in that
deck as the two gates that load fb. The ten transistor cycles run in the tracking gear, where no DAC step comes in
ten cycles. early is probed, and its first four decisions call for the step that corrects the 20 ps start at every
corner (row loop_early_sign). In the acquisition gear those cycles ran at every corner only with 0.1 fC of
truncation charge, which CI's time does not hold (`signoff/pending`). The model's step runs 200 cycles with its
edges read at interpolated crossings, and the error swings in the acquisition gear's limit cycle (row
lock_rest_model, from cycle 30 on).

Two hand-over runs follow the model's step, with pll_ctrl itself through d_cosim, held in CLOSE at the bench's
presets until its reset releases, 16 codes inside each end of the lock window (codes 224 and 1855). locked rises at
cycles 261 to 267 (row handover_lock), and over the last 256 of 700 cycles the tracking gear's limit cycle is 0.86,
0.77 and 0.80 ps rms at the low end and 0.64, 0.62 and 0.60 ps at the high end, 2.4 to 2.8 ps peak to peak at the
low end, where the port lags by 40 to 108 ns (row handover_limit_cycle, at most the budget's 1.4 ps). That rms is
the limit-cycle term of the jitter budget. At 128 votes a step the tracking gear moves slowly, so the low end's
error keeps a mean of -3.2, +9.5 and -4.6 ps over that window and peaked at 11.6 ps after lock at ss
(`signoff/pending`, tracking_after_handover).

The unary DAC's own cell is not in the netlists yet (`signoff/pending`, integral_dac_unary). On the branch
dac-unary its worst fine step over ten mismatch seeds is 0.409, 0.522 and 0.414 MHz at tt, ss and ff, and its
smallest 0.218, 0.331 and 0.187 MHz (dac bench, `signoff sim` on that branch at 385cc4f, schematic), against
-32.5 to +25 LSB for the segmented cell's 1023 to 1024 step at tt.

The loop bench's steps, each with its effect in `benches/loop.py`:

| Run | Step |
|---|---|
| Tuning and preset chains | 4 ps, 55 steps a cycle |
| Warm-up and transistor run | 3 ps, 74 steps a cycle (4.4 ps stopped at a reference edge at tt, 3.5 ps at ff) |
| Settling run | up to 20 ps with 0.1 fC of truncation charge |
| Pump offset run | up to 10 ps with 0.1 fC |
| Port lag run | 500 ps |

### CI time

CI must stay within 60 minutes on 8 cores and 200 CPU-minutes in all (user plus system of `.ci/run`), so that a
2-core machine still finishes it. Every bench prints its own `cpu_seconds` (a deck through
`veesample/cpu_time.sh`, a script from its own and its children's usage), `.ci/run` prints the run's total at its
end, and `doc/tables/cpu_table.py` tables a run's logs by bench and corner.

A clean-clone `.ci/run` with an empty HOME on this 8-core machine, otherwise idle, took:

| Commit | Wall | CPU, user plus system | Notes |
|---|---|---|---|
| before the cuts | 101 min | 677 min | |
| 4b50b32 | 44.8 min | 293.5 min | the vco bench stopped at ff, so about 310 in full |
| f1362cd | 31.1 min | 213.6 min | green |
| f9c718e | 27.2 min | 188.3 min | green (186.8 user, 1.5 system) |
| 0c8c654 | 24.7 min | 167.8 min | green (166.5 user, 1.3 system) |
| f121047 | 29.8 min | 193.2 min | the hand-over run at ss restarted on the rail (191.6 user, 1.5 system) |
| 6a435a2 | 31.7 min | 208.2 min | green (206.5 user, 1.7 system); the Results table comes from this run |
| db0379d | 33.8 min | 220.7 min | green (218.9 user, 1.8 system), `time bash .ci/run` with this machine's HOME and no shared folder, so the lock item was not applicable; every figure of the Results table the same as in the run of 6a435a2 |
| 4f7f592 | 34.7 min | 240.2 min | green (238.3 user, 1.9 system), empty HOME and the shared folder beside the clone, lock item passed; only documents changed after db0379d |
| 534519a | 27.0 min | 184.2 min | green (182.9 user, 1.3 system), `time bash .ci/run` with this machine's HOME and no shared folder, so the lock item was not applicable; only documents changed after db0379d, and its Results table is the same as that of 6a435a2 |

So the wall figure is met and the CPU figure is not: 208.2, 220.7 and 240.2 CPU-minutes stand against 200, and
`signoff/pending` lists it (ci_time). The same decks took 184.2 and 240.2 CPU-minutes in the runs of 534519a and
4f7f592, so a run's CPU figure moves by about 30% with the machine, and one run under 200 does not meet the budget. Against the run of 0c8c654 the benches that this change touched grew by about 20 CPU-minutes
(loop +631 s, the model bench +248 s and its three fault reruns +293 s, logic +26 s), and the benches that it did
not touch took 15 to 48% more than in that run (divider 918 against 622 s, vco 1872 against 1638, tdc_capture
1451 against 1267) on the same decks. Both runs of this change had an empty HOME and the shared folder beside the
clone, and their lock items passed. CPU-seconds by bench in the run of 6a435a2, from each bench's own
`cpu_seconds` (`doc/tables/cpu_table.py`), against 0c8c654:

| Bench | tt | ss | ff | All corners | At 0c8c654 | What changed after 0c8c654 |
|---|---|---|---|---|---|---|
| loop | 1412 | 1529 | 1508 | 4449 | 3818 | two hand-over runs with pll_ctrl in the model step (about 110 s a corner), the settling run to 56 cycles with the gated TDC as its fb gates (about 70 s less a corner) |
| vco, with pushing and regulator noise | 616 | 607 | 650 | 1872 | 1638 | none |
| tdc_capture | 507 | 420 | 525 | 1451 | 1267 | none |
| divider | 301 | 298 | 319 | 918 | 622 | none |
| model | 259 | 253 | 260 | 771 | 523 | the integral port's lag run and a 1500-cycle tracking check, fewer search steps at the new A_target |
| pump_settle, vcm_pulse, pump_seeds, regulator_startup, bias, pump_follower, regulator | | | | 783 | 678 | the start-up bench's replica figures |
| prescaler, bbpd, tdc, pfd, buffer | | | | 714 | 488 | none |
| logic | 106 | | | 106 | 80 | the rail case at 128 votes a step |
| all benches | 3702 | 3612 | 3802 | 11116 | 9113 | |

In the run of 6a435a2 the two faults took 993 CPU-seconds (the model bench again at each corner, 891, and the
logic bench, 102). A bench's CPU-seconds move with the machine's load and speed, so single figures compare only
roughly between runs; ngspice's time points are the steadier measure.

Rows that this change moved, from the run of 0c8c654 to that of 6a435a2 (tt / ss / ff):

| Row | 0c8c654 | 6a435a2 | Why |
|---|---|---|---|
| Phase error of the settling run, ps | 3.77 / 2.80 / 4.44 at cycle 40 | 4.69 / 3.97 / 4.44 | counted to the error's first turn after the hand-over (cycles 43, 45 and 45) |
| Fitted model's worst error from cycle 30, ps | 4 / 5 / 4 | 4.20 / 4.52 / 4.40 | edges at interpolated crossings, not on the 1 ps step |
| Model against the settling run, % | 2.4 / 3.4 / 1.7 | 2.1 / 3.3 / 1.4 | the model's interpolated edges |
| Calibrated pump code | 14 / 13 / 14 | 16 / 15 / 16 | A_target 0.3439 for 8 MHz with the integral path tracking at 128 votes |
| Calibrated bandwidth, MHz, and peaking, dB | 8.45, 1.22 / 8.65, 1.41 / 7.89, 1.17 | 8.24, 0.03 / 8.52, 0.04 / 7.54, 0.03 | the integral path's pole and delay, 128 votes a step, the new A_target |
| Default-code bandwidth, MHz, and peaking, dB | 10.71, 0.81 / 11.84, 0.83 / 9.89, 0.78 | 9.58, 0.02 / 10.78, 0.02 / 8.75, 0.02 | the same |
| vprop swing during calibration, mV | 52.8 / 47.1 / 61.5 | 53.7 / 47.5 / 62.5 | the calibration's pump code |
| Every other row of the Results table | | the same to the printed digit | the same decks |

The steps of the loop's transistor run (3 ps), the TDC capture (5 ps), the divider (3.5 ps) and the prescaler
(2 ps) sit at the coarsest that ran at every corner, since coarser ones stop on a Newton solve that BSIM-CMG turns
to NaN and that every retry starts from again (`doc/failures.rst`).

The ring's share of jitter at tt, from .noise at 12 bias points through the impulse sensitivity function of 30
charge kicks and the linear loop's 1 - T at 8 MHz, is 4.39 ps against its 2 ps budget (schematic estimate,
`benches/ring_jitter.py` by hand, `doc/ring_noise.rst`). The proportional port's devices give most of it, and a
copy with the port at 16 times its current and the stages at twice their size estimates 1.71 ps, which the
seeded-noise cross-check puts near 2.1 ps. That copy met the loop and model rows at tt by hand but has not run them at ss and ff. A third
copy, the whole ring at ten times its fins with the port's input side at sixteen and the regulator scaled to
match, estimates 1.32 ps, or 1.51 ps with the cross-check's ratio, at 1.11 mW of ring power (`benches/ring_jitter.py`
by hand on the branch ring-noise). Neither copy has run the vco, loop and model benches at every corner, so the
netlists keep the first ring and the row is listed with its 4.39 ps.

With the detector's hold latch reversed (`tests/faults/bbpd_swapped.patch`, applied to a copy and run once at tt
outside CI, before the pump's sink loop was stabilised), the settling run gives 43.5 ps from cycle 30 on and ends
37.9 ps off, so the row catches a reversed integral path.

Block benches ran once at ff models, 0.665 V and 125 C with `make ff-hot`; `doc/ff_hot.rst` holds those figures,
taken before the pump's gate balance, its sink loop's compensation, the zero in its follower and the TDC capture
bench's shorter fb period, so they are not current. After the gate balance the PFD's net width error there is 2.18 ps, and the
pump's worst seed stays at 5.97%, which is listed (pfd and pump_seeds benches by `signoff sim ... --corner ff --at
vdd=0.665 --at temp=125`, before the sink loop's new compensation).
`doc/plots/tuning.png` shows the band table at tt, ss and ff, drawn by `doc/plots/tuning.py` from the vco bench's
logs of the CI run of 6a435a2 (the same figures as in the run of 0c8c654). `doc/plots/lock_tt.png` shows that
run's 56-cycle settling run at tt with the fitted model's 200-cycle step, drawn by `doc/plots/lock.py` from its
`settle_errors.txt` and `model_errors.txt`.

## Logic

The logic is `rtl/pll_ctrl.sv`, clocked by clk_ref and, for the TDC datapath, clk_fb. After reset the sequencer
enables bias and regulator, waits 1 us, searches the band at N = 18 over 64-cycle windows with the pump code at 0,
recounts the two bracketing bands over 512 cycles and keeps the nearer, then searches the DAC's upper bits over
256-cycle windows and closes the loop in the acquisition gear. rst_n must be held low until vdd and vref have
settled. If it is released during the supply ramp, the regulator's set node charges only through its 1 Mohm and
200 pF filter, and vreg takes hundreds of microseconds to reach its value. Lock needs 256 cycles without a count
error and a change of sign of the bang-bang decision within the last 16. Before calibration the band and DAC are
searched again for 17.5 fref with the DAC then held, so the modulated swing is centred on vcm. Calibration runs at
N = 18 with the TDC on and the integral path held, one pump code a step from the default toward A_target, and
keeps the code of least |A - A_target|. The operating S is then set, the code is scaled by N/18, band and DAC are
searched again and the loop relocks, and only then does `locked` rise. A count error, 255 cycles with the DAC in
its outer 10% or a SWALLOW write restarts the band search with the calibrated code kept.

fb_count and early are sampled on the falling edge of clk_ref. A calibration request crosses to clk_fb as a step
of a 2-bit Gray sequence and its answer comes back the same way, so a one-cycle restart is never lost, and a
clk_ref watchdog allows 4096 cycles a measurement. Manual mode (CONTROL bit 0) hands band, pump code, swallow,
DAC preset and the gates to the registers, which the transistor loop bench uses.

| Port | Width | Direction | Use |
|---|---|---|---|
| clk_ref, rst_n | 1 | in | reference clock, asynchronous reset held low until vdd and vref have settled |
| clk_fb | 1 | in | feedback clock; the TDC outputs are captured on its falling edge |
| early | 1 | in | BBPD decision, 1 when the fb edge comes before the reference edge (oscillator fast) |
| fb_count | 4 | in | Gray-coded count of fb edges |
| tdc_state, tdc_count_a, tdc_count_b | 9, 5, 5 | in | TDC outputs, held for one fb period |
| reg_addr, reg_wdata, reg_write, reg_rdata | 4, 16, 1, 16 | in, in, in, out | register port |
| band | 5 | out | band code; a higher code switches in more capacitance and lowers the frequency |
| dac_coarse, dac_fine | 63, 63 | out | integral DAC unit lines; unit i of a bank is on when its count exceeds i; value = 32 coarse + fine, 0 to 2079; a higher value raises iint and the frequency; early = 1 steps it down |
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
| 4 | DAC_PRESET | rw | 0x07E0 | [11:6] coarse, [5:0] fine (31 and 32 at reset, value 1024); in manual mode a write loads the integral path; above 0x0FFF refused |
| 5 | DAC_CODE | r | | [11:6] coarse, [5:0] fine of the integral DAC |
| 6 | METRIC | r | 0 | last measured metric, UQ1.15 |
| 7 | A_TARGET | rw | `A_TARGET_RESET` | search target |
| 8 | STATUS | r, a write clears [4] | | [0] cal_done, [1] cal_fail, [2] locked, [3] calibration busy, [4] write_error, set by any refused or clamped write |
| 9 | WINDOW | rw | A_TARGET_RESET / 20 | largest error accepted at code 10 or 31 |
| 10 | CODES | r | | [4:0] calibrated code, [9:5] pump_code, [14:10] band |
| 11 | SEQUENCE | r | | [3:0] state, [4] operating, [8:5] feedback count in binary |

In tracking the integral path steps the fine count at most once every 128 reference cycles, and once every 2 in
the acquisition gear. A step up from fine 63 goes to coarse + 1 and fine 32, and a step down from fine 0 to
coarse - 1 and fine 31, so the value moves by one LSB. The value saturates at 0 and 2079. The DAC search sets the
coarse count's upper four bits with fine at 32 and closes the loop at the centre of the last step. The outer 10%
of the value is below 208 or above 1871.

## Set-up and use

Two commands do everything, each from a fresh clone. They install the Python packages in `requirements.txt`
and build the Verilog-A models and the Verilator library first.

```
make loop     # the closed loop on transistors at tt, with its lock and power figures
make test     # the unit tests of the measurements, the logic and the model
```

`make loop` runs `benches/loop.py` at tt (presets, the settling run, the ten-cycle transistor run and the model's
step) and prints its figures; its runs land in `build/loop/tt`. `signoff sim signoff/pll.toml loop --corner tt`
runs the same bench under the sign-off command and holds it to the rows. Other targets: `make vco` (the band
table at tt), `make model` (block fits, calibration and loop figures at tt), `make model-target` (A_target),
`make model-cal` (the nominal behavioural loop's metric at codes 12, 18 and 28 against the closed form),
`make logic-bench` (the cocotb bench and the reset test), `make ff-hot` (block benches at ff models, 0.665 V and
125 C), `make tables` (gm/ID and delay tables of the kit's devices), `make rtl-lint`, `make rtl-synth` and
`make cosim-test`.

## Sign-off

The project needs `signoff`, the sign-off command installed on this machine. `signoff run signoff/pll.toml`
runs every bench at the typical, slow and fast corners and holds each figure to the specification's limits in
`signoff/pll.limits.toml`, which is a locked copy and never edited here. Its last line is the verdict, and only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`
with its reason. CI (`.ci/run`) builds everything from source, runs `make test` and `make model-cal` beside
`signoff run signoff/pll.toml`, which runs whole, and prints their logs and `signoff/pending`.

## Documents

- `doc/design_review.rst`: the review of the plan, each finding with its fix and the test or run that covers it.
- `doc/failures.rst`: the design failures met on the way, with cause and fix.
- `doc/ring_noise.rst`: the ring's phase noise and its share of jitter at tt, from .noise and the impulse
  sensitivity function, with what reaching its 2 ps share takes.
- `doc/ff_hot.rst`: block benches at ff models, 0.665 V and 125 C.
