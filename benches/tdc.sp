TDC stage delay, captured codes and gating
.param vdd=0.7 rscale=1 cscale=1 cwire=0.15f
.include ../circuits/tdc.sp

* SUPPLY AND DRIVE
* en and fb carry combs of points 4 ps apart for 32 ps after each edge, which hold the step under 2 ps while
* the capture clock switches. fb runs at the capture bench's 2.4 ns period. en stays high to 14.2 ns, past the
* 50th ring cycle at ss (13.3 ns), and the gated span from 15.2 ns holds an fb rise and fall.
Vdd vdd 0 {vdd}
Ven en 0 pwl(0 0 300p 0 320p {vdd} 324p {vdd} 328p {vdd} 332p {vdd} 336p {vdd} 340p {vdd}
+ 344p {vdd} 348p {vdd} 352p {vdd} 14.2n {vdd} 14.22n 0
+ 14224p 0 14228p 0 14232p 0 14236p 0 14240p 0 14244p 0 14248p 0 14252p 0)
Vfb fb 0 pwl(0 0 20p {vdd} 24p {vdd} 28p {vdd} 32p {vdd} 36p {vdd} 40p {vdd} 44p {vdd} 48p {vdd} 52p {vdd}
+ 2020p {vdd} 2040p 0 2044p 0 2048p 0 2052p 0 2056p 0 2060p 0 2064p 0 2068p 0 2072p 0 2400p 0) r=0 td=1n

Xtdc vdd 0 en fb state8 state7 state6 state5 state4 state3 state2 state1 state0
+ count_a4 count_a3 count_a2 count_a1 count_a0 count_b4 count_b3 count_b2 count_b1 count_b0 tdc

* The flip-flops' stored nodes float at the operating point, so they take a shunt as in the loop deck.
.options rshunt=1e9

.control
* 3 ps, 50 steps of the ring's cycle at ff. Against 2 ps it moved the stage delay from 10.603, 14.44 and 8.21 ps
* to 10.640, 14.461 and 8.261 ps at tt, ss and ff (signoff sim), and 2 ps moved it by 0.5% against 1 ps.
tran 3p 17.5n 0 3p
* A transient stopped by too small a step still runs the lines below, so its end is checked.
let tend = time[length(time) - 1]
if tend < 17.5n * 0.999999
  echo "error: the transient stopped at $&tend s"
  quit 1
end
meas tran supply find v(vdd) at=1n

* STAGE DELAY
meas tran ring_first when v(xtdc.n4)=0.35 rise=10
meas tran ring_last when v(xtdc.n4)=0.35 rise=50
let stage_delay_ps = (ring_last - ring_first) / 40 / 18 * 1e12
echo "stage_delay_ps = $&stage_delay_ps"

* CAPTURED CODES
* Each capture is read 2 ns after its fb edge and decoded as veesample/tdc.py does.
let last = 0
let capture = 0
while capture lt 5
  let read = 3e-9 + capture * 2.4e-9
  meas tran s0 find v(state0) at=$&read
  meas tran s1 find v(state1) at=$&read
  meas tran s2 find v(state2) at=$&read
  meas tran s3 find v(state3) at=$&read
  meas tran s4 find v(state4) at=$&read
  meas tran s5 find v(state5) at=$&read
  meas tran s6 find v(state6) at=$&read
  meas tran s7 find v(state7) at=$&read
  meas tran s8 find v(state8) at=$&read
  meas tran a0 find v(count_a0) at=$&read
  meas tran a1 find v(count_a1) at=$&read
  meas tran a2 find v(count_a2) at=$&read
  meas tran a3 find v(count_a3) at=$&read
  meas tran a4 find v(count_a4) at=$&read
  meas tran b0 find v(count_b0) at=$&read
  meas tran b1 find v(count_b1) at=$&read
  meas tran b2 find v(count_b2) at=$&read
  meas tran b3 find v(count_b3) at=$&read
  meas tran b4 find v(count_b4) at=$&read
  let half = supply / 2
  let bit0 = s0 gt half
  let bit1 = s1 gt half
  let bit2 = s2 gt half
  let bit3 = s3 gt half
  let bit4 = s4 gt half
  let bit5 = s5 gt half
  let bit6 = s6 gt half
  let bit7 = s7 gt half
  let bit8 = s8 gt half
  let count_a = (a0 gt half) + 2 * (a1 gt half) + 4 * (a2 gt half) + 8 * (a3 gt half) + 16 * (a4 gt half)
  let count_b = (b0 gt half) + 2 * (b1 gt half) + 4 * (b2 gt half) + 8 * (b3 gt half) + 16 * (b4 gt half)
  let ones = bit0 + bit1 + bit2 + bit3 + bit4 + bit5 + bit6 + bit7 + bit8
  let fine = 18 - ones
  if ones = 0
    let fine = 0
  end
  if bit0
    let fine = ones
  end
  let position = 18 * count_b + fine
  if fine ge 9
    let position = 18 * (count_b - 1) + fine
  end
  if fine ge 4
    if fine lt 13
      let position = 18 * count_a + fine
    end
  end
  let position = position + 576
  let position = position - 576 * floor(position / 576)
  let period = position - last + 576
  let period = period - 576 * floor(period / 576)
  echo "capture $&capture: state8..0 $&bit8 $&bit7 $&bit6 $&bit5 $&bit4 $&bit3 $&bit2 $&bit1 $&bit0 count_a $&count_a count_b $&count_b fine $&fine position $&position"
  if capture gt 0
    echo "period_$&capture = $&period"
  end
  let last = position
  let capture = capture + 1
end

* GATED OFF
meas tran ring_high max v(xtdc.n4) from=15.2n to=17.5n
meas tran ring_low min v(xtdc.n4) from=15.2n to=17.5n
meas tran clock_high max v(xtdc.cap) from=15.2n to=17.5n
meas tran supply_current avg i(Vdd) from=15.2n to=17.5n
let ring_swing_off_mv = (ring_high - ring_low) * 1e3
let capture_clock_off_mv = clock_high * 1e3
let idd_off_ua = -supply_current * 1e6
echo "ring_swing_off_mv = $&ring_swing_off_mv"
echo "capture_clock_off_mv = $&capture_clock_off_mv"
echo "idd_off_ua = $&idd_off_ua"
shell sh $ROOT/veesample/cpu_time.sh
.endc
.end
