PFD reset pulse and phase transfer
.include ../circuits/pfd.sp

* SUPPLY AND DRIVE
Vdd vdd 0 {vdd}
Vref ref_src 0 pulse(0 {vdd} 0.5n 20p 20p 1.98n 4n)
Vfb_zero fb_src_zero 0 pulse(0 {vdd} 500p 20p 20p 1.98n 4n)
Vfb_p5 fb_src_p5 0 pulse(0 {vdd} 505p 20p 20p 1.98n 4n)
Vfb_m5 fb_src_m5 0 pulse(0 {vdd} 495p 20p 20p 1.98n 4n)
Vfb_p100 fb_src_p100 0 pulse(0 {vdd} 600p 20p 20p 1.98n 4n)
Vfb_m100 fb_src_m100 0 pulse(0 {vdd} 400p 20p 20p 1.98n 4n)

* ONE PFD A PHASE OFFSET (fb late is positive)
* Each output carries 3 fF for the pump switch gates
Rref_zero ref_src ref_zero 500
Rfb_zero fb_src_zero fb_zero 500
Xpfd_zero vdd 0 ref_zero fb_zero up_zero upb_zero dn_zero dnb_zero pfd
Cload_up_zero up_zero 0 3f
Cload_upb_zero upb_zero 0 3f
Cload_dn_zero dn_zero 0 3f
Cload_dnb_zero dnb_zero 0 3f
Rref_p5 ref_src ref_p5 500
Rfb_p5 fb_src_p5 fb_p5 500
Xpfd_p5 vdd 0 ref_p5 fb_p5 up_p5 upb_p5 dn_p5 dnb_p5 pfd
Cload_up_p5 up_p5 0 3f
Cload_upb_p5 upb_p5 0 3f
Cload_dn_p5 dn_p5 0 3f
Cload_dnb_p5 dnb_p5 0 3f
Rref_m5 ref_src ref_m5 500
Rfb_m5 fb_src_m5 fb_m5 500
Xpfd_m5 vdd 0 ref_m5 fb_m5 up_m5 upb_m5 dn_m5 dnb_m5 pfd
Cload_up_m5 up_m5 0 3f
Cload_upb_m5 upb_m5 0 3f
Cload_dn_m5 dn_m5 0 3f
Cload_dnb_m5 dnb_m5 0 3f
Rref_p100 ref_src ref_p100 500
Rfb_p100 fb_src_p100 fb_p100 500
Xpfd_p100 vdd 0 ref_p100 fb_p100 up_p100 upb_p100 dn_p100 dnb_p100 pfd
Cload_up_p100 up_p100 0 3f
Cload_upb_p100 upb_p100 0 3f
Cload_dn_p100 dn_p100 0 3f
Cload_dnb_p100 dnb_p100 0 3f
Rref_m100 ref_src ref_m100 500
Rfb_m100 fb_src_m100 fb_m100 500
Xpfd_m100 vdd 0 ref_m100 fb_m100 up_m100 upb_m100 dn_m100 dnb_m100 pfd
Cload_up_m100 up_m100 0 3f
Cload_upb_m100 upb_m100 0 3f
Cload_dn_m100 dn_m100 0 3f
Cload_dnb_m100 dnb_m100 0 3f

.tran 0.5p 5.2n

* WIDTHS ON THE SECOND EDGE
.meas tran up_rise_zero when v(up_zero)='vdd/2' rise=1 td=4.2n
.meas tran up_fall_zero when v(up_zero)='vdd/2' fall=1 td=4.2n
.meas tran dn_rise_zero when v(dn_zero)='vdd/2' rise=1 td=4.2n
.meas tran dn_fall_zero when v(dn_zero)='vdd/2' fall=1 td=4.2n
.meas tran up_zero_ps param='(up_fall_zero-up_rise_zero)*1e12'
.meas tran dn_zero_ps param='(dn_fall_zero-dn_rise_zero)*1e12'
.meas tran net_zero_ps param='up_zero_ps-dn_zero_ps'
.meas tran up_rise_p5 when v(up_p5)='vdd/2' rise=1 td=4.2n
.meas tran up_fall_p5 when v(up_p5)='vdd/2' fall=1 td=4.2n
.meas tran dn_rise_p5 when v(dn_p5)='vdd/2' rise=1 td=4.2n
.meas tran dn_fall_p5 when v(dn_p5)='vdd/2' fall=1 td=4.2n
.meas tran up_p5_ps param='(up_fall_p5-up_rise_p5)*1e12'
.meas tran dn_p5_ps param='(dn_fall_p5-dn_rise_p5)*1e12'
.meas tran net_p5_ps param='up_p5_ps-dn_p5_ps'
.meas tran up_rise_m5 when v(up_m5)='vdd/2' rise=1 td=4.2n
.meas tran up_fall_m5 when v(up_m5)='vdd/2' fall=1 td=4.2n
.meas tran dn_rise_m5 when v(dn_m5)='vdd/2' rise=1 td=4.2n
.meas tran dn_fall_m5 when v(dn_m5)='vdd/2' fall=1 td=4.2n
.meas tran up_m5_ps param='(up_fall_m5-up_rise_m5)*1e12'
.meas tran dn_m5_ps param='(dn_fall_m5-dn_rise_m5)*1e12'
.meas tran net_m5_ps param='up_m5_ps-dn_m5_ps'
.meas tran up_rise_p100 when v(up_p100)='vdd/2' rise=1 td=4.2n
.meas tran up_fall_p100 when v(up_p100)='vdd/2' fall=1 td=4.2n
.meas tran dn_rise_p100 when v(dn_p100)='vdd/2' rise=1 td=4.2n
.meas tran dn_fall_p100 when v(dn_p100)='vdd/2' fall=1 td=4.2n
.meas tran up_p100_ps param='(up_fall_p100-up_rise_p100)*1e12'
.meas tran dn_p100_ps param='(dn_fall_p100-dn_rise_p100)*1e12'
.meas tran net_p100_ps param='up_p100_ps-dn_p100_ps'
.meas tran up_rise_m100 when v(up_m100)='vdd/2' rise=1 td=4.2n
.meas tran up_fall_m100 when v(up_m100)='vdd/2' fall=1 td=4.2n
.meas tran dn_rise_m100 when v(dn_m100)='vdd/2' rise=1 td=4.2n
.meas tran dn_fall_m100 when v(dn_m100)='vdd/2' fall=1 td=4.2n
.meas tran up_m100_ps param='(up_fall_m100-up_rise_m100)*1e12'
.meas tran dn_m100_ps param='(dn_fall_m100-dn_rise_m100)*1e12'
.meas tran net_m100_ps param='up_m100_ps-dn_m100_ps'

* OVERLAP AND COMPLEMENT SKEW
.meas tran reset_ps param='(min(up_fall_zero,dn_fall_zero)-max(up_rise_zero,dn_rise_zero))*1e12'
.meas tran upb_fall_zero when v(upb_zero)='vdd/2' fall=1 td=4.2n
.meas tran dnb_fall_zero when v(dnb_zero)='vdd/2' fall=1 td=4.2n
.meas tran upb_rise_zero when v(upb_zero)='vdd/2' rise=1 td=4.2n
.meas tran dnb_rise_zero when v(dnb_zero)='vdd/2' rise=1 td=4.2n
.meas tran skew_up_ps param='max(abs(upb_fall_zero-up_rise_zero),abs(upb_rise_zero-up_fall_zero))*1e12'
.meas tran skew_dn_ps param='max(abs(dnb_fall_zero-dn_rise_zero),abs(dnb_rise_zero-dn_fall_zero))*1e12'

.end
