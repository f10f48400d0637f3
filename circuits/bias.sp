.subckt bias vdd vss vref en ibias_cp ibias_dac ibias_reg vcm

* REFERENCE CURRENT
* The amplifier holds vref across Rb through the PMOS force, and the force's gate is copied to every output,
* so each ibias is vref over a resistor of the same kind as the loop filter's.
Nref_in mirror vref ref_tail vss nmos_slvt l=21n nfin=2  $ SLVT pair: 0.35 V input leaves 0.15 V for the tail
Nref_fb ref_load force ref_tail vss nmos_slvt l=21n nfin=2
Nref_load ref_load ref_load vdd vdd pmos_rvt l=21n nfin=2
Nref_out mirror ref_load vdd vdd pmos_rvt l=21n nfin=2
Rref_tail ref_tail ref_switch {15k*rscale}  ; 10 uA of tail at tt, no start-up state to escape
Nref_switch ref_switch en vss vss nmos_slvt l=21n nfin=2
* The gate node is the dominant pole. 1 pF to vdd keeps the loop at about 150 MHz, far below the pole of the
* force node, and lets the gate follow vdd.
Cref_comp mirror vdd {1p*cscale}
Nforce force mirror vdd vdd pmos_lvt l=21n nfin=4  $ 4 LVT fins: 0.3 V VSG at 10 uA, in saturation at 0.25 V
Rb force vss {35k*rscale}

* OUTPUT COPIES
* Consumers' diodes sit 0.3 to 0.45 V up, close to the force's 0.35 V.
Ncopy_cp ibias_cp mirror vdd vdd pmos_lvt l=21n nfin=4
Ncopy_dac ibias_dac mirror vdd vdd pmos_lvt l=21n nfin=4
Ncopy_reg ibias_reg mirror vdd vdd pmos_lvt l=21n nfin=4
Noff mirror en vdd vdd pmos_rvt l=21n nfin=1  $ en low turns every copy off

* VCM BUFFER
* Two-stage amplifier in unity gain. The class A output sinks 250 uA, so it absorbs the pump's 155 uA and
* still sources with the drive PMOS. Miller compensation with a zero resistor near 1/gm of the drive.
Nvcm_in stage vref vcm_tail vss nmos_slvt l=21n nfin=4
Nvcm_fb vcm_load vcm vcm_tail vss nmos_slvt l=21n nfin=4
Nvcm_load vcm_load vcm_load vdd vdd pmos_rvt l=21n nfin=4
Nvcm_out stage vcm_load vdd vdd pmos_rvt l=21n nfin=4
Rvcm_tail vcm_tail vcm_switch {7.5k*rscale}  ; 20 uA: slews the 0.15 pF at 0.13 V/ns
Nvcm_switch vcm_switch en vss vss nmos_slvt l=21n nfin=4
Ndrive vcm stage vdd vdd pmos_slvt l=21n nfin=32  $ 32 fins: 405 uA when sourcing 155 uA, at 0.4 V VSG
Ncopy_sink sink_gate mirror vdd vdd pmos_lvt l=21n nfin=4
Nsink_diode sink_gate sink_gate vss vss nmos_rvt l=21n nfin=1
Nsink vcm sink_gate vss vss nmos_rvt l=21n nfin=25  $ 25 times the diode: 250 uA
Rzero stage zero {270*rscale}
Ccomp zero vcm {0.15p*cscale}  ; about 150 MHz of unity gain, second pole past 500 MHz with 1 pF on vcm
Noff_stage stage en vdd vdd pmos_rvt l=21n nfin=1

Cw_mirror mirror vss {cwire}
Cw_ref_tail ref_tail vss {cwire}
Cw_ref_load ref_load vss {cwire}
Cw_ref_switch ref_switch vss {cwire}
Cw_force force vss {cwire}
Cw_stage stage vss {cwire}
Cw_vcm_tail vcm_tail vss {cwire}
Cw_vcm_load vcm_load vss {cwire}
Cw_vcm_switch vcm_switch vss {cwire}
Cw_sink_gate sink_gate vss {cwire}
Cw_zero zero vss {cwire}
.ends bias
