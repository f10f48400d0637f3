divider: prescaler and counters from a 4.5 GHz ring swing
.include $PDK_ROOT/asap7/models/ngspice/7nm_TT.pm
.param vdd=0.7 rscale=1.0 cscale=1.0 cwire=0.15f
.include ../circuits/prescaler.sp
.include ../circuits/divider_counters.sp

.param fvco=4.5e9 tvco={1/fvco}
.param vring=0.5

* SOURCES
vdd vdd 0 {vdd}
vck ring 0 pulse(0 {vring} 0 {0.2*tvco} {0.2*tvco} {0.3*tvco} {tvco})
rck ring clk 200

* swallow setting S = 0, 1, 3, then 2 from 20, 34 and 48 ns
vs1 s1src 0 pwl(0 0 34n 0 34.03n {vdd})
vs0 s0src 0 pwl(0 0 20n 0 20.03n {vdd} 48n {vdd} 48.03n 0)
rs1 s1src s1 1k
rs0 s0src s0 1k

* mod 0, then 1 from 62 ns, then toggled every 1.33 ns from 76 ns
* The toggle interval is not a fraction of the period, so its edges walk across the whole
* reload cycle; the figures below say which offsets were reached.
vmod modsrc 0 pwl(0 0 62n 0 62.03n {vdd} 76n {vdd} 76.03n 0 77.33n 0 77.36n {vdd} 78.66n {vdd} 78.69n 0 r=76.03n)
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

* The counters' flip-flops are dynamic and float at DC, so the run starts from zero without an operating point.
.tran 2p 190n 0 2p uic

.control
run
let half = mean(v(vdd))/2
meas tran ring_first when v(ring)=0.25 rise=10
meas tran ring_last when v(ring)=0.25 rise=810
let tcycle = (ring_last - ring_first)/800

* S sweep, the two periods after the first edge of each setting
let starts = vector(5)
let starts[0] = 8n
let starts[1] = 20n
let starts[2] = 34n
let starts[3] = 48n
let starts[4] = 62n
let ratios = vector(5)
let sweep_errors = 0
let i = 0
while i lt 5
  let start = starts[i]
  meas tran edge1 when v(fb)=$&half rise=1 td=$&start
  meas tran edge2 when v(fb)=$&half rise=2 td=$&start
  meas tran edge3 when v(fb)=$&half rise=3 td=$&start
  let ratios[i] = (edge2 - edge1)/tcycle
  if abs((edge3 - edge2)/tcycle - ratios[i]) gt 0.25
    let sweep_errors = sweep_errors + 1
  end
  let i = i + 1
end
let ratio_s0 = ratios[0]
let ratio_s1 = ratios[1]
let ratio_s3 = ratios[2]
let period_mod0 = ratios[3]
let period_mod1 = ratios[4]

* every period while mod toggles
let edges = vector(60)
let count = 0
let last = 0
while last lt 186n
  let k = count + 1
  meas tran edge when v(fb)=$&half rise=$&k td=76n
  let edges[count] = edge
  let last = edge
  let count = count + 1
end
let periods_checked = 0
let bad_periods = 0
let i = 1
while i lt count - 1
  let cycles = (edges[i] - edges[i-1])/tcycle
  if abs(cycles - 17) gt 0.25
    if abs(cycles - 18) gt 0.25
      let bad_periods = bad_periods + 1
    end
  end
  let periods_checked = periods_checked + 1
  let i = i + 1
end

* offsets of the mod edges from the reload before them, in 100 ps bins over one 4 ns reference period
let bins = vector(40)*0
let offsets_tested = 0
let j = 0
let toggle = 76.03n
while toggle lt edges[count-2]
  if toggle gt edges[0]
    let i = 1
    while edges[i] le toggle
      let i = i + 1
    end
    let offset = toggle - edges[i-1]
    let bin = floor(offset/100p)
    if bin lt 40
      let bins[bin] = 1
    end
    let offsets_tested = offsets_tested + 1
  end
  let j = j + 1
  let toggle = 76.03n + j*1.33n
end
let offset_bins_reached = mean(bins)*length(bins)

* gray sequence, read 1 ns after each fb edge
let gray_errors = 0
let gray_steps = 0
let previous = -1
let i = 0
while i lt count - 1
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

meas tran fb_high max v(fb) from=76n to=186n
meas tran fb_low min v(fb) from=76n to=186n

* supply power of prescaler and counters at S = 2
meas tran supply_current avg i(vdd) from=48n to=62n
let power_uw = -supply_current*mean(v(vdd))*1e6

echo "ratio_s0 = $&ratio_s0"
echo "ratio_s1 = $&ratio_s1"
echo "ratio_s3 = $&ratio_s3"
echo "ratio_s2 = $&period_mod0"
echo "period_mod0 = $&period_mod0"
echo "period_mod1 = $&period_mod1"
echo "sweep_errors = $&sweep_errors"
echo "periods_checked = $&periods_checked"
echo "bad_periods = $&bad_periods"
echo "offsets_tested = $&offsets_tested"
echo "offset_bins_reached = $&offset_bins_reached"
echo "gray_steps = $&gray_steps"
echo "gray_errors = $&gray_errors"
echo "power_uw = $&power_uw"
.endc
.end
