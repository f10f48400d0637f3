Ring regulator against the integral current
.param vdd=0.7 rscale=1 cscale=1 cwire=0.15f
.include ../circuits/bias.sp
.include ../circuits/vco_regulator.sp
.include ../circuits/ring_vco.sp

* SUPPLY AND REFERENCE
Vdd vdd 0 {vdd}
Vref_source vref_source 0 0.35
Rref vref_source vref 1k
Ven en 0 {vdd}

* CHAIN
* iint steps 0, 20, 40 and back to 20 uA, 30 ns apart. The ring runs in band 12 with vprop at vcm.
Xbias vdd 0 vref en ibias_cp ibias_dac ibias_reg vcm bias
Ndiode_cp ibias_cp ibias_cp 0 0 nmos_rvt l=21n nfin=2
Ndiode_dac ibias_dac ibias_dac 0 0 nmos_rvt l=21n nfin=2
Iint vdd iint pwl(0 0 30n 0 30.05n 20u 60n 20u 60.05n 40u 90n 40u 90.05n 20u)
Xregulator vdd 0 ibias_reg iint en vreg vco_regulator
Rprop vcm vprop 1k
Xring vreg 0 vprop 0 band3 band2 0 0 out_p out_n ring_vco
Vband3 band3 0 {vdd}
Vband2 band2 0 {vdd}

* next-stage loads, 1 fF and a 2-fin inverter a side
Cload_p out_p 0 1f
Cload_n out_n 0 1f
Nload_pp load_p out_p vdd vdd pmos_rvt l=21n nfin=2
Nload_pn load_p out_p 0 0 nmos_rvt l=21n nfin=2
Nload_np load_n out_n vdd vdd pmos_rvt l=21n nfin=2
Nload_nn load_n out_n 0 0 nmos_rvt l=21n nfin=2

.ic v(out_p)=0 v(xring.p1)=0.5 v(out_n)=0.5 v(xring.n1)=0 v(vreg)=0.48
.tran 2p 120n

* LEVELS
.meas tran vreg_0ua_v avg v(vreg) from=25n to=30n
.meas tran vreg_20ua_v avg v(vreg) from=55n to=60n
.meas tran vreg_40ua_v avg v(vreg) from=85n to=90n
.meas tran vreg_span_mv param='(vreg_40ua_v-vreg_0ua_v)*1e3'
.meas tran vreg_back_v avg v(vreg) from=115n to=120n

* SETTLING
* The error 10 ns after the last step, and the largest excursion past the final value after it.
.meas tran vreg_10ns_v avg v(vreg) from=99n to=101n
.meas tran settle_error_mv param='abs(vreg_10ns_v-vreg_back_v)*1e3'
.meas tran vreg_trough_v min v(vreg) from=90n to=120n
.meas tran undershoot_mv param='(vreg_back_v-vreg_trough_v)*1e3'

* RING FREQUENCY AND CURRENT
* Forty rising edges of out_p at vreg/2 in the settled part of the 0 and 40 uA steps.
.meas tran first_0ua when v(out_p)=0.24 rise=1 from=15n
.meas tran last_0ua when v(out_p)=0.24 rise=41 from=15n
.meas tran first_40ua when v(out_p)=0.255 rise=1 from=75n
.meas tran last_40ua when v(out_p)=0.255 rise=41 from=75n
.meas tran freq_0ua_ghz param='40/(last_0ua-first_0ua)*1e-9'
.meas tran freq_40ua_ghz param='40/(last_40ua-first_40ua)*1e-9'
.meas tran span_pct param='(freq_40ua_ghz/freq_0ua_ghz-1)*100'
.meas tran supply_ua avg par('-i(vdd)*1e6') from=55n to=60n
.end
