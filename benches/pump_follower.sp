Pump idle follower: loop gain and phase margin
.include ../circuits/bias.sp
.include ../circuits/charge_pump.sp

* The operating point at ff fails without a shunt on every node. 10 GOhm moves the currents by under 0.01%.
.option rshunt=1e10

* SUPPLY, REFERENCE AND COMMON MODE
Vdd vdd 0 {vdd}
Vref_source vref_source 0 0.35
Rref vref_source vref 1k
Ven en 0 {vdd}
Xbias vdd 0 vref en ibias_cp ibias_dac spare vcm bias
Rspare spare 0 30k
Ndiode_cp ibias_cp ibias_cp 0 0 nmos_rvt l=21n nfin=2  $ a load for a copy that no pump here takes
Ndiode_dac ibias_dac ibias_dac 0 0 nmos_rvt l=21n nfin=2  $ as Ndiode_cp
Vlow low 0 0
Ecentre centre 0 vcm 0 1

* PUMPS AT REST
* Each pump has up and dn off, so every source and sink is steered into idle. out is held at vcm - 150 mV, vcm
* and vcm + 150 mV, the ends and middle of the pump's window, and carries 1 V of ac.
Ibias_low10 vdd ibias_low10 {0.35/(35k*rscale)}
Xpump_low10 vdd 0 low vdd low vdd low vdd low vdd low ibias_low10 vcm out_low10 charge_pump
Vout_low10 out_low10 centre dc -0.15 ac 1
Ibias_mid10 vdd ibias_mid10 {0.35/(35k*rscale)}
Xpump_mid10 vdd 0 low vdd low vdd low vdd low vdd low ibias_mid10 vcm out_mid10 charge_pump
Vout_mid10 out_mid10 centre dc 0 ac 1
Ibias_high10 vdd ibias_high10 {0.35/(35k*rscale)}
Xpump_high10 vdd 0 low vdd low vdd low vdd low vdd low ibias_high10 vcm out_high10 charge_pump
Vout_high10 out_high10 centre dc 0.15 ac 1
Ibias_low31 vdd ibias_low31 {0.35/(35k*rscale)}
Xpump_low31 vdd 0 low vdd low vdd vdd vdd vdd vdd vdd ibias_low31 vcm out_low31 charge_pump
Vout_low31 out_low31 centre dc -0.15 ac 1
Ibias_mid31 vdd ibias_mid31 {0.35/(35k*rscale)}
Xpump_mid31 vdd 0 low vdd low vdd vdd vdd vdd vdd vdd ibias_mid31 vcm out_mid31 charge_pump
Vout_mid31 out_mid31 centre dc 0 ac 1
Ibias_high31 vdd ibias_high31 {0.35/(35k*rscale)}
Xpump_high31 vdd 0 low vdd low vdd vdd vdd vdd vdd vdd ibias_high31 vcm out_high31 charge_pump
Vout_high31 out_high31 centre dc 0.15 ac 1

.control
ac dec 40 10k 10g

* LOOP GAIN
* The feedback is a wire inside the pump, so the loop is found from the closed loop. idle over out is A / (1 + A)
* for a unity-gain loop, so A is idle over (out - idle). Its low-frequency gain is the tracking gain, which the
* input pair's common-mode error holds below the return ratio and can turn negative, so the margin is read as the
* phase of -A at crossover rather than unwrapped from 10 kHz. A case whose figures are not found keeps -1e6.
let gain_floor = 1e6
let crossover_floor = 1e6
let margin_floor = 1e6
foreach case low10 mid10 high10 low31 mid31 high31
  let loop = v(xpump_{$case}.idle) / (v(out_{$case}) - v(xpump_{$case}.idle))
  let magnitude = db(loop)
  let margin = 180/pi*ph(-loop)
  let case_gain = -1e6
  let case_crossover = -1e6
  let case_margin = -1e6
  meas ac gain_$case find magnitude at=10k
  meas ac crossover_$case when magnitude=0 fall=1
  meas ac margin_$case find margin when magnitude=0 fall=1
  let case_gain = gain_{$case}
  let case_crossover = crossover_{$case} * 1e-6
  let case_margin = margin_{$case}
  echo "follower $case: gain $&case_gain dB, crossover $&case_crossover MHz, margin $&case_margin deg"
  if case_gain lt gain_floor
    let gain_floor = case_gain
  end
  if case_crossover lt crossover_floor
    let crossover_floor = case_crossover
  end
  if case_margin lt margin_floor
    let margin_floor = case_margin
  end
end
echo "follower_loop_gain_db = $&gain_floor"
echo "follower_crossover_mhz = $&crossover_floor"
echo "follower_phase_margin_deg = $&margin_floor"
shell sh $ROOT/veesample/cpu_time.sh
.endc
.end
