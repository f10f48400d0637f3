.subckt pfd vdd vss ref fb up upb dn dnb
* SLVT throughout, since its gate delay moves least over the corners (ss/ff 1.68 in an inverter chain, 1.89 for RVT)

* UP FLIP-FLOP
* up_x and up_y are driven or held in every state, so no level leaks away while ref stays high after a reset
Nup_x1 up_m rst vdd vdd pmos_slvt l=21n nfin=6  $ precharge stack, 6 fins so it overrides the keeper at once
Nup_x2 up_x ref up_m vdd pmos_slvt l=21n nfin=6  $ as Nup_x1, in series
Nup_x3 up_x rst vss vss nmos_slvt l=21n nfin=6  $ clears up_x well inside the reset pulse, against the keeper
Nup_y1 up_y ref vdd vdd pmos_slvt l=21n nfin=2  $ idle pull-up while ref is low, not timed
Nup_y2 up_y up_x up_n vss nmos_slvt l=21n nfin=4  $ 4 fins: a steep fall of up_y keeps the reset NOR's delay alike for one edge or two
Nup_y3 up_n ref vss vss nmos_slvt l=21n nfin=4  $ as Nup_y2, in series
Nup_y4 up_y rstb vdd vdd pmos_slvt l=21n nfin=6  $ reset pull-up, after rst has cleared up_x; 6 fins end the pulse quickly
Nup_y5 up_y up_x vdd vdd pmos_slvt l=21n nfin=2  $ holds up_y high while ref stays high after a reset, as Nup_y1
Nup_s1 up_s up_x vdd vdd pmos_slvt l=21n nfin=1  $ keeper sense, 1 fin to load up_x lightly
Nup_s2 up_s up_x vss vss nmos_slvt l=21n nfin=1  $ as Nup_s1
Nup_k1 up_x up_s vdd vdd pmos_slvt l=42n nfin=1  $ weak keeper, loses to the 6-fin reset and precharge
Nup_k2 up_x up_s vss vss nmos_slvt l=42n nfin=1  $ as Nup_k1

* DN FLIP-FLOP
Ndn_x1 dn_m rst vdd vdd pmos_slvt l=21n nfin=6  $ as Nup_x1
Ndn_x2 dn_x fb dn_m vdd pmos_slvt l=21n nfin=6  $ as Nup_x2
Ndn_x3 dn_x rst vss vss nmos_slvt l=21n nfin=6  $ as Nup_x3
Ndn_y1 dn_y fb vdd vdd pmos_slvt l=21n nfin=2  $ as Nup_y1
Ndn_y2 dn_y dn_x dn_n vss nmos_slvt l=21n nfin=4  $ as Nup_y2
Ndn_y3 dn_n fb vss vss nmos_slvt l=21n nfin=4  $ as Nup_y3
Ndn_y4 dn_y rstb vdd vdd pmos_slvt l=21n nfin=6  $ as Nup_y4
Ndn_y5 dn_y dn_x vdd vdd pmos_slvt l=21n nfin=2  $ as Nup_y5
Ndn_s1 dn_s dn_x vdd vdd pmos_slvt l=21n nfin=1  $ as Nup_s1
Ndn_s2 dn_s dn_x vss vss nmos_slvt l=21n nfin=1  $ as Nup_s2
Ndn_k1 dn_x dn_s vdd vdd pmos_slvt l=42n nfin=1  $ as Nup_k1
Ndn_k2 dn_x dn_s vss vss nmos_slvt l=42n nfin=1  $ as Nup_k2

* RESET
* Three times the fins of a minimum gate against wire load; doubled wire load adds 6 ps of overlap at ss. The pmos
* pair is split in two stacks of opposite order, so that up and dn reach the reset alike whichever comes last.
Nnor_p1 nor_m up_y vdd vdd pmos_slvt l=21n nfin=3  $ half of a 6-fin series pair
Nnor_p2 both dn_y nor_m vdd pmos_slvt l=21n nfin=3  $ as Nnor_p1
Nnor_p3 nor_w dn_y vdd vdd pmos_slvt l=21n nfin=3  $ as Nnor_p1, order swapped
Nnor_p4 both up_y nor_w vdd pmos_slvt l=21n nfin=3  $ as Nnor_p1, order swapped
Nnor_n1 both up_y vss vss nmos_slvt l=21n nfin=3  $ 3 fins: its fall only ends the reset
Nnor_n2 both dn_y vss vss nmos_slvt l=21n nfin=3  $ as Nnor_n1
Ndly_p1 dly1 both vdd vdd pmos_slvt l=84n nfin=2  $ l=84n sets the overlap, 34 ps at ff to 53 ps at ss; 2 fins keep the NOR's load light
Ndly_n1 dly1 both vss vss nmos_slvt l=84n nfin=2  $ as Ndly_p1
Ndly_p2 rst dly1 vdd vdd pmos_slvt l=84n nfin=8  $ l=84n as Ndly_p1; 8 fins start the reset steeply, which narrows the corner spread
Ndly_n2 rst dly1 vss vss nmos_slvt l=84n nfin=6  $ l=84n as Ndly_p1, 6 fins end the reset
Nrstb_p rstb rst vdd vdd pmos_slvt l=21n nfin=6  $ drives the two 6-fin reset pull-ups
Nrstb_n rstb rst vss vss nmos_slvt l=21n nfin=6  $ as Nrstb_p

* UP OUTPUTS
* The pass gate stands in for one inverter so that up and upb switch together
Nup_tn up_t vdd up_y vss nmos_slvt l=21n nfin=2  $ matches the 2-fin inverter beside it
Nup_tp up_t vss up_y vdd pmos_slvt l=21n nfin=2  $ as Nup_tn
Nup_ip up_i up_y vdd vdd pmos_slvt l=21n nfin=2  $ 2 fins drive one 4-fin output stage
Nup_in up_i up_y vss vss nmos_slvt l=21n nfin=2  $ as Nup_ip
Nup_kp1 up_i up_t vdd vdd pmos_slvt l=21n nfin=1  $ weak cross-coupled pair aligns the crossings
Nup_kn1 up_i up_t vss vss nmos_slvt l=21n nfin=1  $ as Nup_kp1
Nup_kp2 up_t up_i vdd vdd pmos_slvt l=21n nfin=1  $ as Nup_kp1
Nup_kn2 up_t up_i vss vss nmos_slvt l=21n nfin=1  $ as Nup_kp1
Nup_op up up_t vdd vdd pmos_slvt l=21n nfin=4  $ 4 fins: drives the pump switch gates
Nup_on up up_t vss vss nmos_slvt l=21n nfin=4  $ as Nup_op
Nupb_op upb up_i vdd vdd pmos_slvt l=21n nfin=4  $ as Nup_op
Nupb_on upb up_i vss vss nmos_slvt l=21n nfin=4  $ as Nup_op

* DN OUTPUTS
Ndn_tn dn_t vdd dn_y vss nmos_slvt l=21n nfin=2  $ as Nup_tn
Ndn_tp dn_t vss dn_y vdd pmos_slvt l=21n nfin=2  $ as Nup_tp
Ndn_ip dn_i dn_y vdd vdd pmos_slvt l=21n nfin=2  $ as Nup_ip
Ndn_in dn_i dn_y vss vss nmos_slvt l=21n nfin=2  $ as Nup_in
Ndn_kp1 dn_i dn_t vdd vdd pmos_slvt l=21n nfin=1  $ as Nup_kp1
Ndn_kn1 dn_i dn_t vss vss nmos_slvt l=21n nfin=1  $ as Nup_kn1
Ndn_kp2 dn_t dn_i vdd vdd pmos_slvt l=21n nfin=1  $ as Nup_kp2
Ndn_kn2 dn_t dn_i vss vss nmos_slvt l=21n nfin=1  $ as Nup_kn2
Ndn_op dn dn_t vdd vdd pmos_slvt l=21n nfin=4  $ as Nup_op
Ndn_on dn dn_t vss vss nmos_slvt l=21n nfin=4  $ as Nup_on
Ndnb_op dnb dn_i vdd vdd pmos_slvt l=21n nfin=4  $ as Nupb_op
Ndnb_on dnb dn_i vss vss nmos_slvt l=21n nfin=4  $ as Nupb_on

* WIRE LOADS
Cw_up_m up_m vss {cwire}
Cw_up_x up_x vss {cwire}
Cw_up_y up_y vss {cwire}
Cw_up_n up_n vss {cwire}
Cw_up_s up_s vss {cwire}
Cw_dn_m dn_m vss {cwire}
Cw_dn_x dn_x vss {cwire}
Cw_dn_y dn_y vss {cwire}
Cw_dn_n dn_n vss {cwire}
Cw_dn_s dn_s vss {cwire}
Cw_nor_m nor_m vss {cwire}
Cw_nor_w nor_w vss {cwire}
Cw_both both vss {cwire}
Cw_dly1 dly1 vss {cwire}
Cw_rst rst vss {cwire}
Cw_rstb rstb vss {cwire}
Cw_up_t up_t vss {cwire}
Cw_up_i up_i vss {cwire}
Cw_dn_t dn_t vss {cwire}
Cw_dn_i dn_i vss {cwire}
.ends pfd
