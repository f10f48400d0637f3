prescaler: divide ratios at 6 GHz and the clock input capacitance
.include $PDK_ROOT/asap7/models/ngspice/7nm_TT.pm
.param vdd=0.7 rscale=1.0 cscale=1.0 cwire=0.15f
.include ../circuits/prescaler.sp
.include ../circuits/divider_counters.sp

.param vring=0.5
.param tfast=6e9 tfast_cycle={1/tfast}

* SOURCES
* ring swing 0 .. 0.5 V through 200 Ohm, edges 20% of the cycle
vdd vdd 0 {vdd}
vfast ringfast 0 pulse(0 {vring} 0 {0.2*tfast_cycle} {0.2*tfast_cycle} {0.3*tfast_cycle} {tfast_cycle})
rfast ringfast clkfast 200

* mc = 0, then 1 from 6.2 ns
vmc mcsrc 0 pwl(0 0 6.2n 0 6.23n {vdd})
rmc mcsrc mc 1k

* DEVICES
* The prescaler drives the counters it feeds, with S = 2 and mod = 0. The divider bench runs the same pair
* at 4.5, 3.4 and 2 GHz, so only the 6 GHz case of the rows is run here.
xpfast vdd 0 clkfast mc prefast prescaler
xdfast vdd 0 prefast vdd 0 0 mcfast fbfast f3 f2 f1 f0 divider_counters

* The counters' flip-flops are dynamic and float at DC, so the run starts from zero without an operating point.
* 2 ps, 83 steps a cycle at 6 GHz. Against 1 ps and the 16 ns run it left ratio_mc0_6g at 4.0012 and moved
* ratio_mc1_6g from 4.9987 to 4.9988 (tt, signoff sim). At 3 ps the model returned NaN at 4.4 ns (tt).
.tran 2p 11.6n 0 2p uic

* The measurements are commands in the control section: with .meas lines in the deck, batch ngspice ran the
* whole transient a second time after the control section had ended.
.control
run
* A transient stopped by too small a step still runs the lines below, so its end is checked.
let tend = time[length(time) - 1]
if tend < 11.6n * 0.999999
  echo "error: the transient stopped at $&tend s"
  quit 1
end
meas tran supply find v(vdd) at=1n
let half = supply / 2

* RING CYCLES
meas tran swing max v(ringfast) from=0 to=1n
let ring_half = swing / 2
meas tran fast_first when v(ringfast)=$&ring_half rise=1
meas tran fast_last when v(ringfast)=$&ring_half rise=11
let tfast_cycle = (fast_last - fast_first) / 10

* RATIOS
* three output periods in each half, after 3 ns of start-up and 2 ns after mc steps
meas tran fast0_start when v(prefast)=$&half rise=1 td=3n
meas tran fast0_end when v(prefast)=$&half rise=4 td=3n
meas tran fast1_start when v(prefast)=$&half rise=1 td=8.2n
meas tran fast1_end when v(prefast)=$&half rise=4 td=8.2n
let ratio_mc0_6g = (fast0_end - fast0_start) / (3 * tfast_cycle)
let ratio_mc1_6g = (fast1_end - fast1_start) / (3 * tfast_cycle)
echo "ratio_mc0_6g = $&ratio_mc0_6g"
echo "ratio_mc1_6g = $&ratio_mc1_6g"

* LEVELS
meas tran out_high_6g max v(prefast) from=3n to=11.6n
meas tran out_low_6g min v(prefast) from=3n to=11.6n
meas tran clock_high_6g max v(xpfast.ck) from=3n to=11.6n
meas tran clock_low_6g min v(xpfast.ck) from=3n to=11.6n

* INPUT CAPACITANCE
* charge drawn through the 200 Ohm over one rising edge and the high level after it, per volt of swing
let rise_from = 20 * tfast_cycle
let rise_to = 20.5 * tfast_cycle
let fall_to = 21 * tfast_cycle
let drawn = (v(ringfast) - v(clkfast)) / 200
meas tran charge_rise integ drawn from=$&rise_from to=$&rise_to
let returned = -drawn
meas tran charge_fall integ returned from=$&rise_to to=$&fall_to
let clk_cin_ff = (charge_rise + charge_fall) / (2 * swing) * 1e15
echo "clk_cin_ff = $&clk_cin_ff"
shell sh $ROOT/veesample/cpu_time.sh
.endc
.end
