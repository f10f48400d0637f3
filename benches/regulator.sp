Ring regulator: set point, regulation and a load step
.param vdd=0.7 rscale=1 cscale=1 cwire=0.15f
.include ../circuits/bias.sp
.include ../circuits/vco_regulator.sp
.include ../circuits/ring_vco.sp
.include ../circuits/integral_dac.sp

* SUPPLIES AND REFERENCE
* The regulator has a supply of its own, so its current is ring plus regulator.
Vdd vdd 0 {vdd}
Vdd_core vdd_core 0 {vdd}
Vref_source vref_source 0 0.35
Rref vref_source vref 1k
Ven en 0 {vdd}

* CHAIN
* The DAC sits at mid code. vprop is held at the proportional port's centre (0.29 V) by a source until the bias
* block's vcm is built from a replica of the port's input device. The band steps from 12 to 4 at 20 ns, which
* raises the ring's frequency and current by about half.
Xbias vdd 0 vref en ibias_cp ibias_dac ibias_reg vcm bias
Ndiode_cp ibias_cp ibias_cp 0 0 nmos_rvt l=21n nfin=2
Xdac vdd 0 ibias_dac vdd 0 0 0 0 0 0 0 0 0 0 iint integral_dac
Xregulator vdd_core 0 ibias_reg en vreg vco_regulator
Vprop vprop_source 0 0.29
Rprop vprop_source vprop 1k
Xring vreg 0 vprop 0 band3 band2 0 0 iint out_p out_n ring_vco
Vband3 band3 0 pwl(0 {vdd} 20n {vdd} 20.02n 0)
Vband2 band2 0 {vdd}

* next-stage loads, 1 fF and a 2-fin inverter a side
Cload_p out_p 0 1f
Cload_n out_n 0 1f
Nload_pp load_p out_p vdd vdd pmos_rvt l=21n nfin=2
Nload_pn load_p out_p 0 0 nmos_rvt l=21n nfin=2
Nload_np load_n out_n vdd vdd pmos_rvt l=21n nfin=2
Nload_nn load_n out_n 0 0 nmos_rvt l=21n nfin=2

.ic v(out_p)=0 v(xring.p1)=0.45 v(out_n)=0.45 v(xring.n1)=0
.tran 2p 40n

* LEVELS
.meas tran vreg_v avg v(vreg) from=15n to=20n
.meas tran set_v avg v(xregulator.set) from=15n to=20n
.meas tran regulation_error_mv param='(vreg_v-set_v)*1e3'
.meas tran vreg_after_v avg v(vreg) from=35n to=40n
.meas tran load_step_mv param='(vreg_after_v-vreg_v)*1e3'

* LOAD STEP
* The deepest dip of vreg after the band step, from its settled value.
.meas tran vreg_trough_v min v(vreg) from=20n to=40n
.meas tran undershoot_mv param='(vreg_after_v-vreg_trough_v)*1e3'

* RING FREQUENCY AND CURRENT
.meas tran first_band12 when v(out_p)=0.22 rise=1 from=10n
.meas tran last_band12 when v(out_p)=0.22 rise=31 from=10n
.meas tran first_band4 when v(out_p)=0.22 rise=1 from=30n
.meas tran last_band4 when v(out_p)=0.22 rise=31 from=30n
.meas tran band12_ghz param='30/(last_band12-first_band12)*1e-9'
.meas tran band4_ghz param='30/(last_band4-first_band4)*1e-9'
.meas tran core_ma avg par('-i(vdd_core)*1e3') from=15n to=20n
.meas tran core_band4_ma avg par('-i(vdd_core)*1e3') from=35n to=40n
.end
