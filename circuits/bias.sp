.subckt bias vdd vss vref en ibias_cp ibias_dac ibias_reg vcm

* REFERENCE AMPLIFIER
* The amplifier holds the force node at vref across Rb, so each copy is vref over a resistor of the same kind as
* the loop filter's. Its load has the mirror's density and degeneration, so it balances at the mirror's gate.
Nref_in mirror vref ref_tail vss nmos_slvt l=252n nfin=64  $ 64 fins: 1.8 mV offset sigma, 0.5% of vref
Nref_fb ref_load force ref_tail vss nmos_slvt l=252n nfin=64  $ pair to Nref_in
Rref_load_s vdd ref_load_s {10k*rscale}
Nref_load ref_load ref_load ref_load_s vdd pmos_rvt l=252n nfin=128  $ half the mirror at half its current
Rref_out_s vdd ref_out_s {10k*rscale}
Nref_out mirror ref_load ref_out_s vdd pmos_rvt l=252n nfin=128  $ pair to Nref_load
Rref_tail ref_tail ref_switch {17k*rscale}  ; about 10 uA of tail, no start-up state to escape
Nref_switch ref_switch en vss vss nmos_slvt l=21n nfin=4  $ off below 1 nA when en is low
Noff mirror en vdd vdd pmos_rvt l=21n nfin=1  $ en low turns every copy off

* FORCE AND COPIES
* Each branch is a degenerated RVT mirror device under an SLVT cascode that shares its gate. The RVT device's
* threshold sits about 0.1 V above the SLVT cascode's, so the mirror drains all sit near 0.09 V below their
* sources at every corner, and the output can rise to vdd - 0.24 V. 5 k carries 50 mV, which with the weak
* inversion of 256 fins at 252 nm brings a copy's mismatch to about 1.1% sigma by hand estimate.
Rforce_s vdd force_s {5k*rscale}
Nforce force_d mirror force_s vdd pmos_rvt l=252n nfin=256  $ 256 fins at 252 nm: matching, weak inversion
Nforce_cas force mirror force_d vdd pmos_slvt l=63n nfin=32  $ 32 fins: 0.3 uA a fin, VSG 0.1 V under the mirror's
Rb force vss {35k*rscale}  $ 10 uA at tt
Rcp_s vdd cp_s {5k*rscale}
Ncp cp_d mirror cp_s vdd pmos_rvt l=252n nfin=256  $ as the force device
Ncp_cas ibias_cp mirror cp_d vdd pmos_slvt l=63n nfin=32  $ as the force cascode
Rdac_s vdd dac_s {5k*rscale}
Ndac dac_d mirror dac_s vdd pmos_rvt l=252n nfin=256  $ as the force device
Ndac_cas ibias_dac mirror dac_d vdd pmos_slvt l=63n nfin=32  $ as the force cascode
Rreg_s vdd reg_s {5k*rscale}
Nreg reg_d mirror reg_s vdd pmos_rvt l=252n nfin=256  $ as the force device
Nreg_cas ibias_reg mirror reg_d vdd pmos_slvt l=63n nfin=32  $ as the force cascode

* VCM CENTRE
* A replica of the proportional port's input device, degenerated alike, sets vcm at the centre of the port's
* linear range in frequency. That centre sits at 0.274, 0.265 and 0.278 V at tt, ss and ff and 0.243 V at ff
* hot, where the port carries about 6 uA. The port's own device at that current, with I*R held by vref/Rb,
* missed it by up to 20 mV, because the port's centre moves less with temperature. At 2.5 uA a fin, about
* seven times the port's density, and 10 mV across its resistor the replica's temperature and process
* behaviour follow the centre within 3 mV at all four.
Rcentre_s vdd centre_s {2.5k*rscale}
Ncentre centre_d mirror centre_s vdd pmos_rvt l=252n nfin=512  $ twice the force device: 20 uA at tt
Ncentre_cas centre mirror centre_d vdd pmos_slvt l=63n nfin=64  $ twice the force cascode
Nreplica centre centre replica_s vss nmos_slvt l=42n nfin=8  $ the port's device at 2.5 uA a fin; 8 fins for 3.5 mV offset sigma
Rreplica replica_s vss {0.5k*rscale}  $ 10 mV, so the replica's gate tracks the port's centre over temperature
Ccentre centre vss {1p*cscale}  $ filters the replica's noise ahead of the buffer

* VCM BUFFER
* A moderate-gain stage drives a class A PMOS source into 50 pF. 400 k across the stage limits its gain, so the
* stage's pole stays above the buffer's crossover with the large capacitor, and the capacitor carries the pulses.
Nbuf_ref stage centre buf_tail vss nmos_slvt l=252n nfin=32  $ 32 fins: 2.5 mV offset sigma
Nbuf_fb buf_load vcm buf_tail vss nmos_slvt l=252n nfin=32  $ pair to Nbuf_ref
Nbuf_load buf_load buf_load vdd vdd pmos_lvt l=63n nfin=4  $ scaled to the drive device at 1:60
Nbuf_out stage buf_load vdd vdd pmos_lvt l=63n nfin=4  $ pair to Nbuf_load
Rbuf_gain stage buf_load {400k*rscale}  ; no current at balance, so no offset
Rbuf_tail buf_tail buf_switch {5k*rscale}
Nbuf_switch buf_switch en vss vss nmos_slvt l=21n nfin=4  $ off when en is low
Ndrive vcm stage vdd vdd pmos_lvt l=63n nfin=240  $ 60 times the load: 290 uA, sources and sinks the filter's 35 uA
Rsink vcm vss {1.2k*rscale}
Cvcm vcm vss {50p*cscale}  $ 50 pF: vcm stays under 60 ohm at every frequency (ac run, each corner)
Noff_stage stage en vdd vdd pmos_rvt l=21n nfin=1  $ en low turns the drive off

* WIRE LOADS
Cw_mirror mirror vss {cwire}
Cw_ref_tail ref_tail vss {cwire}
Cw_ref_load ref_load vss {cwire}
Cw_ref_load_s ref_load_s vss {cwire}
Cw_ref_out_s ref_out_s vss {cwire}
Cw_ref_switch ref_switch vss {cwire}
Cw_force force vss {cwire}
Cw_force_s force_s vss {cwire}
Cw_force_d force_d vss {cwire}
Cw_cp_s cp_s vss {cwire}
Cw_cp_d cp_d vss {cwire}
Cw_dac_s dac_s vss {cwire}
Cw_dac_d dac_d vss {cwire}
Cw_reg_s reg_s vss {cwire}
Cw_reg_d reg_d vss {cwire}
Cw_centre_s centre_s vss {cwire}
Cw_centre_d centre_d vss {cwire}
Cw_centre centre vss {cwire}
Cw_replica_s replica_s vss {cwire}
Cw_stage stage vss {cwire}
Cw_buf_tail buf_tail vss {cwire}
Cw_buf_load buf_load vss {cwire}
Cw_buf_switch buf_switch vss {cwire}
.ends bias
