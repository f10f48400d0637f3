Integral path through d_cosim, stepped by a held early decision
* Run from the repository root after `make cosim`.
* Instance, each vector MSB first:
*   acos [p10 .. p0 acquire hold early clk rst_n] [d10 .. d0] amod
* din[0] is rst_n and din[15:5] the preset, so the preset bits lead the input list.
* Hold rst_n low from time zero and the code is the preset from the first step.
* A second instance in one deck needs its own copy of the library and another irreversible value,
* because the shim keeps its output state in static storage. Two instances of one file crashed ngspice,
* or with distinct irreversible values ran with wrong codes.

.param vdd=0.7

* STIMULUS
vclock clock_a 0 pulse(0 {vdd} 2n 20p 20p 1.98n 4n)
vreset reset_a 0 pwl(0 0 10n 0 10.02n {vdd})
vearly early_a 0 pwl(0 0 1050n 0 1050.02n {vdd})
vacquire acquire_a 0 pwl(0 {vdd} 410n {vdd} 410.02n 0)
vhold hold_a 0 pwl(0 0 1690n 0 1690.02n {vdd})

* The bridges switch at mid supply with 1 ps of delay, so the logic sees the analog edges unshifted.
abridge [clock_a reset_a early_a acquire_a hold_a] [clk rst_n early acquire hold] bridge_in
.model bridge_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p

* PRESET 1024
apreset_high p10 tie_high
.model tie_high d_pullup
apreset_low9 p9 tie_low
apreset_low8 p8 tie_low
apreset_low7 p7 tie_low
apreset_low6 p6 tie_low
apreset_low5 p5 tie_low
apreset_low4 p4 tie_low
apreset_low3 p3 tie_low
apreset_low2 p2 tie_low
apreset_low1 p1 tie_low
apreset_low0 p0 tie_low
.model tie_low d_pulldown

* LOGIC
acos [p10 p9 p8 p7 p6 p5 p4 p3 p2 p1 p0 acquire hold early clk rst_n] [d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0] amod
.model amod d_cosim simulation="build/cosim/integral_cosim.so" delay=10p

* CODE AS VOLTAGES
aout [d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0] [b10 b9 b8 b7 b6 b5 b4 b3 b2 b1 b0] bridge_out
.model bridge_out dac_bridge out_low=0 out_high=1 t_rise=1p t_fall=1p

.control
tran 0.1n 1850n 0 0.1n
let code = 1024*v(b10) + 512*v(b9) + 256*v(b8) + 128*v(b7) + 64*v(b6) + 32*v(b5) + 16*v(b4) + 8*v(b3) + 4*v(b2) + 2*v(b1) + v(b0)

* Windows sit 1 ns before a rising clock edge, away from the code changes, and span whole step periods.
meas tran code_first find code at=1n
meas tran code_reset find code at=9n
meas tran code_acquire_start find code at=49n
meas tran code_acquire_end find code at=409n
meas tran code_track_end find code at=1049n
meas tran code_early_start find code at=1241n
meas tran code_early_end find code at=1689n
meas tran code_hold_end find code at=1849n

* Expected 2 cycles a step in acquisition and 16 in tracking, and a negative rate while early = 1.
let acquire_cycles_per_step = 90 / (code_acquire_end - code_acquire_start)
let track_cycles_per_step = 160 / (code_track_end - code_acquire_end)
let early_cycles_per_step = 112 / (code_early_end - code_early_start)
let hold_steps = code_hold_end - code_early_end
echo "code_first = $&code_first"
echo "code_reset = $&code_reset"
echo "acquire_cycles_per_step = $&acquire_cycles_per_step"
echo "track_cycles_per_step = $&track_cycles_per_step"
echo "early_cycles_per_step = $&early_cycles_per_step"
echo "hold_steps = $&hold_steps"
.endc
.end
