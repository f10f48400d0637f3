.subckt pfd vdd vss ref fb up upb dn dnb
* SLVT throughout, since its gate delay moves least over the corners (ss/ff 1.68 in an inverter chain, 1.89 for RVT)

* UP FLIP-FLOP
Nup_x1 up_m rst vdd vdd pmos_slvt l=21n nfin=6
Nup_x2 up_x ref up_m vdd pmos_slvt l=21n nfin=6
Nup_x3 up_x rst vss vss nmos_slvt l=21n nfin=6
Nup_y1 up_y ref vdd vdd pmos_slvt l=21n nfin=2
Nup_y2 up_y up_x up_n vss nmos_slvt l=21n nfin=2
Nup_y3 up_n ref vss vss nmos_slvt l=21n nfin=2
Nup_y4 up_y rstb vdd vdd pmos_slvt l=21n nfin=6  $ reset pull-up, after rst has cleared up_x

* DN FLIP-FLOP
Ndn_x1 dn_m rst vdd vdd pmos_slvt l=21n nfin=6
Ndn_x2 dn_x fb dn_m vdd pmos_slvt l=21n nfin=6
Ndn_x3 dn_x rst vss vss nmos_slvt l=21n nfin=6
Ndn_y1 dn_y fb vdd vdd pmos_slvt l=21n nfin=2
Ndn_y2 dn_y dn_x dn_n vss nmos_slvt l=21n nfin=2
Ndn_y3 dn_n fb vss vss nmos_slvt l=21n nfin=2
Ndn_y4 dn_y rstb vdd vdd pmos_slvt l=21n nfin=6

* RESET
* Three times the fins of a minimum gate, so that doubled wire load moves the overlap by 5 ps, not 13
Nnor_p1 nor_m up_y vdd vdd pmos_slvt l=21n nfin=6
Nnor_p2 both dn_y nor_m vdd pmos_slvt l=21n nfin=6
Nnor_n1 both up_y vss vss nmos_slvt l=21n nfin=3
Nnor_n2 both dn_y vss vss nmos_slvt l=21n nfin=3
Ndly_p1 dly1 both vdd vdd pmos_slvt l=84n nfin=6  $ l=84n sets the overlap, 32 ps at ff to 52 ps at ss
Ndly_n1 dly1 both vss vss nmos_slvt l=84n nfin=6
Ndly_p2 rst dly1 vdd vdd pmos_slvt l=84n nfin=6
Ndly_n2 rst dly1 vss vss nmos_slvt l=84n nfin=6
Nrstb_p rstb rst vdd vdd pmos_slvt l=21n nfin=6
Nrstb_n rstb rst vss vss nmos_slvt l=21n nfin=6

* UP OUTPUTS
* The pass gate stands in for one inverter so that up and upb switch together
Nup_tn up_t vdd up_y vss nmos_slvt l=21n nfin=2
Nup_tp up_t vss up_y vdd pmos_slvt l=21n nfin=2
Nup_ip up_i up_y vdd vdd pmos_slvt l=21n nfin=2
Nup_in up_i up_y vss vss nmos_slvt l=21n nfin=2
Nup_kp1 up_i up_t vdd vdd pmos_slvt l=21n nfin=1  $ weak cross-coupled pair aligns the crossings
Nup_kn1 up_i up_t vss vss nmos_slvt l=21n nfin=1
Nup_kp2 up_t up_i vdd vdd pmos_slvt l=21n nfin=1
Nup_kn2 up_t up_i vss vss nmos_slvt l=21n nfin=1
Nup_op up up_t vdd vdd pmos_slvt l=21n nfin=4  $ 4 fins: drives the pump switch gates
Nup_on up up_t vss vss nmos_slvt l=21n nfin=4
Nupb_op upb up_i vdd vdd pmos_slvt l=21n nfin=4
Nupb_on upb up_i vss vss nmos_slvt l=21n nfin=4

* DN OUTPUTS
Ndn_tn dn_t vdd dn_y vss nmos_slvt l=21n nfin=2
Ndn_tp dn_t vss dn_y vdd pmos_slvt l=21n nfin=2
Ndn_ip dn_i dn_y vdd vdd pmos_slvt l=21n nfin=2
Ndn_in dn_i dn_y vss vss nmos_slvt l=21n nfin=2
Ndn_kp1 dn_i dn_t vdd vdd pmos_slvt l=21n nfin=1
Ndn_kn1 dn_i dn_t vss vss nmos_slvt l=21n nfin=1
Ndn_kp2 dn_t dn_i vdd vdd pmos_slvt l=21n nfin=1
Ndn_kn2 dn_t dn_i vss vss nmos_slvt l=21n nfin=1
Ndn_op dn dn_t vdd vdd pmos_slvt l=21n nfin=4
Ndn_on dn dn_t vss vss nmos_slvt l=21n nfin=4
Ndnb_op dnb dn_i vdd vdd pmos_slvt l=21n nfin=4
Ndnb_on dnb dn_i vss vss nmos_slvt l=21n nfin=4

* WIRE LOADS
Cw_up_m up_m vss {cwire}
Cw_up_x up_x vss {cwire}
Cw_up_y up_y vss {cwire}
Cw_up_n up_n vss {cwire}
Cw_dn_m dn_m vss {cwire}
Cw_dn_x dn_x vss {cwire}
Cw_dn_y dn_y vss {cwire}
Cw_dn_n dn_n vss {cwire}
Cw_nor_m nor_m vss {cwire}
Cw_both both vss {cwire}
Cw_dly1 dly1 vss {cwire}
Cw_rst rst vss {cwire}
Cw_rstb rstb vss {cwire}
Cw_up_t up_t vss {cwire}
Cw_up_i up_i vss {cwire}
Cw_dn_t dn_t vss {cwire}
Cw_dn_i dn_i vss {cwire}
.ends pfd
