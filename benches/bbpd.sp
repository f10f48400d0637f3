BBPD decision, decision time and offset
.include ../circuits/bbpd.sp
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

* TIME STEPS
* A PWL source of 0 A from ground to ground, which adds no node. Its corners, set in the control section, are
* breakpoints over each edge and decision, and after each ngspice starts the next step at a tenth of the gap,
* so no step there passes 0.4 of the spacing. The ref edges and the decisions take 2.5 ps, so 1 ps steps as
* before: at 5 ps the run stopped with too small a step at ref's first edge at ff. The quiet spans take up to
* 50 ps.
Igrid 0 0 pwl(0 0 1n 0)

.control
op
let half = v(vdd)/2
set half = "$&half"
setplot const

* GRID
* The windows start at the edges of ref and of fb for either prime, and hold every delta and a decision 350 ps
* long. Each reset restores the netlist's corners, so every run sets them again.
compose windows values 0.79n 0.9n 0.99n 1.3n 2.99n 3.12n 4.89n 5.35n 6.99n 7.12n
compose spacings values 5p 2.5p 5p 2.5p 5p
let count = 0
let window = 0
while window < 5
  let count = count + floor((windows[2*window+1] - windows[2*window])/spacings[window] + 0.5) + 1
  let window = window + 1
end
let corners = vector(2*count)*0
let index = 0
let window = 0
while window < 5
  let step = 0
  while step < floor((windows[2*window+1] - windows[2*window])/spacings[window] + 0.5) + 1
    let corners[2*index] = windows[2*window] + step*spacings[window]
    let index = index + 1
    let step = step + 1
  end
  let window = window + 1
end

* LEADING AND LAGGING EDGES
* delta is the fb edge minus the ref edge, so a negative delta means fb leads and early must be 1. The negative
* delta nearest zero with early high, from 100 ps in, and the first positive delta with early low bound the
* bisection below.
let lead_bound = -3e-12
let lag_bound = 3e-12
let leads_right = 1
let lag_found = 0
foreach edge -100p -10p -1p -0.1p 0.1p 1p 10p 100p
  alterparam delta = $edge
  if $edge < 0
    alterparam prime = 200p
  else
    alterparam prime = -200p
  end
  reset
  alter @igrid[pwl] = corners
  tran 0.5p 8.95n 0 50p
  * A transient stopped by too small a step still runs the lines below, so its end is checked.
  let tend = time[length(time) - 1]
  if tend < 8.95n * 0.999999
    echo "error: the transient stopped at $&tend s"
    quit 1
  end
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
    if $level < 0.5
      let leads_right = 0
    end
    if leads_right > 0
      let lead_bound = $edge
    end
  else
    echo "early_lag_$name = $level"
    echo "decision_ps_lag_$name = $decision"
    if ($level < 0.5) and (lag_found eq 0)
      let lag_bound = $edge
      let lag_found = 1
    end
  end
end

* OFFSET
* Bisection on delta for the edge where early flips, once from each previous state of early, from the bounds
* that the edge runs found and down to 1 fs: 8 halvings from +/-0.1 ps. Against 0.09 fs this moved the offset
* by at most 0.2 fs and the decision times 0.01 ps off the balance point by at most 0.3 ps (ff, signoff sim).
* A bisection that ends against an end of its bracket, where the flip lies outside, gives no offset.
let bracket_low_ps = lead_bound*1e12
let bracket_high_ps = lag_bound*1e12
echo "bracket_low_ps = $&bracket_low_ps"
echo "bracket_high_ps = $&bracket_high_ps"
let outside = 0
foreach start -200p 200p
  let low = lead_bound
  let high = lag_bound
  while (high - low) > 1e-15
    let middle = (low + high)/2
    set middle = "$&middle"
    alterparam delta = $middle
    alterparam prime = $start
    reset
    alter @igrid[pwl] = corners
    tran 0.5p 8.95n 0 50p
    let tend = time[length(time) - 1]
    if tend < 8.95n * 0.999999
      echo "error: the transient stopped at $&tend s"
      quit 1
    end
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
  end
  if (low eq lead_bound) or (high eq lag_bound)
    let outside = 1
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
if outside > 0
  echo "a bisection ended against its bracket"
  let offset_ps = 1e6
end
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
alter @igrid[pwl] = corners
tran 0.5p 8.95n 0 50p
let tend = time[length(time) - 1]
if tend < 8.95n * 0.999999
  echo "error: the transient stopped at $&tend s"
  quit 1
end
meas tran decision trig v(ref) val=$half rise=2 targ v(early) val=$half td=5n cross=1
meas tran held find v(early) at=8.95n
let decision_ps = decision*1e12
let level = held/(2*$half)
echo "early_lead_0p01 = $&level"
echo "decision_ps_lead_0p01 = $&decision_ps"
alterparam delta = $lag
alterparam prime = -200p
reset
alter @igrid[pwl] = corners
tran 0.5p 8.95n 0 50p
let tend = time[length(time) - 1]
if tend < 8.95n * 0.999999
  echo "error: the transient stopped at $&tend s"
  quit 1
end
meas tran decision trig v(ref) val=$half rise=2 targ v(early) val=$half td=5n cross=1
meas tran held find v(early) at=8.95n
let decision_ps = decision*1e12
let level = held/(2*$half)
echo "early_lag_0p01 = $&level"
echo "decision_ps_lag_0p01 = $&decision_ps"
shell sh $ROOT/veesample/cpu_time.sh
.endc
.end
