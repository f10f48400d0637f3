prescaler: divide ratios at 4.5 and 6 GHz and the clock input capacitance
.include $PDK_ROOT/asap7/models/ngspice/7nm_TT.pm
.param vdd=0.7 rscale=1.0 cscale=1.0 cwire=0.15f
.include ../circuits/prescaler.sp
.include ../circuits/divider_counters.sp

.param vring=0.5
.param tmid=4.5e9 tmid_cycle={1/tmid}
.param tfast=6e9 tfast_cycle={1/tfast}

* SOURCES
* ring swing 0 .. 0.5 V through 200 Ohm, edges 20% of the cycle
vdd vdd 0 {vdd}
vmid ringmid 0 pulse(0 {vring} 0 {0.2*tmid_cycle} {0.2*tmid_cycle} {0.3*tmid_cycle} {tmid_cycle})
rmid ringmid clkmid 200
vfast ringfast 0 pulse(0 {vring} 0 {0.2*tfast_cycle} {0.2*tfast_cycle} {0.3*tfast_cycle} {tfast_cycle})
rfast ringfast clkfast 200

* mc = 0, then 1 from 8 ns
vmc mcsrc 0 pwl(0 0 8n 0 8.03n {vdd})
rmc mcsrc mc 1k

* DEVICES
* each prescaler drives the counters it feeds; S = 2 and mod = 0 there
xpmid vdd 0 clkmid mc premid prescaler
xpfast vdd 0 clkfast mc prefast prescaler
xdmid vdd 0 premid vdd 0 0 mcmid fbmid m3 m2 m1 m0 divider_counters
xdfast vdd 0 prefast vdd 0 0 mcfast fbfast f3 f2 f1 f0 divider_counters

* The counters' flip-flops are dynamic and float at DC, so the run starts from zero without an operating point.
.tran 1p 16n 0 1p uic

* RATIOS
* three output periods in each half, after 3 ns of start-up and 2 ns after mc steps
.meas tran mid0_start when v(premid)='vdd/2' rise=1 td=3n
.meas tran mid0_end when v(premid)='vdd/2' rise=4 td=3n
.meas tran ratio_mc0_4g5 param='(mid0_end - mid0_start)/(3*tmid_cycle)'
.meas tran mid1_start when v(premid)='vdd/2' rise=1 td=10n
.meas tran mid1_end when v(premid)='vdd/2' rise=4 td=10n
.meas tran ratio_mc1_4g5 param='(mid1_end - mid1_start)/(3*tmid_cycle)'
.meas tran fast0_start when v(prefast)='vdd/2' rise=1 td=3n
.meas tran fast0_end when v(prefast)='vdd/2' rise=4 td=3n
.meas tran ratio_mc0_6g param='(fast0_end - fast0_start)/(3*tfast_cycle)'
.meas tran fast1_start when v(prefast)='vdd/2' rise=1 td=10n
.meas tran fast1_end when v(prefast)='vdd/2' rise=4 td=10n
.meas tran ratio_mc1_6g param='(fast1_end - fast1_start)/(3*tfast_cycle)'

* LEVELS
.meas tran out_high_6g max v(prefast) from=3n to=16n
.meas tran out_low_6g min v(prefast) from=3n to=16n
.meas tran clock_high_6g max v(xpfast.ck) from=3n to=16n
.meas tran clock_low_6g min v(xpfast.ck) from=3n to=16n

* INPUT CAPACITANCE
* charge drawn through the 200 Ohm over one rising edge and the high level after it, per volt of swing
.meas tran charge_rise integ par('(v(ringmid) - v(clkmid))/200') from='20*tmid_cycle' to='20.5*tmid_cycle'
.meas tran charge_fall integ par('(v(clkmid) - v(ringmid))/200') from='20.5*tmid_cycle' to='21*tmid_cycle'
.meas tran clk_cin_ff param='(charge_rise + charge_fall)/(2*vring)*1e15'


.control
run
shell sh $ROOT/veesample/cpu_time.sh
.endc
.end
