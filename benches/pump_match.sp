Pump up and down currents and charge per cycle
.include ../circuits/bias.sp
.include ../circuits/charge_pump.sp
.include ../circuits/pfd.sp
.include ../circuits/prop_filter.sp

* The operating point at ff fails without a shunt on every node. 10 GOhm moves the currents by under 0.01%.
.option rshunt=1e10

* SUPPLY, REFERENCE AND COMMON MODE
* The bias block makes vcm, and out is swept across vcm +- 150 mV on a copy of it.
Vdd vdd 0 {vdd}
Vref_source vref_source 0 0.35
Rref vref_source vref 1k
Ven en 0 {vdd}
Xbias vdd 0 vref en ibias_lag ibias_zero spare vcm bias
Rspare spare 0 30k
Vlow low 0 0
Ecentre centre 0 vcm 0 1
Vsweep sweep centre 0

* STATIC CURRENTS
* One pump per code and direction, out held by the sweep through an ammeter
Ibias_up10 vdd ibias_up10 {0.35/(35k*rscale)}
Xpump_up10 vdd 0 vdd low low vdd low vdd low vdd low ibias_up10 vcm out_up10 charge_pump
Vmeas_up10 out_up10 sweep 0
Ibias_dn10 vdd ibias_dn10 {0.35/(35k*rscale)}
Xpump_dn10 vdd 0 low vdd vdd low low vdd low vdd low ibias_dn10 vcm out_dn10 charge_pump
Vmeas_dn10 out_dn10 sweep 0
Ibias_up18 vdd ibias_up18 {0.35/(35k*rscale)}
Xpump_up18 vdd 0 vdd low low vdd vdd low low vdd low ibias_up18 vcm out_up18 charge_pump
Vmeas_up18 out_up18 sweep 0
Ibias_dn18 vdd ibias_dn18 {0.35/(35k*rscale)}
Xpump_dn18 vdd 0 low vdd vdd low vdd low low vdd low ibias_dn18 vcm out_dn18 charge_pump
Vmeas_dn18 out_dn18 sweep 0
Ibias_up31 vdd ibias_up31 {0.35/(35k*rscale)}
Xpump_up31 vdd 0 vdd low low vdd vdd vdd vdd vdd vdd ibias_up31 vcm out_up31 charge_pump
Vmeas_up31 out_up31 sweep 0
Ibias_dn31 vdd ibias_dn31 {0.35/(35k*rscale)}
Xpump_dn31 vdd 0 low vdd vdd low vdd vdd vdd vdd vdd ibias_dn31 vcm out_dn31 charge_pump
Vmeas_dn31 out_dn31 sweep 0

* PFD INTO THE PUMP AND FILTER AT CODE 18
Vref ref_src 0 pulse(0 {vdd} 0.5n 20p 20p 1.98n 4n)
Vfb_lag fb_src_lag 0 pulse(0 {vdd} 600p 20p 20p 1.98n 4n)
Rref_lag ref_src ref_lag 500
Rfb_lag fb_src_lag fb_lag 500
Xpfd_lag vdd 0 ref_lag fb_lag up_lag upb_lag dn_lag dnb_lag pfd
Xpump_lag vdd 0 up_lag upb_lag dn_lag dnb_lag vdd low low vdd low ibias_lag vcm pump_lag charge_pump
Vcharge_lag pump_lag out_lag 0
Xfilter_lag out_lag vcm 0 prop_filter
Vfb_zero fb_src_zero 0 pulse(0 {vdd} 500p 20p 20p 1.98n 4n)
Rref_zero ref_src ref_zero 500
Rfb_zero fb_src_zero fb_zero 500
Xpfd_zero vdd 0 ref_zero fb_zero up_zero upb_zero dn_zero dnb_zero pfd
Xpump_zero vdd 0 up_zero upb_zero dn_zero dnb_zero vdd low low vdd low ibias_zero vcm pump_zero charge_pump
Vcharge_zero pump_zero out_zero 0
Xfilter_zero out_zero vcm 0 prop_filter

* The .meas lines of a deck with two analyses see only the last one, so both are measured here
.control

* STATIC CURRENTS IN UA AT VCM - 150 MV, VCM AND VCM + 150 MV
dc Vsweep -0.15 0.150001 0.05
let iup_c10_low_ua = i(vmeas_up10)[0]*1e6
let iup_c10_mid_ua = i(vmeas_up10)[3]*1e6
let iup_c10_high_ua = i(vmeas_up10)[6]*1e6
let idn_c10_low_ua = -i(vmeas_dn10)[0]*1e6
let idn_c10_mid_ua = -i(vmeas_dn10)[3]*1e6
let idn_c10_high_ua = -i(vmeas_dn10)[6]*1e6
print iup_c10_low_ua iup_c10_mid_ua iup_c10_high_ua idn_c10_low_ua idn_c10_mid_ua idn_c10_high_ua
let iup_c18_low_ua = i(vmeas_up18)[0]*1e6
let iup_c18_mid_ua = i(vmeas_up18)[3]*1e6
let iup_c18_high_ua = i(vmeas_up18)[6]*1e6
let idn_c18_low_ua = -i(vmeas_dn18)[0]*1e6
let idn_c18_mid_ua = -i(vmeas_dn18)[3]*1e6
let idn_c18_high_ua = -i(vmeas_dn18)[6]*1e6
print iup_c18_low_ua iup_c18_mid_ua iup_c18_high_ua idn_c18_low_ua idn_c18_mid_ua idn_c18_high_ua
let iup_c31_low_ua = i(vmeas_up31)[0]*1e6
let iup_c31_mid_ua = i(vmeas_up31)[3]*1e6
let iup_c31_high_ua = i(vmeas_up31)[6]*1e6
let idn_c31_low_ua = -i(vmeas_dn31)[0]*1e6
let idn_c31_mid_ua = -i(vmeas_dn31)[3]*1e6
let idn_c31_high_ua = -i(vmeas_dn31)[6]*1e6
print iup_c31_low_ua iup_c31_mid_ua iup_c31_high_ua idn_c31_low_ua idn_c31_mid_ua idn_c31_high_ua

* WORST MISMATCH IN PERCENT
let mismatch_pct = 0
let mismatch_c10_pct = vecmax(200*abs(i(vmeas_up10)+i(vmeas_dn10))/(i(vmeas_up10)-i(vmeas_dn10)))
if mismatch_c10_pct > mismatch_pct
  let mismatch_pct = mismatch_c10_pct
end
let mismatch_c18_pct = vecmax(200*abs(i(vmeas_up18)+i(vmeas_dn18))/(i(vmeas_up18)-i(vmeas_dn18)))
if mismatch_c18_pct > mismatch_pct
  let mismatch_pct = mismatch_c18_pct
end
let mismatch_c31_pct = vecmax(200*abs(i(vmeas_up31)+i(vmeas_dn31))/(i(vmeas_up31)-i(vmeas_dn31)))
if mismatch_c31_pct > mismatch_pct
  let mismatch_pct = mismatch_c31_pct
end
print mismatch_c10_pct mismatch_c18_pct mismatch_c31_pct mismatch_pct

* CHARGE IN THE THIRD CYCLE IN FC
tran 1p 12.5n
* A transient stopped by too small a step still runs the lines below, so its end is checked.
let tend = time[length(time) - 1]
if tend < 12.5n * 0.999999
  echo "error: the transient stopped at $&tend s"
  quit 1
end
meas tran q_lag integ i(vcharge_lag) from=8.2n to=12.2n
meas tran q_zero integ i(vcharge_zero) from=8.2n to=12.2n
let q_lag_fc = q_lag*1e15
let q_zero_fc = q_zero*1e15
print q_lag_fc q_zero_fc
shell sh $ROOT/veesample/cpu_time.sh
.endc

.end
