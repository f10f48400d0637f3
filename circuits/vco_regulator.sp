.subckt vco_regulator vdd vss ibias en vreg

* REFERENCE MIRROR
* ibias is vref over a resistor of the same kind as the loop filter's. Long devices keep the mirrors' flicker
* and their drain-voltage dependence low.
Nbias_diode ibias ibias vss vss nmos_lvt l=210n nfin=8  $ terminates the 10 uA from the bias block
Nbias_copy source_diode ibias vss vss nmos_lvt l=210n nfin=720  $ 90:1, 0.9 mA for the replica
Nsource_diode source_diode source_diode vdd vdd pmos_lvt l=210n nfin=640  $ low density: saturated with 0.2 V across at ss
Nreplica_source replica source_diode vdd vdd pmos_lvt l=210n nfin=640  $ 10 times the minimum length: vdd reaches the replica through its drain conductance only

* REPLICA STAGE
* 2.5 ring stages with both devices on, the NMOS with its gate at the supply and the PMOS with its gate at vss,
* as each is at the middle of an edge. The replica's supply settles where the stage carries 0.9 mA, 0.43 V at tt,
* so the ring's current, and with it its speed, follows vref/Rb through process and temperature rather than a
* voltage. At a tenth of this size, 90 uA charged the 200 pF set node only to 0.40 V in the 1.4 us of bypass at
* tt, and the rest then crept in over the filter's 200 us.
Nreplica_n replica replica vss vss nmos_slvt l=42n nfin=30  $ 2.5 times the ring's 12-fin NMOS
Nreplica_p vss vss replica replica pmos_slvt l=42n nfin=40  $ 2.5 times the ring's 16-fin PMOS

* SET NODE FILTER
* The 10 uA reference carries about 2e-7 of its own value per rtHz, which the replica turns into 15 nV/rtHz, and
* through an 8 MHz loop the noise from 10 kHz to 1 MHz counts as much as the rest, so the set node is filtered at
* 0.8 kHz. A switch shorts the resistor for the first 1.4 us after en rises, so the set node follows the replica
* at start-up, then opens with no voltage across it. The amplifier's gate leakage across 1 Mohm is under 0.1 mV.
Rfilter replica set {1meg*rscale}
Cfilter set vss {200p*cscale}
Nbypass replica bypass_gate set vss nmos_slvt l=21n nfin=32  $ 32 fins: 200 pF in about 0.3 us
Rdelay en delayed {2meg*rscale}
Cdelay delayed vss {1p*cscale}
Ndelay_p bypass_gate delayed vdd vdd pmos_rvt l=21n nfin=1  $ inverter: the bypass is on while delayed is low
Ndelay_n bypass_gate delayed vss vss nmos_rvt l=21n nfin=1

* ERROR AMPLIFIER
* 2 mA of tail sets the input pair's thermal noise, and 512 fins of 84 nm a side keep its flicker low. The
* output sits on the diode-free side, so a rise of vreg lifts the pass gate. The load and the pass device run at
* the same low density, 0.5 uA a fin, so the pass gate balances near the load's VSG of 0.19 to 0.26 V and the
* pass device stays saturated with the 0.23 V left across it at ss, where the first design, at 8 times the
* density, went into triode and its loop gain fell to 12.
Ntail tail ibias tail_switch vss nmos_lvt l=210n nfin=1600  $ 200 times the bias diode: 2 mA
Ntail_switch tail_switch en vss vss nmos_slvt l=21n nfin=1024  $ 7 mV at 2 mA, so the tail stays saturated at ss
Nin_set gate set tail vss nmos_slvt l=84n nfin=512  $ 2 uA a fin lifts the tail by 30 mV at ss; 84 nm for the flicker corner
Nin_vreg sense feedback tail vss nmos_slvt l=84n nfin=512
Nload_sense sense sense vdd vdd pmos_slvt l=84n nfin=2048  $ 0.5 uA a fin, as the pass device
Nload_gate gate sense vdd vdd pmos_slvt l=84n nfin=2048

* PASS DEVICE
* The amplifier's load holds the pass gate a fixed VSG below vdd, so supply ripple reaches vreg through the pass
* device's drain conductance only, against the decoupling and the loop gain. en low pulls the gate to vdd.
Npass vreg gate vdd vdd pmos_slvt l=84n nfin=512  $ the load's density at 0.24 mA; 84 nm halves the drain conductance of 42 nm
Noff gate en vdd vdd pmos_rvt l=21n nfin=2
Vsense vreg feedback 0  $ loop-gain injection point: the stability bench gives it 1 V of ac
Cdecouple vreg vss {150p*cscale}

Cw_source_diode source_diode vss {cwire}
Cw_replica replica vss {cwire}
Cw_set set vss {cwire}
Cw_bypass_gate bypass_gate vss {cwire}
Cw_delayed delayed vss {cwire}
Cw_tail tail vss {cwire}
Cw_tail_switch tail_switch vss {cwire}
Cw_gate gate vss {cwire}
Cw_sense sense vss {cwire}
Cw_feedback feedback vss {cwire}
.ends vco_regulator
