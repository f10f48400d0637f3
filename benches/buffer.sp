Output buffer duty cycle and edges at 4.5 GHz
.param vdd=0.7 rscale=1 cscale=1 cwire=0.15f
.include ../circuits/output_buffer.sp

* SUPPLY AND DRIVE
* The ring's outputs swing 0 to vreg = 0.5 V with edges about a fifth of the period.
.param period=222.22p swing=0.5
Vdd vdd 0 {vdd}
Vin_p in_p 0 pulse(0 {swing} 0 45p 45p {period/2-45p} {period})
Vin_n in_n 0 pulse({swing} 0 0 45p 45p {period/2-45p} {period})

Xbuffer vdd 0 in_p in_n out_p out_n output_buffer
Cload_p out_p 0 40f
Cload_n out_n 0 40f

.control
* 4 ps, 55 steps a cycle, moved duty_pct against 0.5 ps by 0.001 points at tt, -0.05 at ss and +0.06 at ff
* (signoff sim).
tran 4p 5n 0 4p
* A transient stopped by too small a step still runs the lines below, so its end is checked.
let tend = time[length(time) - 1]
if tend < 5n * 0.999999
  echo "error: the transient stopped at $&tend s"
  quit 1
end
meas tran supply find v(vdd) at=1n
let half = supply / 2
let low = supply * 0.2
let high = supply * 0.8

* DUTY CYCLE
meas tran rise_first when v(out_p)=$&half rise=10
meas tran fall_first when v(out_p)=$&half fall=1 from=$&rise_first
meas tran rise_last when v(out_p)=$&half rise=20
meas tran rise_n when v(out_n)=$&half rise=10
meas tran fall_n when v(out_n)=$&half fall=1 from=$&rise_n
let cycle = (rise_last - rise_first) / 10
let duty_pct = (fall_first - rise_first) / cycle * 100
let duty_n_pct = (fall_n - rise_n) / cycle * 100
let frequency_ghz = 1e-9 / cycle
echo "frequency_ghz = $&frequency_ghz"
echo "duty_pct = $&duty_pct"
echo "duty_n_pct = $&duty_n_pct"

* EDGES
meas tran rise_start when v(out_p)=$&low rise=12
meas tran rise_end when v(out_p)=$&high rise=12
meas tran fall_start when v(out_p)=$&high fall=12
meas tran fall_end when v(out_p)=$&low fall=12
let rise_ps = (rise_end - rise_start) * 1e12
let fall_ps = (fall_end - fall_start) * 1e12
echo "rise_ps = $&rise_ps"
echo "fall_ps = $&fall_ps"

* INPUT CAPACITANCE
* Charge drawn from in_p over one rising input edge, over the 0.5 V swing.
meas tran input_start when v(in_p)=0.001 rise=12
let input_end = input_start + 120p
meas tran input_charge integ i(Vin_p) from=$&input_start to=$&input_end
let input_cap_ff = abs(input_charge) / 0.5 * 1e15
echo "input_cap_ff = $&input_cap_ff"

* SUPPLY
meas tran supply_current avg i(Vdd) from=2n to=4n
let power_mw = -supply_current * supply * 1e3
echo "power_mw = $&power_mw"
shell sh $ROOT/veesample/cpu_time.sh
.endc
.end
