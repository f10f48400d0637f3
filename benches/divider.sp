divider: prescaler and counters from a ring swing at 4.5, 3.4 and 2 GHz
.include $PDK_ROOT/asap7/models/ngspice/7nm_TT.pm
.param vdd=0.7 rscale=1.0 cscale=1.0 cwire=0.15f
.include ../circuits/prescaler.sp
.include ../circuits/divider_counters.sp
.options klu

.param vring=0.5
.param ffast=4.5e9 tfast={1/ffast}
.param fslow=3.4e9 tslow={1/fslow}
.param ffloor=2e9 tfloor={1/ffloor}
.param tswitch_slow={206*tfast} tswitch_floor={206*tfast + 85*tslow}

* SOURCES
* The ring runs at 4.5 GHz, then at 3.4 GHz from 45.78 ns and at 2 GHz from 70.78 ns. Each switch falls on
* the end of a whole cycle, where both swings are at 0, so no runt cycle reaches the prescaler. Each source
* stops at the end of its segment, so its corners no longer cut the step.
vdd vdd 0 {vdd}
vfast ringfast 0 pulse(0 {vring} 0 {0.2*tfast} {0.2*tfast} {0.3*tfast} {tfast} 206)
vslow ringslow 0 pulse(0 {vring} {tswitch_slow} {0.2*tslow} {0.2*tslow} {0.3*tslow} {tslow} 85)
vfloor ringfloor 0 pulse(0 {vring} {tswitch_floor} {0.2*tfloor} {0.2*tfloor} {0.3*tfloor} {tfloor})
bring ring 0 v = time < {tswitch_slow} ? v(ringfast) : (time < {tswitch_floor} ? v(ringslow) : v(ringfloor))
rck ring clk 200

* swallow setting S = 2, as the loop runs
vs1 s1src 0 {vdd}
vs0 s0src 0 0
rs1 s1src s1 1k
rs0 s0src s0 1k

* mod 0, then 1 from 12.94 ns, then toggled every 0.73 ns from 21.135 ns to the end
* The change of mod comes 0.4 ns before an fb edge (tt), in the last prescaler cycle of a period, which never
* swallows, so the next period is the first with mod high and two periods measure it. The toggle interval is
* not a fraction of any period, so its edges walk across the whole reload cycle; the figures below say which
* offsets were reached. The toggles are tanh edges of about 30 ps, which add no breakpoints.
vmodstep modstep 0 pwl(0 0 12.94n 0 12.97n {vdd})
bmod modsrc 0 v = v(modstep)*(time < 20.77n ? 1 : 0.5 + 0.5*tanh(20*cos(pi*(time - 20.77n)/0.73n)))
rmod modsrc mod 1k

* DEVICES
xpre vdd 0 clk mc pre prescaler
xdiv vdd 0 pre s1 s0 mod mc fb count3 count2 count1 count0 divider_counters

* loads
cfb fb 0 4f          $ PFD, BBPD and TDC inputs
cc3 count3 0 0.5f
cc2 count2 0 0.5f
cc1 count1 0 0.5f
cc0 count0 0 0.5f

* The TSPC flip-flops float at DC, so the run starts from zero without an operating point.
* 3.5 ps, 63 steps a cycle at 4.5 GHz. At ff the model returned NaN at 0.15 ns with 5 ps and at 15 ns with
* 4 ps, and ngspice stopped (timestep too small). Against 3 ps, held_level_min_pct moved from 97.28, 97.44 and
* 97.01 to 97.37, 97.39 and 97.11 at tt, ss and ff, and both period figures by at most 0.0001 (signoff sim).
* Only the vectors read are kept.
.tran 3p 100.78n 0 3.5p uic

.control
save v(vdd) i(vdd) v(ring) v(fb) v(count3) v(count2) v(count1) v(count0)
save v(xdiv.g0) v(xdiv.g0b) v(xdiv.g1) v(xdiv.g1b) v(xdiv.g2) v(xdiv.g2b) v(xdiv.g3) v(xdiv.g3b) v(xdiv.modb) v(xdiv.modr)
run
* A transient stopped by too small a step still runs the lines below, so its end is checked.
let tend = time[length(time) - 1]
if tend < 100.78n * 0.999999
  echo "error: the transient stopped at $&tend s"
  quit 1
end
let half = mean(v(vdd))/2
let supply = mean(v(vdd))

* VCO CYCLE OF EACH SEGMENT
let segment_start = vector(3)
let segment_start[0] = 0
let segment_start[1] = 45.77778n
let segment_start[2] = 70.77778n
let segment_end = vector(3)
let segment_end[0] = 45.77778n
let segment_end[1] = 70.77778n
let segment_end[2] = 100.78n
let cycles_counted = vector(3)
let cycles_counted[0] = 200
let cycles_counted[1] = 70
let cycles_counted[2] = 45
let tcycle = vector(3)
let i = 0
while i lt 3
  let td = segment_start[i] + 1n
  let last = cycles_counted[i] + 1
  meas tran ring_first when v(ring)=0.25 rise=1 td=$&td
  meas tran ring_last when v(ring)=0.25 rise=$&last td=$&td
  let tcycle[i] = (ring_last - ring_first)/cycles_counted[i]
  let i = i + 1
end
let cycle_fast_ps = tcycle[0]*1e12
let cycle_slow_ps = tcycle[1]*1e12
let cycle_floor_ps = tcycle[2]*1e12

* MOD LOW AND HIGH AT 4.5 GHZ
* the two periods after the first edge of each setting
let starts = vector(2)
let starts[0] = 5n
let starts[1] = 12.94n
let ratios = vector(2)
let sweep_errors = 0
let i = 0
while i lt 2
  let start = starts[i]
  meas tran edge1 when v(fb)=$&half rise=1 td=$&start
  meas tran edge2 when v(fb)=$&half rise=2 td=$&start
  meas tran edge3 when v(fb)=$&half rise=3 td=$&start
  let ratios[i] = (edge2 - edge1)/tcycle[0]
  if abs((edge3 - edge2)/tcycle[0] - ratios[i]) gt 0.25
    let sweep_errors = sweep_errors + 1
  end
  let i = i + 1
end
let period_mod0_cycles = ratios[0]
let period_mod1_cycles = ratios[1]

* FB EDGES FROM 5 NS
let edges = vector(80)
let count = 0
let last = 0
while last lt 90.78n
  let k = count + 1
  meas tran edge when v(fb)=$&half rise=$&k td=5n
  let edges[count] = edge
  let last = edge
  let count = count + 1
  * A run cut short leaves the measure failing, so the loop ends at the vector's length.
  if count ge 80
    break
  end
end

* PERIODS WHILE MOD TOGGLES
* A period that spans a change of ring frequency is not judged.
let periods_checked = vector(3)*0
let bad_periods = 0
let i = 1
while i lt count
  let segment = -1
  let j = 0
  while j lt 3
    if edges[i-1] gt segment_start[j] + 1n
      if edges[i] lt segment_end[j]
        let segment = j
      end
    end
    let j = j + 1
  end
  if edges[i-1] gt 21.27n
    if segment ge 0
      let cycles = (edges[i] - edges[i-1])/tcycle[segment]
      if abs(cycles - 17) gt 0.25
        if abs(cycles - 18) gt 0.25
          let bad_periods = bad_periods + 1
        end
      end
      let periods_checked[segment] = periods_checked[segment] + 1
    end
  end
  let i = i + 1
end
let periods_fast = periods_checked[0]
let periods_slow = periods_checked[1]
let periods_floor = periods_checked[2]

* offsets of the mod edges from the reload before them, in 40 bins of the period they fall in
let bins = vector(40)*0
let offsets_tested = 0
let j = 0
let toggle = 21.135n
while toggle lt edges[count-1]
  if toggle gt edges[0]
    let i = 1
    while edges[i] le toggle
      let i = i + 1
    end
    let bin = floor(40*(toggle - edges[i-1])/(edges[i] - edges[i-1]))
    if bin lt 40
      let bins[bin] = 1
    end
    let offsets_tested = offsets_tested + 1
  end
  let j = j + 1
  let toggle = 21.135n + j*0.73n
end
let offset_bins_reached = mean(bins)*length(bins)

* GRAY SEQUENCE
* read 1 ns after each fb edge
let gray_errors = 0
let gray_steps = 0
let previous = -1
let i = 0
while i lt count
  let at = edges[i] + 1n
  meas tran bit3 find v(count3) at=$&at
  meas tran bit2 find v(count2) at=$&at
  meas tran bit1 find v(count1) at=$&at
  meas tran bit0 find v(count0) at=$&at
  let b3 = bit3 gt half
  let b2 = (bit2 gt half) + b3 - 2*(bit2 gt half)*b3
  let b1 = (bit1 gt half) + b2 - 2*(bit1 gt half)*b2
  let b0 = (bit0 gt half) + b1 - 2*(bit0 gt half)*b1
  let value = 8*b3 + 4*b2 + 2*b1 + b0
  if previous ge 0
    let step = value - previous + 16
    let step = step - 16*floor(step/16)
    if step ne 1
      let gray_errors = gray_errors + 1
    end
    let gray_steps = gray_steps + 1
  end
  let previous = value
  let i = i + 1
end

* HELD LEVELS OF THE FB FLIP-FLOPS
* Each output's level is read 0.3 ns after an fb edge. Its worst excursion is taken from there to the
* next edge, and on to 0.3 ns after it when the output holds through that edge, so a dip at the
* edge itself counts.
let held_high_min = supply
let held_low_max = 0
let settle = 0.3n
let i = 0
while i lt count - 1
  let from = edges[i] + settle
  let to_edge = edges[i+1]
  let to_after = edges[i+1] + settle
  foreach node xdiv.g0 xdiv.g0b xdiv.g1 xdiv.g1b xdiv.g2 xdiv.g2b xdiv.g3 xdiv.g3b xdiv.modb xdiv.modr
    meas tran level_from find v($node) at=$&from
    meas tran level_after find v($node) at=$&to_after
    let to = to_edge
    if (level_from gt half) eq (level_after gt half)
      let to = to_after
    end
    if level_from gt half
      meas tran level min v($node) from=$&from to=$&to
      if level lt held_high_min
        let held_high_min = level
      end
    else
      meas tran level max v($node) from=$&from to=$&to
      if level gt held_low_max
        let held_low_max = level
      end
    end
  end
  let i = i + 1
end
let held_high_min_pct = 100*held_high_min/supply
let held_low_max_pct = 100*held_low_max/supply
let held_level_min_pct = held_high_min_pct
if 100 - held_low_max_pct lt held_level_min_pct
  let held_level_min_pct = 100 - held_low_max_pct
end

meas tran fb_high max v(fb) from=20.77n to=100.78n
meas tran fb_low min v(fb) from=20.77n to=100.78n

* supply power of prescaler and counters at S = 2 and 4.5 GHz
meas tran supply_current avg i(vdd) from=5.4n to=12.9n
let power_uw = -supply_current*supply*1e6

echo "cycle_fast_ps = $&cycle_fast_ps"
echo "cycle_slow_ps = $&cycle_slow_ps"
echo "cycle_floor_ps = $&cycle_floor_ps"
echo "period_mod0_cycles = $&period_mod0_cycles"
echo "period_mod1_cycles = $&period_mod1_cycles"
echo "sweep_errors = $&sweep_errors"
echo "periods_fast = $&periods_fast"
echo "periods_slow = $&periods_slow"
echo "periods_floor = $&periods_floor"
echo "bad_periods = $&bad_periods"
echo "offsets_tested = $&offsets_tested"
echo "offset_bins_reached = $&offset_bins_reached"
echo "gray_steps = $&gray_steps"
echo "gray_errors = $&gray_errors"
echo "held_high_min_pct = $&held_high_min_pct"
echo "held_low_max_pct = $&held_low_max_pct"
echo "held_level_min_pct = $&held_level_min_pct"
echo "power_uw = $&power_uw"
shell sh $ROOT/veesample/cpu_time.sh
.endc
.end
