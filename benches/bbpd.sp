BBPD decision, decision time and offset
.include $PDK_ROOT/asap7/models/ngspice/7nm_TT.pm
.include ../circuits/bbpd.sp
.param vdd=0.7 rscale=1.0 cscale=1.0 cwire=0.15f
.param delta=1p prime=-200p
.options klu

* STIMULUS
* Two ref edges, at 1 ns and 5 ns. The fb edge at 1 ns + prime sets early opposite to the answer expected
* from the fb edge at 5 ns + delta, so every run shows a decision.
Vdd vdd 0 {vdd}
Vref ref_drive 0 PWL(0 0 {1n-10p} 0 {1n+10p} {vdd} {3n-10p} {vdd} {3n+10p} 0
+ {5n-10p} 0 {5n+10p} {vdd} {7n-10p} {vdd} {7n+10p} 0)
Rref ref_drive ref 500
Vfb fb_drive 0 PWL(0 0 {1n+prime-10p} 0 {1n+prime+10p} {vdd} {3n-10p} {vdd} {3n+10p} 0
+ {5n+delta-10p} 0 {5n+delta+10p} {vdd} {7n-10p} {vdd} {7n+10p} 0)
Rfb fb_drive fb 500

Xbbpd vdd 0 ref fb early bbpd
Cflop early 0 1f  $ the logic's sampling flop

.control
op
let half = v(vdd)/2
set half = "$&half"
setplot const

* LEADING AND LAGGING EDGES
* delta is the fb edge minus the ref edge, so a negative delta means fb leads and early must be 1.
foreach edge -100p -10p -1p -0.1p 0.1p 1p 10p 100p
  alterparam delta = $edge
  if $edge < 0
    alterparam prime = 200p
  else
    alterparam prime = -200p
  end
  reset
  tran 0.5p 8.95n 0 1p
  meas tran decision trig v(ref) val=$half rise=2 targ v(early) val=$half td=5n cross=1
  meas tran held find v(early) at=8.95n
  let decision_ps = decision*1e12
  let level = held/(2*$half)
  set decision = "$&decision_ps"
  set level = "$&level"
  setplot const
  destroy all
  let magnitude = abs($edge)*1e12
  if magnitude < 1
    let tenths = magnitude*10
    set name = "0p$&tenths"
  else
    set name = "$&magnitude"
  end
  if $edge < 0
    echo "early_lead_$name = $level"
    echo "decision_ps_lead_$name = $decision"
  else
    echo "early_lag_$name = $level"
    echo "decision_ps_lag_$name = $decision"
  end
end

* OFFSET
* Bisection on delta for the edge where early flips, once from each previous state of early.
foreach start -200p 200p
  let low = -3e-12
  let high = 3e-12
  let step = 0
  while step < 16
    let middle = (low + high)/2
    set middle = "$&middle"
    alterparam delta = $middle
    alterparam prime = $start
    reset
    tran 0.5p 8.95n 0 1p
    meas tran held find v(early) at=8.95n
    let level = held/(2*$half)
    set level = "$&level"
    setplot const
    destroy all
    if $level > 0.5
      let low = $middle
    else
      let high = $middle
    end
    let step = step + 1
  end
  let balance = (low + high)/2
  let balance_ps = balance*1e12
  if $start < 0
    set offset_from_high = "$&balance_ps"
    set balance_from_high = "$&balance"
  else
    set offset_from_low = "$&balance_ps"
    set balance_from_low = "$&balance"
  end
end
echo "offset_from_early_high_ps = $offset_from_high"
echo "offset_from_early_low_ps = $offset_from_low"
let offset_ps = ($offset_from_high + $offset_from_low)/2
let hysteresis_ps = abs($offset_from_high - $offset_from_low)
echo "offset_ps = $&offset_ps"
echo "hysteresis_ps = $&hysteresis_ps"

* NEAR BALANCE
* 0.01 ps either side of the measured balance point, the slowest decisions of the latch.
let lead = $balance_from_low - 0.01e-12
let lag = $balance_from_high + 0.01e-12
set lead = "$&lead"
set lag = "$&lag"
alterparam delta = $lead
alterparam prime = 200p
reset
tran 0.5p 8.95n 0 1p
meas tran decision trig v(ref) val=$half rise=2 targ v(early) val=$half td=5n cross=1
meas tran held find v(early) at=8.95n
let decision_ps = decision*1e12
let level = held/(2*$half)
echo "early_lead_0p01 = $&level"
echo "decision_ps_lead_0p01 = $&decision_ps"
alterparam delta = $lag
alterparam prime = -200p
reset
tran 0.5p 8.95n 0 1p
meas tran decision trig v(ref) val=$half rise=2 targ v(early) val=$half td=5n cross=1
meas tran held find v(early) at=8.95n
let decision_ps = decision*1e12
let level = held/(2*$half)
echo "early_lag_0p01 = $&level"
echo "decision_ps_lag_0p01 = $&decision_ps"
shell sh $ROOT/veesample/cpu_time.sh
.endc
.end
