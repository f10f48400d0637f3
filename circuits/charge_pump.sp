.subckt charge_pump vdd vss up upb dn dnb code4 code3 code2 code1 code0 ibias vcm out

* BIAS
Nref ibias ibias vss vss nmos_lvt l=252n nfin=8  $ 10 uA; l=252n and 8 fins keep the reference to 4.6% sigma
Npfeed pbias ibias vss vss nmos_lvt l=252n nfin=16  $ 20 uA, twice the reference
Npdiode_on pdiode_s vss vdd vdd pmos_lvt l=21n nfin=8  $ copy of an enabled code switch
Npdiode pbias pbias pdiode_s vdd pmos_slvt l=63n nfin=16  $ four units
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
* Four fins a unit of 5 uA at l=63n, code switch above each source. Two fins at l=126n were in triode at ss
* and gave 76 uA at code 18.
Nupen0 upsrc0 codeb0 vdd vdd pmos_lvt l=21n nfin=2
Nupsrc0 upnode0 pbias upsrc0 vdd pmos_slvt l=63n nfin=4
Nupen1 upsrc1 codeb1 vdd vdd pmos_lvt l=21n nfin=4
Nupsrc1 upnode1 pbias upsrc1 vdd pmos_slvt l=63n nfin=8
Nupen2 upsrc2 codeb2 vdd vdd pmos_lvt l=21n nfin=8
Nupsrc2 upnode2 pbias upsrc2 vdd pmos_slvt l=63n nfin=16
Nupen3 upsrc3 codeb3 vdd vdd pmos_lvt l=21n nfin=16
Nupsrc3 upnode3 pbias upsrc3 vdd pmos_slvt l=63n nfin=32
Nupen4 upsrc4 codeb4 vdd vdd pmos_lvt l=21n nfin=32
Nupsrc4 upnode4 pbias upsrc4 vdd pmos_slvt l=63n nfin=64

* DOWN SINKS
* The amplifier sets their gate, so the down current follows the up current at the output voltage.
* l=252n brings gm/ID down to 9 and the current mismatch of a unit to 6.6% at tt.
Ndnen0 dnsrc0 code0 vss vss nmos_lvt l=21n nfin=2
Ndnsrc0 dnnode0 ngate dnsrc0 vss nmos_lvt l=252n nfin=2
Ndnen1 dnsrc1 code1 vss vss nmos_lvt l=21n nfin=4
Ndnsrc1 dnnode1 ngate dnsrc1 vss nmos_lvt l=252n nfin=4
Ndnen2 dnsrc2 code2 vss vss nmos_lvt l=21n nfin=8
Ndnsrc2 dnnode2 ngate dnsrc2 vss nmos_lvt l=252n nfin=8
Ndnen3 dnsrc3 code3 vss vss nmos_lvt l=21n nfin=16
Ndnsrc3 dnnode3 ngate dnsrc3 vss nmos_lvt l=252n nfin=16
Ndnen4 dnsrc4 code4 vss vss nmos_lvt l=21n nfin=32
Ndnsrc4 dnnode4 ngate dnsrc4 vss nmos_lvt l=252n nfin=32

* STEERING
* Each bit has its own switches at the replica's density. The idle current goes to vcm, so the sources stay on.
Nupsw0 out upb upnode0 vdd pmos_lvt l=21n nfin=2
Nupdummy0 vcm up upnode0 vdd pmos_lvt l=21n nfin=2
Ndnsw0 out dn dnnode0 vss nmos_lvt l=21n nfin=2
Ndndummy0 vcm dnb dnnode0 vss nmos_lvt l=21n nfin=2
Nupsw1 out upb upnode1 vdd pmos_lvt l=21n nfin=4
Nupdummy1 vcm up upnode1 vdd pmos_lvt l=21n nfin=4
Ndnsw1 out dn dnnode1 vss nmos_lvt l=21n nfin=4
Ndndummy1 vcm dnb dnnode1 vss nmos_lvt l=21n nfin=4
Nupsw2 out upb upnode2 vdd pmos_lvt l=21n nfin=8
Nupdummy2 vcm up upnode2 vdd pmos_lvt l=21n nfin=8
Ndnsw2 out dn dnnode2 vss nmos_lvt l=21n nfin=8
Ndndummy2 vcm dnb dnnode2 vss nmos_lvt l=21n nfin=8
Nupsw3 out upb upnode3 vdd pmos_lvt l=21n nfin=16
Nupdummy3 vcm up upnode3 vdd pmos_lvt l=21n nfin=16
Ndnsw3 out dn dnnode3 vss nmos_lvt l=21n nfin=16
Ndndummy3 vcm dnb dnnode3 vss nmos_lvt l=21n nfin=16
Nupsw4 out upb upnode4 vdd pmos_lvt l=21n nfin=32
Nupdummy4 vcm up upnode4 vdd pmos_lvt l=21n nfin=32
Ndnsw4 out dn dnnode4 vss nmos_lvt l=21n nfin=32
Ndndummy4 vcm dnb dnnode4 vss nmos_lvt l=21n nfin=32

* REPLICA
* Sixteen units with every switch on, so that its own mismatch adds little (eight gave 7.2% worst of 8 seeds)
Nrepupen repupsrc vss vdd vdd pmos_lvt l=21n nfin=32
Nrepup repupnode pbias repupsrc vdd pmos_slvt l=63n nfin=64
Nrepupsw replica vss repupnode vdd pmos_lvt l=21n nfin=32
Nrepdnsw replica vdd repdnnode vss nmos_lvt l=21n nfin=32
Nrepdn repdnnode ngate repdnsrc vss nmos_lvt l=252n nfin=32
Nrepdnen repdnsrc vdd vss vss nmos_lvt l=21n nfin=32

* AMPLIFIER
* LVT input pair, since an SLVT pair went into triode with out at 0.5 V (5.2% mismatch at ss)
Namptail ampsrc ibias vss vss nmos_lvt l=252n nfin=4  $ 5 uA
Nampin_replica ampdiode replica ampsrc vss nmos_lvt l=21n nfin=8
Nampin_out ngate out ampsrc vss nmos_lvt l=21n nfin=8
Nampload_diode ampdiode ampdiode vdd vdd pmos_slvt l=63n nfin=4  $ SLVT balances the amplifier near the sink gate voltage, no systematic offset
Nampload ngate ampdiode vdd vdd pmos_slvt l=63n nfin=4
Ccomp ngate vss {1p*cscale}  $ dominant pole, the loop settles about 1 ns after a pulse

* WIRE LOADS
Cw_pbias pbias vss {cwire}
Cw_pdiode_s pdiode_s vss {cwire}
Cw_codeb0 codeb0 vss {cwire}
Cw_codeb1 codeb1 vss {cwire}
Cw_codeb2 codeb2 vss {cwire}
Cw_codeb3 codeb3 vss {cwire}
Cw_codeb4 codeb4 vss {cwire}
Cw_upsrc0 upsrc0 vss {cwire}
Cw_upsrc1 upsrc1 vss {cwire}
Cw_upsrc2 upsrc2 vss {cwire}
Cw_upsrc3 upsrc3 vss {cwire}
Cw_upsrc4 upsrc4 vss {cwire}
Cw_dnsrc0 dnsrc0 vss {cwire}
Cw_dnsrc1 dnsrc1 vss {cwire}
Cw_dnsrc2 dnsrc2 vss {cwire}
Cw_dnsrc3 dnsrc3 vss {cwire}
Cw_dnsrc4 dnsrc4 vss {cwire}
Cw_upnode0 upnode0 vss {cwire}
Cw_dnnode0 dnnode0 vss {cwire}
Cw_upnode1 upnode1 vss {cwire}
Cw_dnnode1 dnnode1 vss {cwire}
Cw_upnode2 upnode2 vss {cwire}
Cw_dnnode2 dnnode2 vss {cwire}
Cw_upnode3 upnode3 vss {cwire}
Cw_dnnode3 dnnode3 vss {cwire}
Cw_upnode4 upnode4 vss {cwire}
Cw_dnnode4 dnnode4 vss {cwire}
Cw_repupsrc repupsrc vss {cwire}
Cw_repupnode repupnode vss {cwire}
Cw_replica replica vss {cwire}
Cw_repdnnode repdnnode vss {cwire}
Cw_repdnsrc repdnsrc vss {cwire}
Cw_ampsrc ampsrc vss {cwire}
Cw_ampdiode ampdiode vss {cwire}
Cw_ngate ngate vss {cwire}
.ends charge_pump
