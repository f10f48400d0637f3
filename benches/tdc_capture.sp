TDC capture at 81 fb edges against the free-running ring
.param vdd=0.7 rscale=1 cscale=1 cwire=0.15f
.include ../circuits/tdc.sp

* SUPPLY AND DRIVE
* fb stays high for 2 ns, as clk_fb does from a capture to its read, and low for 0.36 ns, over a ring cycle at ss
* for the masters to follow, since nothing is read while it is low. Where a capture lands on the ring and the
* counters depends on the period against the stage delay, not on its length, so 81 captures at 2.4 ns spread
* over them as 81 at 4.05 ns did.
Vdd vdd 0 {vdd}
Ven en 0 pwl(0 0 300p 0 320p {vdd})
Vfb fb 0 pwl(0 0 20p {vdd} 2020p {vdd} 2040p 0 2400p 0) r=0 td=1n

Xtdc vdd 0 en fb state8 state7 state6 state5 state4 state3 state2 state1 state0
+ count_a4 count_a3 count_a2 count_a1 count_a0 count_b4 count_b3 count_b2 count_b1 count_b0 tdc

* READERS
* Each output drives a flop of the calibration datapath, 0.5 fF as the divider bench loads its counts. With
* the outputs bare, 8 ps steps made the model return NaN at the en edge (tt), and with these loads they did not.
Cstate8 state8 0 0.5f
Cstate7 state7 0 0.5f
Cstate6 state6 0 0.5f
Cstate5 state5 0 0.5f
Cstate4 state4 0 0.5f
Cstate3 state3 0 0.5f
Cstate2 state2 0 0.5f
Cstate1 state1 0 0.5f
Cstate0 state0 0 0.5f
Ccount_a4 count_a4 0 0.5f
Ccount_a3 count_a3 0 0.5f
Ccount_a2 count_a2 0 0.5f
Ccount_a1 count_a1 0 0.5f
Ccount_a0 count_a0 0 0.5f
Ccount_b4 count_b4 0 0.5f
Ccount_b3 count_b3 0 0.5f
Ccount_b2 count_b2 0 0.5f
Ccount_b1 count_b1 0 0.5f
Ccount_b0 count_b0 0 0.5f

* The flip-flops' stored nodes float at the operating point, so they take a shunt as in the loop deck.
.options rshunt=1e9

.control
* 5 ps, 38 steps a ring cycle at tt and 30 at ff. Against 4 ps with combs of 4 ps points after each edge, the
* stage delay read here rose 0.7%, 0.3% and 1.2% at tt, ss and ff, and the worst miss went from 0.00, 0.88 and
* 1.71 stages to 1.46, 1.57 and 1.00 (signoff sim). At 6 ps the model returned NaN at the en edge at ff. The
* last capture is read at 195 ns, and only the vectors read are kept.
save v(vdd) v(xtdc.n4) v(state8) v(state7) v(state6) v(state5) v(state4) v(state3) v(state2) v(state1) v(state0)
save v(count_a4) v(count_a3) v(count_a2) v(count_a1) v(count_a0) v(count_b4) v(count_b3) v(count_b2) v(count_b1) v(count_b0)
tran 5p 195n 0 5p
* A transient stopped by too small a step still runs the lines below, so its end is checked.
let tend = time[length(time) - 1]
if tend < 195n * 0.999999
  echo "error: the transient stopped at $&tend s"
  quit 1
end
meas tran supply find v(vdd) at=1n
let half = supply / 2

* STAGE DELAY
meas tran ring_first when v(xtdc.n4)=0.35 rise=20
* 600 rises end by 184 ns at 17 ps a stage, the ss delay with doubled wire load.
meas tran ring_last when v(xtdc.n4)=0.35 rise=600
let stage_delay = (ring_last - ring_first) / 580 / 18
let stage_delay_ps = stage_delay * 1e12
let expected = 2.4e-9 / stage_delay
echo "stage_delay_ps = $&stage_delay_ps"
echo "expected_period = $&expected"

* DECODE EVERY CAPTURE
* Each capture is read 2 ns after its fb edge and decoded as veesample/tdc.py does. A period more than four
* stages from the expected count is an error; a doubled or dropped coarse count is eighteen stages off.
let errors = 0
let bubbles = 0
let worst = 0
let last = 0
let capture = 0
while capture lt 81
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
  let edges = (bit0 ne bit1) + (bit1 ne bit2) + (bit2 ne bit3) + (bit3 ne bit4) + (bit4 ne bit5) + (bit5 ne bit6) + (bit6 ne bit7) + (bit7 ne bit8)
  if edges gt 1
    let bubbles = bubbles + 1
  end
  let fine = 18 - ones
  if ones eq 0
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
  let miss = abs(period - expected)
  if capture gt 0
    if miss gt worst
      let worst = miss
    end
    if miss gt 4
      let errors = errors + 1
      echo "error at capture $&capture: period $&period fine $&fine count_a $&count_a count_b $&count_b"
    end
  end
  let last = position
  let capture = capture + 1
end
let capture_errors = errors
let capture_bubbles = bubbles
let worst_miss_stages = worst
echo "capture_errors = $&capture_errors"
echo "capture_bubbles = $&capture_bubbles"
echo "worst_miss_stages = $&worst_miss_stages"
shell sh $ROOT/veesample/cpu_time.sh
.endc
.end
