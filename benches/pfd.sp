PFD pulse count, reset pulse and phase transfer over offsets
.include ../circuits/pfd.sp
.include ../circuits/charge_pump.sp

* As in the pump bench, a 10 GOhm shunt on every node lets the pump's operating point converge at ff
.option rshunt=1e10

* SUPPLY
Vdd vdd 0 {vdd}

* REFERENCE
* 22 periods of 4 ns, rising from 2 ns
Vref ref_ideal 0 pulse(0 {vdd} 1.985n 30p 30p 1.97n 4n 22)

* FEEDBACK
* Two periods at each offset in turn, fb late positive: -1.5, -1, -0.5, -0.1, -0.01, 0, 0.01, 0.1, 0.5, 1 and 1.5 ns.
* The sources are in series and each is low outside its own two pulses.
Vfb_m1500 fb_ideal fb_1 pulse(0 {vdd} {1.985n-1.5n} 30p 30p 1.97n 4n 2)
Vfb_m1000 fb_1 fb_2 pulse(0 {vdd} {1.985n+8n-1n} 30p 30p 1.97n 4n 2)
Vfb_m500 fb_2 fb_3 pulse(0 {vdd} {1.985n+16n-0.5n} 30p 30p 1.97n 4n 2)
Vfb_m100 fb_3 fb_4 pulse(0 {vdd} {1.985n+24n-0.1n} 30p 30p 1.97n 4n 2)
Vfb_m10 fb_4 fb_5 pulse(0 {vdd} {1.985n+32n-0.01n} 30p 30p 1.97n 4n 2)
Vfb_0 fb_5 fb_6 pulse(0 {vdd} {1.985n+40n} 30p 30p 1.97n 4n 2)
Vfb_p10 fb_6 fb_7 pulse(0 {vdd} {1.985n+48n+0.01n} 30p 30p 1.97n 4n 2)
Vfb_p100 fb_7 fb_8 pulse(0 {vdd} {1.985n+56n+0.1n} 30p 30p 1.97n 4n 2)
Vfb_p500 fb_8 fb_9 pulse(0 {vdd} {1.985n+64n+0.5n} 30p 30p 1.97n 4n 2)
Vfb_p1000 fb_9 fb_10 pulse(0 {vdd} {1.985n+72n+1n} 30p 30p 1.97n 4n 2)
Vfb_p1500 fb_10 0 pulse(0 {vdd} {1.985n+80n+1.5n} 30p 30p 1.97n 4n 2)

* INPUT DRIVERS
* ref and fb arrive through the divider's output stage, a 4-fin RVT inverter, behind a 2-fin one for a real edge
Nref_p1 ref_b ref_ideal vdd vdd pmos_rvt l=21n nfin=2  $ as the divider's inverter before its output stage
Nref_n1 ref_b ref_ideal 0 0 nmos_rvt l=21n nfin=2  $ as Nref_p1
Nref_p2 ref ref_b vdd vdd pmos_rvt l=21n nfin=4  $ as the divider's 4-fin fb output stage
Nref_n2 ref ref_b 0 0 nmos_rvt l=21n nfin=4  $ as Nref_p2
Nfb_p1 fb_b fb_ideal vdd vdd pmos_rvt l=21n nfin=2  $ as Nref_p1
Nfb_n1 fb_b fb_ideal 0 0 nmos_rvt l=21n nfin=2  $ as Nref_p1
Nfb_p2 fb fb_b vdd vdd pmos_rvt l=21n nfin=4  $ as Nref_p2
Nfb_n2 fb fb_b 0 0 nmos_rvt l=21n nfin=4  $ as Nref_p2

* OTHER CONSUMERS OF REF AND FB
* The BBPD's 2-fin input inverter on each, and 1 fF for the TDC and the divider's flops on fb and for wire on ref
Nref_lp ref_l ref vdd vdd pmos_rvt l=21n nfin=2  $ the BBPD's input inverter
Nref_ln ref_l ref 0 0 nmos_rvt l=21n nfin=2  $ as Nref_lp
Nfb_lp fb_l fb vdd vdd pmos_rvt l=21n nfin=2  $ as Nref_lp
Nfb_ln fb_l fb 0 0 nmos_rvt l=21n nfin=2  $ as Nref_lp
Cref ref 0 {1f*cscale}  $ wire to the other blocks
Cfb fb 0 {1f*cscale}  $ TDC gates, the divider's flops and wire
Cw_ref_b ref_b 0 {cwire}
Cw_fb_b fb_b 0 {cwire}
Cw_ref_l ref_l 0 {cwire}
Cw_fb_l fb_l 0 {cwire}

* DEVICE UNDER TEST
Xpfd vdd 0 ref fb up upb dn dnb pfd

* PUMP LOAD
* The real pump at code 18 holds its output at vcm, so every switch gate sees its loop load
Ibias vdd ibias 10u  $ the pump's reference current
Vcm vcm 0 0.35
Vout out 0 0.35
Xpump vdd 0 up upb dn dnb vdd 0 0 vdd 0 ibias vcm out charge_pump

* TIME STEPS
* PWL sources of 0 A from ground to ground, which add no node. Their corners, set in the control section, are
* breakpoints 5 ps apart from each edge of ref and fb to the end of the pulses after it, and after each
* ngspice starts the next step at a tenth of the gap, so no step there passes 2 ps, the largest step before.
* The quiet spans between take up to 50 ps.
Igrid_ref_rise 0 0 pwl(0 0 1n 0)
Igrid_fb_rise 0 0 pwl(0 0 1n 0)
Igrid_ref_fall 0 0 pwl(0 0 1n 0)
Igrid_fb_fall 0 0 pwl(0 0 1n 0)

.control

* OFFSETS
* fb late positive, as the sources above
compose offsets values (-1.5n) (-1n) (-0.5n) (-0.1n) (-0.01n) 0 0.01n 0.1n 0.5n 1n 1.5n

* GRID
* Window k of a source starts at its edge in period k and holds 41 corners after a rising edge, 200 ps for its
* drivers, the reset of the pulses and their fall at every corner, and 21 after a falling edge. A window's
* corner j lies at its start plus j spacings; the vectors interleave the corners' times with their zero values.
let spacing = 5p
let pass = 0
foreach edge rise fall
  let points = 41 - 20*pass
  let first = 1.985n + 2n*pass
  let counter = vector(2*22*points)
  let corner = floor(counter/2)
  let window = floor(corner/points)
  let zero = (counter - 2*corner) eq 1
  let at = first + 4n*window + spacing*(corner - points*window)
  let shift = 0*window
  let block = 0
  while block < 11
    let shift = shift + (floor(window/2) eq block)*offsets[block]
    let block = block + 1
  end
  let ref_corners = at*(1 - zero)
  let fb_corners = (at + shift)*(1 - zero)
  alter @igrid_ref_{$edge}[pwl] = ref_corners
  alter @igrid_fb_{$edge}[pwl] = fb_corners
  let pass = pass + 1
end

tran 2p 88n 0 50p
* A transient stopped by too small a step still runs the lines below, so its end is checked.
let tend = time[length(time) - 1]
if tend < 88n * 0.999999
  echo "error: the transient stopped at $&tend s"
  quit 1
end

* EDGES
* Timing from crossings of half the supply, interpolated in the step. Pulses are counted where an output leaves
* its idle level by a quarter of the supply, so that a runt which half-opens a pump switch counts as well; up and
* upb are counted apart and a period's count is the larger.
let half = v(vdd)[0]/2
let quarter = v(vdd)[0]/4
let samples = length(time)
let t0 = time[0,samples-2]
let t1 = time[1,samples-1]
let dt = t1 - t0

let u0 = v(up)[0,samples-2]
let u1 = v(up)[1,samples-1]
let up_rise = (u0 lt half) and (u1 ge half)
let up_fall = (u0 ge half) and (u1 lt half)
let up_rise_t = t0 + dt*(half - u0)/(u1 - u0 + 1 - up_rise)
let up_fall_t = t0 + dt*(half - u0)/(u1 - u0 - 1 + up_fall)
let w0 = v(upb)[0,samples-2]
let w1 = v(upb)[1,samples-1]
let upb_fall = (w0 ge half) and (w1 lt half)
let up_start = (u0 lt quarter) and (u1 ge quarter)
let upb_start = (w0 gt 3*quarter) and (w1 le 3*quarter)

let d0 = v(dn)[0,samples-2]
let d1 = v(dn)[1,samples-1]
let dn_rise = (d0 lt half) and (d1 ge half)
let dn_fall = (d0 ge half) and (d1 lt half)
let dn_rise_t = t0 + dt*(half - d0)/(d1 - d0 + 1 - dn_rise)
let dn_fall_t = t0 + dt*(half - d0)/(d1 - d0 - 1 + dn_fall)
let e0 = v(dnb)[0,samples-2]
let e1 = v(dnb)[1,samples-1]
let dnb_fall = (e0 ge half) and (e1 lt half)
let dn_start = (d0 lt quarter) and (d1 ge quarter)
let dnb_start = (e0 gt 3*quarter) and (e1 le 3*quarter)

let up_high = u1 ge half
let dn_high = d1 ge half

let r0 = v(ref)[0,samples-2]
let r1 = v(ref)[1,samples-1]
let ref_rise = (r0 lt half) and (r1 ge half)
let ref_rise_t = t0 + dt*(half - r0)/(r1 - r0 + 1 - ref_rise)

* PERIODS
* Period k spans 2 ns either side of the ideal reference edge at 2 + 4k ns
let periods = 22
let per_offset = 2
let never = 1
let up_pulses_extra = 0
let dn_pulses_extra = 0
let missing_pulses = 0
let reset_pulse_min_ps = 1e6
let reset_pulse_max_ps = -1e6
let delay_ref_up_ps = -1e6
let net_ps = vector(periods)
let reset_ps = vector(periods)
let k = 0
while k < periods
  let edge = 2n + 4n*k
  let opening = edge - 2n
  let closing = edge + 2n
  let inside = (t0 ge opening) and (t0 lt closing)
  let entering = (t0 lt opening) and (t1 ge opening)
  let leaving = (t0 lt closing) and (t1 ge closing)
  * counts as a mean times the samples, rounded: one count came out at 0.99999999 over 26905 samples
  let up_most = floor(max(mean(up_start*inside), mean(upb_start*inside))*(samples-1) + 0.5)
  let dn_most = floor(max(mean(dn_start*inside), mean(dnb_start*inside))*(samples-1) + 0.5)
  let up_least = floor(min(mean(up_rise*inside), mean(upb_fall*inside))*(samples-1) + 0.5)
  let dn_least = floor(min(mean(dn_rise*inside), mean(dnb_fall*inside))*(samples-1) + 0.5)
  if up_most > 1
    let up_pulses_extra = up_pulses_extra + up_most - 1
  end
  if dn_most > 1
    let dn_pulses_extra = dn_pulses_extra + dn_most - 1
  end
  if up_least < 1
    let missing_pulses = missing_pulses + 1
  end
  if dn_least < 1
    let missing_pulses = missing_pulses + 1
  end

  * widths as the sum of falls less the sum of rises, closed at the ends of the period where an output is high
  let up_width = mean((up_fall*up_fall_t - up_rise*up_rise_t)*inside + (closing*leaving - opening*entering)*up_high)*(samples-1)
  let dn_width = mean((dn_fall*dn_fall_t - dn_rise*dn_rise_t)*inside + (closing*leaving - opening*entering)*dn_high)*(samples-1)
  let net_ps[k] = (up_width - dn_width)*1e12

  let up_first = vecmin(up_rise_t*up_rise*inside + never*(1 - up_rise*inside))
  let dn_first = vecmin(dn_rise_t*dn_rise*inside + never*(1 - dn_rise*inside))
  let up_end = vecmin(up_fall_t*up_fall*inside + never*(1 - up_fall*inside))
  let dn_end = vecmin(dn_fall_t*dn_fall*inside + never*(1 - dn_fall*inside))
  let ref_first = vecmin(ref_rise_t*ref_rise*inside + never*(1 - ref_rise*inside))
  let overlap_ps = (min(up_end, dn_end) - max(up_first, dn_first))*1e12
  let reset_ps[k] = overlap_ps
  let reset_pulse_min_ps = min(reset_pulse_min_ps, overlap_ps)
  let reset_pulse_max_ps = max(reset_pulse_max_ps, overlap_ps)
  let delay_ref_up_ps = max(delay_ref_up_ps, (up_first - ref_first)*1e12)
  let k = k + 1
end

* FIGURES
* Net width against the offset, mean of the two periods at each, less the offset
let net_error_ps = vector(11)
let block = 0
while block < 11
  let first = per_offset*block
  let net_error_ps[block] = mean(net_ps[first,first+per_offset-1]) - offsets[block]*1e12
  let block = block + 1
end
* offset 0 is the sixth block
let reset_pulse_ps = mean(reset_ps[10,11])
let net_error_m1500_ps = net_error_ps[0]
let net_error_m1000_ps = net_error_ps[1]
let net_error_m500_ps = net_error_ps[2]
let net_error_m100_ps = net_error_ps[3]
let net_error_m10_ps = net_error_ps[4]
let net_error_0_ps = net_error_ps[5]
let net_error_p10_ps = net_error_ps[6]
let net_error_p100_ps = net_error_ps[7]
let net_error_p500_ps = net_error_ps[8]
let net_error_p1000_ps = net_error_ps[9]
let net_error_p1500_ps = net_error_ps[10]
let net_error_max_ps = vecmax(abs(net_error_ps))
let gain_error_pct = ((net_error_ps[10] - net_error_ps[0])/3000)*100
print up_pulses_extra
print dn_pulses_extra
print missing_pulses
print reset_pulse_ps
print reset_pulse_min_ps
print reset_pulse_max_ps
print delay_ref_up_ps
print net_error_m1500_ps
print net_error_m1000_ps
print net_error_m500_ps
print net_error_m100_ps
print net_error_m10_ps
print net_error_0_ps
print net_error_p10_ps
print net_error_p100_ps
print net_error_p500_ps
print net_error_p1000_ps
print net_error_p1500_ps
print net_error_max_ps
print gain_error_pct
shell sh $ROOT/veesample/cpu_time.sh
.endc

.end
