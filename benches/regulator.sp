Ring regulator: loop gain, phase margin and a load step

* SUPPLIES AND REFERENCE
* The regulator has a supply of its own, so its current is regulator and load.
Vdd vdd 0 {vdd}
Vdd_core vdd_core 0 {vdd}
Vref_source vref_source 0 0.35
Rref vref_source vref 1k
Ven en 0 {vdd}

* CHAIN
* The ring is its mean current at 4.5 GHz, 0.24 mA at 0.43 V, as a resistor. The step adds half of it at 20 ns,
* about what a band step from 12 to 4 adds.
Xbias vdd 0 vref en ibias_cp ibias_dac ibias_reg vcm bias
Ndiode_cp ibias_cp ibias_cp 0 0 nmos_rvt l=21n nfin=2
Ndiode_dac ibias_dac ibias_dac 0 0 nmos_rvt l=21n nfin=2
Xregulator vdd_core 0 ibias_reg en vreg vco_regulator
Rring vreg 0 1.8k
Istep vreg 0 pwl(0 0 20n 0 20.1n 0.12m)

* As in the vco bench, a 10 Gohm shunt on every node lets the operating point converge at ff
.option rshunt=1e10

.control

* LOOP GAIN
* vsense, 0 V in use, carries 1 V of ac here between vreg and the amplifier's input, where the input's impedance is
* far above vreg's, so the loop gain is vreg over that input, inverted.
alter @v.xregulator.vsense[acmag]=1
ac dec 40 10k 10g
let loop = -v(vreg)/v(xregulator.feedback)
let magnitude = db(loop)
let phase = 180/pi*cph(loop)
meas ac loop_gain_db find magnitude at=10k
meas ac crossover_hz when magnitude=0 fall=1
meas ac crossover_phase find phase when magnitude=0 fall=1
let crossover_mhz = crossover_hz*1e-6
let phase_margin_deg = 180 + crossover_phase
echo "regulator_loop_gain_db = $&loop_gain_db"
echo "regulator_crossover_mhz = $&crossover_mhz"
echo "regulator_phase_margin_deg = $&phase_margin_deg"

* LOAD STEP
* Up to 50 ps a step: the regulator has no switching edge, and the step's figures moved by under 1 uV from
* 5 ps steps (tt).
tran 5p 60n 0 50p
* A transient stopped by too small a step still runs the lines below, so its end is checked.
let tend = time[length(time) - 1]
if tend < 60n * 0.999999
  echo "error: the transient stopped at $&tend s"
  quit 1
end
meas tran vreg_v avg v(vreg) from=10n to=20n
meas tran set_v avg v(xregulator.set) from=10n to=20n
meas tran vreg_after_v avg v(vreg) from=50n to=60n
meas tran vreg_trough_v min v(vreg) from=20n to=60n
meas tran core_current avg i(vdd_core) from=10n to=20n
let regulation_error_mv = (vreg_v - set_v)*1e3
let load_step_mv = (vreg_after_v - vreg_v)*1e3
let undershoot_mv = (vreg_after_v - vreg_trough_v)*1e3
let core_ma = -core_current*1e3
echo "regulator_vreg_v = $&vreg_v"
echo "regulation_error_mv = $&regulation_error_mv"
echo "load_step_mv = $&load_step_mv"
echo "load_undershoot_mv = $&undershoot_mv"
echo "regulator_core_ma = $&core_ma"
shell sh $ROOT/veesample/cpu_time.sh
.endc
.end
