Ring regulator start-up from en
.param vdd=0.7 rscale=1 cscale=1 cwire=0.15f
.include ../circuits/bias.sp
.include ../circuits/vco_regulator.sp

* SUPPLIES AND REFERENCE
* bias and regulator are enabled together at 10 ns, as the sequencer does.
Vdd vdd 0 {vdd}
Vref_source vref_source 0 0.35
Rref vref_source vref 1k
Ven en 0 pwl(0 0 10n 0 10.1n {vdd})

* CHAIN
* The ring is its mean current at 4.5 GHz, 0.24 mA at 0.43 V, as a resistor; its own decoupling is in the
* regulator.
Xbias vdd 0 vref en ibias_cp ibias_dac ibias_reg vcm bias
Ndiode_cp ibias_cp ibias_cp 0 0 nmos_rvt l=21n nfin=2
Ndiode_dac ibias_dac ibias_dac 0 0 nmos_rvt l=21n nfin=2
Xregulator vdd 0 ibias_reg en vreg vco_regulator
Rring vreg 0 1.8k

.tran 1n 6u 0 1n

* SETTLING
* The final value is the set node's at the end; each time is from en rising.
.meas tran vreg_final_v avg v(vreg) from=5.5u to=6u
.meas tran set_final_v avg v(xregulator.set) from=5.5u to=6u
.meas tran vreg_1us_v find v(vreg) at=1.01u
.meas tran error_1us_mv param='(vreg_1us_v-vreg_final_v)*1e3'
.meas tran vreg_2us_v find v(vreg) at=2.01u
.meas tran error_2us_mv param='(vreg_2us_v-vreg_final_v)*1e3'
.meas tran vreg_peak_v max v(vreg) from=10n to=6u
.meas tran overshoot_mv param='(vreg_peak_v-vreg_final_v)*1e3'
.end
