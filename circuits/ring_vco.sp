.subckt ring_vco vreg vss vprop band4 band3 band2 band1 band0 out_p out_n

* RING
* Two three-inverter rings, out_p -> p1 -> p2 -> out_p and out_n -> n1 -> n2 -> out_n. SLVT devices keep
* the stage delay moving little with corner at the 0.45 to 0.6 V supply.
Npp0 p1 out_p vreg vreg pmos_slvt l=21n nfin=8  $ 8 fins: PMOS about 20% weaker a fin than NMOS
Nnp0 p1 out_p vss vss nmos_slvt l=21n nfin=6  $ 6 fins: 0.23 mA ring current at 4.5 GHz, 12 fF a node
Npp1 p2 p1 vreg vreg pmos_slvt l=21n nfin=8
Nnp1 p2 p1 vss vss nmos_slvt l=21n nfin=6
Npp2 out_p p2 vreg vreg pmos_slvt l=21n nfin=8
Nnp2 out_p p2 vss vss nmos_slvt l=21n nfin=6
Npn0 n1 out_n vreg vreg pmos_slvt l=21n nfin=8
Nnn0 n1 out_n vss vss nmos_slvt l=21n nfin=6
Npn1 n2 n1 vreg vreg pmos_slvt l=21n nfin=8
Nnn1 n2 n1 vss vss nmos_slvt l=21n nfin=6
Npn2 out_n n2 vreg vreg pmos_slvt l=21n nfin=8
Nnn2 out_n n2 vss vss nmos_slvt l=21n nfin=6

* CROSS COUPLING
* A third of the main inverter, enough to hold the two rings in antiphase.
Npx_out_n out_n out_p vreg vreg pmos_slvt l=21n nfin=3
Nnx_out_n out_n out_p vss vss nmos_slvt l=21n nfin=2
Npx_out_p out_p out_n vreg vreg pmos_slvt l=21n nfin=3
Nnx_out_p out_p out_n vss vss nmos_slvt l=21n nfin=2
Npx_n1 n1 p1 vreg vreg pmos_slvt l=21n nfin=3
Nnx_n1 n1 p1 vss vss nmos_slvt l=21n nfin=2
Npx_p1 p1 n1 vreg vreg pmos_slvt l=21n nfin=3
Nnx_p1 p1 n1 vss vss nmos_slvt l=21n nfin=2
Npx_n2 n2 p2 vreg vreg pmos_slvt l=21n nfin=3
Nnx_n2 n2 p2 vss vss nmos_slvt l=21n nfin=2
Npx_p2 p2 n2 vreg vreg pmos_slvt l=21n nfin=3
Nnx_p2 p2 n2 vss vss nmos_slvt l=21n nfin=2

* PROPORTIONAL PORT
* vprop sets the strength of an extra pull-down in each stage. Raising it speeds the falling edges and raises
* the frequency. The gate-driven port has no pole of its own below the ring's frequency. A tt sweep with top and
* bottom at 6 and 3 fins gave 2.8 GHz/V at 4.45 GHz (3.0 GHz/V from 0.2 to 0.33 V, 1.6 from 0.37 to 0.5 V),
* where 3 and 3 fins gave 1.8 GHz/V.
Nbp0 p1 out_p boost_p0 vss nmos_slvt l=21n nfin=6
Nvp0 boost_p0 vprop vss vss nmos_slvt l=21n nfin=3  $ 3 fins: bottom device sets the gain
Nbp1 p2 p1 boost_p1 vss nmos_slvt l=21n nfin=6
Nvp1 boost_p1 vprop vss vss nmos_slvt l=21n nfin=3  $ 3 fins: bottom device sets the gain
Nbp2 out_p p2 boost_p2 vss nmos_slvt l=21n nfin=6
Nvp2 boost_p2 vprop vss vss nmos_slvt l=21n nfin=3  $ 3 fins: bottom device sets the gain
Nbn0 n1 out_n boost_n0 vss nmos_slvt l=21n nfin=6
Nvn0 boost_n0 vprop vss vss nmos_slvt l=21n nfin=3  $ 3 fins: bottom device sets the gain
Nbn1 n2 n1 boost_n1 vss nmos_slvt l=21n nfin=6
Nvn1 boost_n1 vprop vss vss nmos_slvt l=21n nfin=3  $ 3 fins: bottom device sets the gain
Nbn2 out_n n2 boost_n2 vss nmos_slvt l=21n nfin=6
Nvn2 boost_n2 vprop vss vss nmos_slvt l=21n nfin=3  $ 3 fins: bottom device sets the gain

* BAND BANK
* A 1 bit switches its capacitor in. Each capacitor is sized so that its on minus off value, with the switch
* node's wire load and drain in series when off, is binary: 0.4 fF a unit. With the fixed 6.5 fF the loaded
* chain spans 6.61 to 7.42 GHz in band 0 and 2.81 to 3.18 GHz in band 31 over the DAC at tt, with steps of
* 2 to 4%. Switches take one fin a unit.
Cfix_out_p out_p vss {6.5f*cscale}
Cband0_out_p out_p bank0_out_p {0.54f*cscale}
Nband0_out_p bank0_out_p band0 vss vss nmos_slvt l=21n nfin=1
Cband1_out_p out_p bank1_out_p {0.99f*cscale}
Nband1_out_p bank1_out_p band1 vss vss nmos_slvt l=21n nfin=2
Cband2_out_p out_p bank2_out_p {1.87f*cscale}
Nband2_out_p bank2_out_p band2 vss vss nmos_slvt l=21n nfin=4
Cband3_out_p out_p bank3_out_p {3.62f*cscale}
Nband3_out_p bank3_out_p band3 vss vss nmos_slvt l=21n nfin=8
Cband4_out_p out_p bank4_out_p {7.11f*cscale}
Nband4_out_p bank4_out_p band4 vss vss nmos_slvt l=21n nfin=16
Cfix_p1 p1 vss {6.5f*cscale}
Cband0_p1 p1 bank0_p1 {0.54f*cscale}
Nband0_p1 bank0_p1 band0 vss vss nmos_slvt l=21n nfin=1
Cband1_p1 p1 bank1_p1 {0.99f*cscale}
Nband1_p1 bank1_p1 band1 vss vss nmos_slvt l=21n nfin=2
Cband2_p1 p1 bank2_p1 {1.87f*cscale}
Nband2_p1 bank2_p1 band2 vss vss nmos_slvt l=21n nfin=4
Cband3_p1 p1 bank3_p1 {3.62f*cscale}
Nband3_p1 bank3_p1 band3 vss vss nmos_slvt l=21n nfin=8
Cband4_p1 p1 bank4_p1 {7.11f*cscale}
Nband4_p1 bank4_p1 band4 vss vss nmos_slvt l=21n nfin=16
Cfix_p2 p2 vss {6.5f*cscale}
Cband0_p2 p2 bank0_p2 {0.54f*cscale}
Nband0_p2 bank0_p2 band0 vss vss nmos_slvt l=21n nfin=1
Cband1_p2 p2 bank1_p2 {0.99f*cscale}
Nband1_p2 bank1_p2 band1 vss vss nmos_slvt l=21n nfin=2
Cband2_p2 p2 bank2_p2 {1.87f*cscale}
Nband2_p2 bank2_p2 band2 vss vss nmos_slvt l=21n nfin=4
Cband3_p2 p2 bank3_p2 {3.62f*cscale}
Nband3_p2 bank3_p2 band3 vss vss nmos_slvt l=21n nfin=8
Cband4_p2 p2 bank4_p2 {7.11f*cscale}
Nband4_p2 bank4_p2 band4 vss vss nmos_slvt l=21n nfin=16
Cfix_out_n out_n vss {6.5f*cscale}
Cband0_out_n out_n bank0_out_n {0.54f*cscale}
Nband0_out_n bank0_out_n band0 vss vss nmos_slvt l=21n nfin=1
Cband1_out_n out_n bank1_out_n {0.99f*cscale}
Nband1_out_n bank1_out_n band1 vss vss nmos_slvt l=21n nfin=2
Cband2_out_n out_n bank2_out_n {1.87f*cscale}
Nband2_out_n bank2_out_n band2 vss vss nmos_slvt l=21n nfin=4
Cband3_out_n out_n bank3_out_n {3.62f*cscale}
Nband3_out_n bank3_out_n band3 vss vss nmos_slvt l=21n nfin=8
Cband4_out_n out_n bank4_out_n {7.11f*cscale}
Nband4_out_n bank4_out_n band4 vss vss nmos_slvt l=21n nfin=16
Cfix_n1 n1 vss {6.5f*cscale}
Cband0_n1 n1 bank0_n1 {0.54f*cscale}
Nband0_n1 bank0_n1 band0 vss vss nmos_slvt l=21n nfin=1
Cband1_n1 n1 bank1_n1 {0.99f*cscale}
Nband1_n1 bank1_n1 band1 vss vss nmos_slvt l=21n nfin=2
Cband2_n1 n1 bank2_n1 {1.87f*cscale}
Nband2_n1 bank2_n1 band2 vss vss nmos_slvt l=21n nfin=4
Cband3_n1 n1 bank3_n1 {3.62f*cscale}
Nband3_n1 bank3_n1 band3 vss vss nmos_slvt l=21n nfin=8
Cband4_n1 n1 bank4_n1 {7.11f*cscale}
Nband4_n1 bank4_n1 band4 vss vss nmos_slvt l=21n nfin=16
Cfix_n2 n2 vss {6.5f*cscale}
Cband0_n2 n2 bank0_n2 {0.54f*cscale}
Nband0_n2 bank0_n2 band0 vss vss nmos_slvt l=21n nfin=1
Cband1_n2 n2 bank1_n2 {0.99f*cscale}
Nband1_n2 bank1_n2 band1 vss vss nmos_slvt l=21n nfin=2
Cband2_n2 n2 bank2_n2 {1.87f*cscale}
Nband2_n2 bank2_n2 band2 vss vss nmos_slvt l=21n nfin=4
Cband3_n2 n2 bank3_n2 {3.62f*cscale}
Nband3_n2 bank3_n2 band3 vss vss nmos_slvt l=21n nfin=8
Cband4_n2 n2 bank4_n2 {7.11f*cscale}
Nband4_n2 bank4_n2 band4 vss vss nmos_slvt l=21n nfin=16

* WIRE LOAD
Cw_p1 p1 vss {cwire}
Cw_p2 p2 vss {cwire}
Cw_n1 n1 vss {cwire}
Cw_n2 n2 vss {cwire}
Cw_boost_p0 boost_p0 vss {cwire}
Cw_boost_p1 boost_p1 vss {cwire}
Cw_boost_p2 boost_p2 vss {cwire}
Cw_boost_n0 boost_n0 vss {cwire}
Cw_boost_n1 boost_n1 vss {cwire}
Cw_boost_n2 boost_n2 vss {cwire}
Cw_bank0_out_p bank0_out_p vss {cwire}
Cw_bank1_out_p bank1_out_p vss {cwire}
Cw_bank2_out_p bank2_out_p vss {cwire}
Cw_bank3_out_p bank3_out_p vss {cwire}
Cw_bank4_out_p bank4_out_p vss {cwire}
Cw_bank0_p1 bank0_p1 vss {cwire}
Cw_bank1_p1 bank1_p1 vss {cwire}
Cw_bank2_p1 bank2_p1 vss {cwire}
Cw_bank3_p1 bank3_p1 vss {cwire}
Cw_bank4_p1 bank4_p1 vss {cwire}
Cw_bank0_p2 bank0_p2 vss {cwire}
Cw_bank1_p2 bank1_p2 vss {cwire}
Cw_bank2_p2 bank2_p2 vss {cwire}
Cw_bank3_p2 bank3_p2 vss {cwire}
Cw_bank4_p2 bank4_p2 vss {cwire}
Cw_bank0_out_n bank0_out_n vss {cwire}
Cw_bank1_out_n bank1_out_n vss {cwire}
Cw_bank2_out_n bank2_out_n vss {cwire}
Cw_bank3_out_n bank3_out_n vss {cwire}
Cw_bank4_out_n bank4_out_n vss {cwire}
Cw_bank0_n1 bank0_n1 vss {cwire}
Cw_bank1_n1 bank1_n1 vss {cwire}
Cw_bank2_n1 bank2_n1 vss {cwire}
Cw_bank3_n1 bank3_n1 vss {cwire}
Cw_bank4_n1 bank4_n1 vss {cwire}
Cw_bank0_n2 bank0_n2 vss {cwire}
Cw_bank1_n2 bank1_n2 vss {cwire}
Cw_bank2_n2 bank2_n2 vss {cwire}
Cw_bank3_n2 bank3_n2 vss {cwire}
Cw_bank4_n2 bank4_n2 vss {cwire}
.ends ring_vco
