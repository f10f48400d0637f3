Bias currents and vcm
.param vdd=0.7 rscale=1 cscale=1 cwire=0.15f
.include ../circuits/bias.sp

* SUPPLIES AND REFERENCE
* The second copy runs 10 mV above the first for the vdd sensitivity of vcm.
Vdd vdd 0 {vdd}
Vdd_high vdd_high 0 {vdd+0.01}
Vref_source vref_source 0 0.35
Rref vref_source vref 1k
Ven en 0 {vdd}

* BIAS UNDER TEST
* Each output ends in a diode-connected NMOS, as in its consumer, through a 0 V sensing source.
Xbias vdd 0 vref en cp dac reg vcm bias
Vsense_cp cp cp_diode 0
Vsense_dac dac dac_diode 0
Vsense_reg reg reg_diode 0
Ndiode_cp cp_diode cp_diode 0 0 nmos_rvt l=21n nfin=2
Ndiode_dac dac_diode dac_diode 0 0 nmos_rvt l=21n nfin=2
Ndiode_reg reg_diode reg_diode 0 0 nmos_rvt l=21n nfin=2

* The pump's full 155 uA is pushed into the filter node, then pulled out, and reaches vcm through R.
Rfilter vcm filter {2.7k*rscale}
Crip filter 0 {1.5p*cscale}
Iload 0 filter pwl(0 0 10n 0 10.05n 155u 40n 155u 40.05n -155u 70n -155u)

* SECOND COPY
Xbias_high vdd_high 0 vref en cp_high dac_high reg_high vcm_high bias
Ndiode_cp_high cp_high cp_high 0 0 nmos_rvt l=21n nfin=2
Ndiode_dac_high dac_high dac_high 0 0 nmos_rvt l=21n nfin=2
Ndiode_reg_high reg_high reg_high 0 0 nmos_rvt l=21n nfin=2

.tran 2p 70n
.meas tran ibias_cp_ua avg par('i(vsense_cp)*1e6') from=8n to=10n
.meas tran ibias_dac_ua avg par('i(vsense_dac)*1e6') from=8n to=10n
.meas tran ibias_reg_ua avg par('i(vsense_reg)*1e6') from=8n to=10n
.meas tran vcm_v avg v(vcm) from=8n to=10n
.meas tran vcm_high_v avg v(vcm_high) from=8n to=10n
.meas tran vcm_vdd_mv_per_mv param='(vcm_high_v-vcm_v)/0.01'
.meas tran vcm_sink_v avg v(vcm) from=35n to=40n
.meas tran vcm_source_v avg v(vcm) from=65n to=70n
.meas tran vcm_load_mv param='max(abs(vcm_sink_v-vcm_v), abs(vcm_source_v-vcm_v))*1e3'
.meas tran vcm_peak_v max v(vcm) from=10n to=40n
.meas tran vcm_trough_v min v(vcm) from=40n to=70n
.meas tran supply_ua avg par('-i(vdd)*1e6') from=8n to=10n
.end
