.subckt vco_regulator vdd vss ibias iint en vreg

* SET POINT
* The bias current crosses 49 k into the set node and iint joins it across the bottom 1.5 k, so vreg is
* about 0.48 V plus 1 mV a uA of iint. Both currents are vref over a resistor of the same kind, so vreg does not
* move with rscale. The PMOS pair is SLVT at 8 fins so that its diode drops about 0.22 V, close to the copy's
* 0.2 V. With RVT at 100 nm the two drains differed by 0.2 V and the set point fell 12% (tt op). At 42 nm the
* copy's output conductance lets 1/3 of a vdd change into the set node at DC, against 0.4 at 21 nm.
Nbias_diode ibias ibias vss vss nmos_rvt l=21n nfin=2  $ terminates the 10 uA from the bias block
Nbias_copy copy_p ibias vss vss nmos_rvt l=21n nfin=2
Ncopy_diode copy_p copy_p vdd vdd pmos_slvt l=42n nfin=8
Ncopy_set set copy_p vdd vdd pmos_slvt l=42n nfin=8
Rtop set iint {47.5k*rscale}
Rbottom iint vss {1.5k*rscale}
* The 10 pF across the top resistor keeps its noise, the mirror's and supply ripple coupled through the copy
* out of the set node above 340 kHz, yet passes a step of iint straight through. The copy's output resistance
* takes back about 10% of a step with the 0.47 us time constant of Rtop and Cset.
Cset set iint {10p*cscale}

* ERROR AMPLIFIER
* The output sits on the diode-free side, so a rise of vreg lifts the pass gate. 20 uA of tail, twice the
* bias current, keeps the amplifier's pole well above the loop's crossover.
Ntail tail ibias tail_switch vss nmos_rvt l=21n nfin=4
Ntail_switch tail_switch en vss vss nmos_slvt l=21n nfin=4
Nin_set gate set tail vss nmos_rvt l=21n nfin=4
Nin_vreg sense vreg tail vss nmos_rvt l=21n nfin=4
Nload_sense sense sense vdd vdd pmos_rvt l=21n nfin=4
Nload_gate gate sense vdd vdd pmos_rvt l=21n nfin=4

* PASS DEVICE
* 64 fins keep the pass device out of deep triode at ss, where 0.665 V leaves 0.15 V across it at full code.
* With 32 the loop gain fell there and vreg moved 22 mV for the DAC's 30 mV of set point. en low pulls the gate
* to vdd.
Npass vreg gate vdd vdd pmos_slvt l=21n nfin=64
Noff gate en vdd vdd pmos_rvt l=21n nfin=2
Cdecouple vreg vss {100p*cscale}

Cw_copy_p copy_p vss {cwire}
Cw_set set vss {cwire}
Cw_tail tail vss {cwire}
Cw_tail_switch tail_switch vss {cwire}
Cw_gate gate vss {cwire}
Cw_sense sense vss {cwire}
.ends vco_regulator
