.subckt charge_pump vdd vss up upb dn dnb code4 code3 code2 code1 code0 ibias vcm out

* BIAS
Nref ibias ibias vss vss nmos_slvt l=252n nfin=16  $ 10 uA at 0.6 uA a fin: 0.27 V, well inside the bias copy's reach
Npfeed pbias ibias vss vss nmos_slvt l=252n nfin=32  $ 20 uA, twice the reference
Npdiode_on pdiode_e vss vdd vdd pmos_lvt l=21n nfin=8  $ copy of an enabled code switch
* The diode's drain sits near 0.4 V against the sources' 0.3 V, so it is 5% wider than four units to bring
* a unit to 5 uA.
Rpdiode pdiode_e pdiode_s {1.43k*rscale}
Npdiode pbias pbias pdiode_s vdd pmos_slvt l=252n nfin=134  $ 4.2 units
Cpbias pbias vdd {0.2p*cscale}  $ holds the source gates against switching kicks

* CODE INVERTERS
Ncodeb0_p codeb0 code0 vdd vdd pmos_lvt l=21n nfin=1
Ncodeb0_n codeb0 code0 vss vss nmos_lvt l=21n nfin=1
Ncodeb1_p codeb1 code1 vdd vdd pmos_lvt l=21n nfin=1
Ncodeb1_n codeb1 code1 vss vss nmos_lvt l=21n nfin=1
Ncodeb2_p codeb2 code2 vdd vdd pmos_lvt l=21n nfin=1
Ncodeb2_n codeb2 code2 vss vss nmos_lvt l=21n nfin=1
Ncodeb3_p codeb3 code3 vdd vdd pmos_lvt l=21n nfin=1
Ncodeb3_n codeb3 code3 vss vss nmos_lvt l=21n nfin=1
Ncodeb4_p codeb4 code4 vdd vdd pmos_lvt l=21n nfin=1
Ncodeb4_n codeb4 code4 vss vss nmos_lvt l=21n nfin=1

* UP SOURCES
* A unit is 32 fins at 252 nm under 6 k, 5 uA with 60 mV across the resistor. The drop and the weak
* inversion of 0.3 uA a fin bring a code 10 array to about 1% sigma against 2.5% for 4 fins at 63 nm.
Nupen0 upen0 codeb0 vdd vdd pmos_lvt l=21n nfin=2
Rup0 upen0 upsrc0 {6k*rscale}
Nupsrc0 upnode0 pbias upsrc0 vdd pmos_slvt l=252n nfin=32  $ 16 fins a unit: matching at 0.3 uA a fin
Nupen1 upen1 codeb1 vdd vdd pmos_lvt l=21n nfin=4
Rup1 upen1 upsrc1 {3k*rscale}
Nupsrc1 upnode1 pbias upsrc1 vdd pmos_slvt l=252n nfin=64
Nupen2 upen2 codeb2 vdd vdd pmos_lvt l=21n nfin=8
Rup2 upen2 upsrc2 {1.5k*rscale}
Nupsrc2 upnode2 pbias upsrc2 vdd pmos_slvt l=252n nfin=128
Nupen3 upen3 codeb3 vdd vdd pmos_lvt l=21n nfin=16
Rup3 upen3 upsrc3 {0.75k*rscale}
Nupsrc3 upnode3 pbias upsrc3 vdd pmos_slvt l=252n nfin=256
Nupen4 upen4 codeb4 vdd vdd pmos_lvt l=21n nfin=32
Rup4 upen4 upsrc4 {0.375k*rscale}
Nupsrc4 upnode4 pbias upsrc4 vdd pmos_slvt l=252n nfin=512

* DOWN SINKS
* The amplifier sets their gate, so the down current follows the up current at the output voltage.
Ndnen0 dnen0 code0 vss vss nmos_lvt l=21n nfin=2
Rdn0 dnsrc0 dnen0 {6k*rscale}
Ndnsrc0 dnnode0 ngate dnsrc0 vss nmos_lvt l=252n nfin=32  $ as the up unit
Ndnen1 dnen1 code1 vss vss nmos_lvt l=21n nfin=4
Rdn1 dnsrc1 dnen1 {3k*rscale}
Ndnsrc1 dnnode1 ngate dnsrc1 vss nmos_lvt l=252n nfin=64
Ndnen2 dnen2 code2 vss vss nmos_lvt l=21n nfin=8
Rdn2 dnsrc2 dnen2 {1.5k*rscale}
Ndnsrc2 dnnode2 ngate dnsrc2 vss nmos_lvt l=252n nfin=128
Ndnen3 dnen3 code3 vss vss nmos_lvt l=21n nfin=16
Rdn3 dnsrc3 dnen3 {0.75k*rscale}
Ndnsrc3 dnnode3 ngate dnsrc3 vss nmos_lvt l=252n nfin=256
Ndnen4 dnen4 code4 vss vss nmos_lvt l=21n nfin=32
Rdn4 dnsrc4 dnen4 {0.375k*rscale}
Ndnsrc4 dnnode4 ngate dnsrc4 vss nmos_lvt l=252n nfin=512

* STEERING
* Each bit has its own switches at the replica's density. The idle current goes to a node that the follower
* holds at out, so a source's drain does not move when it is steered and vcm carries none of it.
Nupsw0 out upb upnode0 vdd pmos_lvt l=21n nfin=2
Nupdummy0 idle up upnode0 vdd pmos_lvt l=21n nfin=2
Ndnsw0 out dn dnnode0 vss nmos_lvt l=21n nfin=2
Ndndummy0 idle dnb dnnode0 vss nmos_lvt l=21n nfin=2
Nupsw1 out upb upnode1 vdd pmos_lvt l=21n nfin=4
Nupdummy1 idle up upnode1 vdd pmos_lvt l=21n nfin=4
Ndnsw1 out dn dnnode1 vss nmos_lvt l=21n nfin=4
Ndndummy1 idle dnb dnnode1 vss nmos_lvt l=21n nfin=4
Nupsw2 out upb upnode2 vdd pmos_lvt l=21n nfin=8
Nupdummy2 idle up upnode2 vdd pmos_lvt l=21n nfin=8
Ndnsw2 out dn dnnode2 vss nmos_lvt l=21n nfin=8
Ndndummy2 idle dnb dnnode2 vss nmos_lvt l=21n nfin=8
Nupsw3 out upb upnode3 vdd pmos_lvt l=21n nfin=16
Nupdummy3 idle up upnode3 vdd pmos_lvt l=21n nfin=16
Ndnsw3 out dn dnnode3 vss nmos_lvt l=21n nfin=16
Ndndummy3 idle dnb dnnode3 vss nmos_lvt l=21n nfin=16
Nupsw4 out upb upnode4 vdd pmos_lvt l=21n nfin=32
Nupdummy4 idle up upnode4 vdd pmos_lvt l=21n nfin=32
Ndnsw4 out dn dnnode4 vss nmos_lvt l=21n nfin=32
Ndndummy4 idle dnb dnnode4 vss nmos_lvt l=21n nfin=32

* GATE BALANCE
* The switches alone load up and upb with PMOS gates and dn and dnb with NMOS gates. The two kinds take their
* charge over different parts of the swing, which left up minus dn 3 to 6 ps short at ss. Each net gets the
* other kind's gate as well, its channel on idle, where the charges of a complementary pair cancel.
Nupload idle up idle vss nmos_lvt l=21n nfin=62  $ as the five dn switches together
Nupbload idle upb idle vss nmos_lvt l=21n nfin=62  $ as Nupload
Ndnload idle dn idle vdd pmos_lvt l=21n nfin=62  $ as the five up switches together
Ndnbload idle dnb idle vdd pmos_lvt l=21n nfin=62  $ as Ndnload

* REPLICA
* Sixteen units with every switch on, so that its own mismatch adds little
Nrepupen repupen vss vdd vdd pmos_lvt l=21n nfin=32
Rrepup repupen repupsrc {0.375k*rscale}
Nrepup repupnode pbias repupsrc vdd pmos_slvt l=252n nfin=512
Nrepupsw replica vss repupnode vdd pmos_lvt l=21n nfin=32
Nrepdnsw replica vdd repdnnode vss nmos_lvt l=21n nfin=32
Nrepdn repdnnode ngate repdnsrc vss nmos_lvt l=252n nfin=512
Rrepdn repdnsrc repdnen {0.375k*rscale}
Nrepdnen repdnen vdd vss vss nmos_lvt l=21n nfin=32

* AMPLIFIER
* A PMOS pair compares the replica with out, so it keeps its gain with out down at 0.11 V (vcm - 150 mV at ss),
* where an NMOS pair's tail runs out of voltage. A common-source stage and a PMOS mirror turn its output into a
* current that a diode at the sinks' density turns into their gate, so the sink gate sits wherever the sinks
* need. 20 k from the replica to out carries no current once the replica sits at out.
* With 0.5 pF alone and 10 uA in the sink diode, this loop crossed over past the pole of the sink gates with
* -13 degrees of margin at tt and -22 at ff, and rang between pulses with its replica current flowing into out.
* Four times the diode current lifts that pole, and 300 ohm under the 4 pF puts a zero just below crossover:
* 69 to 88 degrees over the corners with the DC gain kept for the mismatch.
Ramptail vdd amptail_s {6k*rscale}
Namptail ampsrc pbias amptail_s vdd pmos_slvt l=252n nfin=32  $ one unit: 5 uA
Nampin_replica ampdiode replica ampsrc vdd pmos_slvt l=21n nfin=128  $ 128 SLVT fins: 1.3 mV offset sigma, 0.1 V of VSG
Nampin_out ampstage out ampsrc vdd pmos_slvt l=21n nfin=128
Nampload_diode ampdiode ampdiode vss vss nmos_slvt l=21n nfin=64  $ 64 fins: 1.8 mV offset sigma, 0.1 V of VGS keeps the pair saturated
Nampload ampstage ampdiode vss vss nmos_slvt l=21n nfin=64
Camp ampstage campz {4p*cscale}  $ dominant pole
Rcamp campz vss {300*rscale}  $ zero near 130 MHz for phase margin
Nampcs ampmirror ampstage vss vss nmos_slvt l=21n nfin=256  $ four times the load: 10 uA at balance
Nampmirror_diode ampmirror ampmirror vdd vdd pmos_slvt l=63n nfin=8
Nampdrive ngate ampmirror vdd vdd pmos_slvt l=63n nfin=32  $ 40 uA into the sink diode, for its pole
Rsinkdiode sinkdiode_s vss {0.75k*rscale}
Nsinkdiode ngate ngate sinkdiode_s vss nmos_lvt l=252n nfin=256  $ eight units at the sinks' density
Cngate ngate vss {0.5p*cscale}  $ holds the sink gates against switching kicks
Rreplica replica out {20k*rscale}

* IDLE FOLLOWER
* A two-stage amplifier in unity gain holds idle at out. The class A output sinks 40 uA, and the capacitor
* carries the rest of a one-sided pulse until the amplifier catches up.
Nfol_tail fol_src ibias vss vss nmos_slvt l=252n nfin=16  $ 10 uA
Nfol_in fol_stage out fol_src vss nmos_lvt l=21n nfin=8  $ as the replica amplifier's pair
Nfol_fb fol_load idle fol_src vss nmos_lvt l=21n nfin=8
Nfol_load fol_load fol_load vdd vdd pmos_slvt l=63n nfin=4
Nfol_mirror fol_stage fol_load vdd vdd pmos_slvt l=63n nfin=4
Nfol_drive idle fol_stage vdd vdd pmos_slvt l=63n nfin=16  $ four times the load: 40 uA at balance
Nfol_sink idle ibias vss vss nmos_slvt l=252n nfin=64  $ 40 uA
Cfol_comp fol_stage fol_zero {0.3p*cscale}  $ Miller compensation
Rfol_zero fol_zero idle {10k*rscale}  $ zero near the crossover: 33 to 38 degrees of margin without it, 68 to 83 with it
Cidle idle vss {2p*cscale}  $ 155 uA for 0.3 ns would move it by 23 mV

* WIRE LOADS
Cw_pbias pbias vss {cwire}
Cw_pdiode_e pdiode_e vss {cwire}
Cw_pdiode_s pdiode_s vss {cwire}
Cw_codeb0 codeb0 vss {cwire}
Cw_codeb1 codeb1 vss {cwire}
Cw_codeb2 codeb2 vss {cwire}
Cw_codeb3 codeb3 vss {cwire}
Cw_codeb4 codeb4 vss {cwire}
Cw_upen0 upen0 vss {cwire}
Cw_upsrc0 upsrc0 vss {cwire}
Cw_dnen0 dnen0 vss {cwire}
Cw_dnsrc0 dnsrc0 vss {cwire}
Cw_upnode0 upnode0 vss {cwire}
Cw_dnnode0 dnnode0 vss {cwire}
Cw_upen1 upen1 vss {cwire}
Cw_upsrc1 upsrc1 vss {cwire}
Cw_dnen1 dnen1 vss {cwire}
Cw_dnsrc1 dnsrc1 vss {cwire}
Cw_upnode1 upnode1 vss {cwire}
Cw_dnnode1 dnnode1 vss {cwire}
Cw_upen2 upen2 vss {cwire}
Cw_upsrc2 upsrc2 vss {cwire}
Cw_dnen2 dnen2 vss {cwire}
Cw_dnsrc2 dnsrc2 vss {cwire}
Cw_upnode2 upnode2 vss {cwire}
Cw_dnnode2 dnnode2 vss {cwire}
Cw_upen3 upen3 vss {cwire}
Cw_upsrc3 upsrc3 vss {cwire}
Cw_dnen3 dnen3 vss {cwire}
Cw_dnsrc3 dnsrc3 vss {cwire}
Cw_upnode3 upnode3 vss {cwire}
Cw_dnnode3 dnnode3 vss {cwire}
Cw_upen4 upen4 vss {cwire}
Cw_upsrc4 upsrc4 vss {cwire}
Cw_dnen4 dnen4 vss {cwire}
Cw_dnsrc4 dnsrc4 vss {cwire}
Cw_upnode4 upnode4 vss {cwire}
Cw_dnnode4 dnnode4 vss {cwire}
Cw_repupen repupen vss {cwire}
Cw_repupsrc repupsrc vss {cwire}
Cw_repupnode repupnode vss {cwire}
Cw_replica replica vss {cwire}
Cw_repdnnode repdnnode vss {cwire}
Cw_repdnsrc repdnsrc vss {cwire}
Cw_repdnen repdnen vss {cwire}
Cw_amptail_s amptail_s vss {cwire}
Cw_ampsrc ampsrc vss {cwire}
Cw_ampdiode ampdiode vss {cwire}
Cw_ampstage ampstage vss {cwire}
Cw_campz campz vss {cwire}
Cw_ampmirror ampmirror vss {cwire}
Cw_sinkdiode_s sinkdiode_s vss {cwire}
Cw_ngate ngate vss {cwire}
Cw_fol_src fol_src vss {cwire}
Cw_fol_stage fol_stage vss {cwire}
Cw_fol_load fol_load vss {cwire}
Cw_fol_zero fol_zero vss {cwire}
Cw_idle idle vss {cwire}
.ends charge_pump
