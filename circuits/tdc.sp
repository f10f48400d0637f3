.subckt tdc vdd vss en fb state8 state7 state6 state5 state4 state3 state2 state1 state0 count_a4 count_a3 count_a2 count_a1 count_a0 count_b4 count_b3 count_b2 count_b1 count_b0

* RING
Nen_p enb en vdd vdd pmos_rvt l=21n nfin=2
Nen_n enb en vss vss nmos_rvt l=21n nfin=2
* Stage 0 is a NOR so that en low holds node 0 low and the ring rests with every state bit 0.
Nr0_pa r0m enb vdd vdd pmos_slvt l=50n nfin=2
Nr0_pb n0 n8 r0m vdd pmos_slvt l=50n nfin=2
Nr0_na n0 enb vss vss nmos_slvt l=50n nfin=1
Nr0_nb n0 n8 vss vss nmos_slvt l=50n nfin=1
* SLVT at l=50n, the flavour whose delay spreads least over the corners. The loaded ring spreads 1.76
* from ff to ss against the 1.875 that 8 to 15 ps allows, so l sets ff near 8.2 ps and ss near 14.4 ps.
Nr1_p n1 n0 vdd vdd pmos_slvt l=50n nfin=1
Nr1_n n1 n0 vss vss nmos_slvt l=50n nfin=1
Nr2_p n2 n1 vdd vdd pmos_slvt l=50n nfin=1
Nr2_n n2 n1 vss vss nmos_slvt l=50n nfin=1
Nr3_p n3 n2 vdd vdd pmos_slvt l=50n nfin=1
Nr3_n n3 n2 vss vss nmos_slvt l=50n nfin=1
Nr4_p n4 n3 vdd vdd pmos_slvt l=50n nfin=1
Nr4_n n4 n3 vss vss nmos_slvt l=50n nfin=1
Nr5_p n5 n4 vdd vdd pmos_slvt l=50n nfin=1
Nr5_n n5 n4 vss vss nmos_slvt l=50n nfin=1
Nr6_p n6 n5 vdd vdd pmos_slvt l=50n nfin=1
Nr6_n n6 n5 vss vss nmos_slvt l=50n nfin=1
Nr7_p n7 n6 vdd vdd pmos_slvt l=50n nfin=1
Nr7_n n7 n6 vss vss nmos_slvt l=50n nfin=1
Nr8_p n8 n7 vdd vdd pmos_slvt l=50n nfin=1
Nr8_n n8 n7 vss vss nmos_slvt l=50n nfin=1

* CAPTURE CLOCK
* fb is gated by en so that nothing toggles while the TDC is off. cap_b comes from one large NAND and cap from a
* small NAND and an inverter, so that the two edges that close the masters arrive within 2.5 ps at every corner.
* From one chain they were 7 ps apart, and a node rising was still taken after one falling had been cut off.
Ncb_pa cap_b fb vdd vdd pmos_rvt l=21n nfin=2  $ 2 fins: its edge meets that of cap behind the 6-fin inverter
Ncb_pb cap_b en vdd vdd pmos_rvt l=21n nfin=2
Ncb_na cap_b fb cbm vss nmos_rvt l=21n nfin=2
Ncb_nb cbm en vss vss nmos_rvt l=21n nfin=2
Ncg_pa cap_g fb vdd vdd pmos_rvt l=21n nfin=2
Ncg_pb cap_g en vdd vdd pmos_rvt l=21n nfin=2
Ncg_na cap_g fb cgm vss nmos_rvt l=21n nfin=2
Ncg_nb cgm en vss vss nmos_rvt l=21n nfin=2
Ncp_p cap cap_g vdd vdd pmos_rvt l=21n nfin=6  $ 6 fins: 38 clock gate fins
Ncp_n cap cap_g vss vss nmos_rvt l=21n nfin=6

* INTERPOLATOR
* The flip-flops sit on the ring nodes with no buffer. Odd nodes are stored inverted so that the state is a
* thermometer.
Xstate0 vdd vss n0 cap cap_b state0 tdc_flop
Xstate1 vdd vss n1 cap cap_b state1 tdc_flop_inverting
Xstate2 vdd vss n2 cap cap_b state2 tdc_flop
Xstate3 vdd vss n3 cap cap_b state3 tdc_flop_inverting
Xstate4 vdd vss n4 cap cap_b state4 tdc_flop
Xstate5 vdd vss n5 cap cap_b state5 tdc_flop_inverting
Xstate6 vdd vss n6 cap cap_b state6 tdc_flop
Xstate7 vdd vss n7 cap cap_b state7 tdc_flop_inverting
Xstate8 vdd vss n8 cap cap_b state8 tdc_flop

* COUNTER CLOCKS
* Node 3 clocks both counters so that each ripple of five sits between the fine states where its counter is
* read. k_a falls as node 3 rises and k_b as it falls. At ss counter B switches from fine state 6.2 to 11.0 and
* counter A from 15.0 to 1.7, within the 4 to 13 and 13 to 4 where each is not read.
Nka_p k_a n3 vdd vdd pmos_slvt l=21n nfin=1  $ 1 fin: the load on node 3 stays one inverter
Nka_n k_a n3 vss vss nmos_slvt l=21n nfin=1
Nkb_p k_b k_a vdd vdd pmos_slvt l=21n nfin=1
Nkb_n k_b k_a vss vss nmos_slvt l=21n nfin=1

* COARSE COUNTERS
* Ripple counters of falling-edge flip-flops. en low resets them, through q for the clock that rests high and
* through y for the clocks that rest low. RVT, the least leakage, as they only hold a static state.
Xb0 vdd vss k_b b0 yb0 tdc_toggle
Nrb0 b0 enb vss vss nmos_rvt l=21n nfin=1
Xb1 vdd vss b0 b1 yb1 tdc_toggle
Nrb1 yb1 en vdd vdd pmos_rvt l=21n nfin=1
Xb2 vdd vss b1 b2 yb2 tdc_toggle
Nrb2 yb2 en vdd vdd pmos_rvt l=21n nfin=1
Xb3 vdd vss b2 b3 yb3 tdc_toggle_slow
Nrb3 yb3 en vdd vdd pmos_rvt l=21n nfin=1
Xb4 vdd vss b3 b4 yb4 tdc_toggle_slow
Nrb4 yb4 en vdd vdd pmos_rvt l=21n nfin=1
Xa0 vdd vss k_a a0 ya0 tdc_toggle
Nra0 ya0 en vdd vdd pmos_rvt l=21n nfin=1
Xa1 vdd vss a0 a1 ya1 tdc_toggle
Nra1 ya1 en vdd vdd pmos_rvt l=21n nfin=1
Xa2 vdd vss a1 a2 ya2 tdc_toggle
Nra2 ya2 en vdd vdd pmos_rvt l=21n nfin=1
Xa3 vdd vss a2 a3 ya3 tdc_toggle_slow
Nra3 ya3 en vdd vdd pmos_rvt l=21n nfin=1
Xa4 vdd vss a3 a4 ya4 tdc_toggle_slow
Nra4 ya4 en vdd vdd pmos_rvt l=21n nfin=1

* COUNTER CAPTURE
Xcount_a0 vdd vss a0 cap cap_b count_a0 tdc_flop
Xcount_a1 vdd vss a1 cap cap_b count_a1 tdc_flop
Xcount_a2 vdd vss a2 cap cap_b count_a2 tdc_flop
Xcount_a3 vdd vss a3 cap cap_b count_a3 tdc_flop
Xcount_a4 vdd vss a4 cap cap_b count_a4 tdc_flop
Xcount_b0 vdd vss b0 cap cap_b count_b0 tdc_flop
Xcount_b1 vdd vss b1 cap cap_b count_b1 tdc_flop
Xcount_b2 vdd vss b2 cap cap_b count_b2 tdc_flop
Xcount_b3 vdd vss b3 cap cap_b count_b3 tdc_flop
Xcount_b4 vdd vss b4 cap cap_b count_b4 tdc_flop

Cw_enb enb vss {cwire}
Cw_r0m r0m vss {cwire}
Cw_n0 n0 vss {cwire}
Cw_n1 n1 vss {cwire}
Cw_n2 n2 vss {cwire}
Cw_n3 n3 vss {cwire}
Cw_n4 n4 vss {cwire}
Cw_n5 n5 vss {cwire}
Cw_n6 n6 vss {cwire}
Cw_n7 n7 vss {cwire}
Cw_n8 n8 vss {cwire}
Cw_cap_g cap_g vss {cwire}
Cw_cbm cbm vss {cwire}
Cw_cgm cgm vss {cwire}
Cw_cap cap vss {cwire}
Cw_cap_b cap_b vss {cwire}
Cw_k_b k_b vss {cwire}
Cw_k_a k_a vss {cwire}
Cw_a0 a0 vss {cwire}
Cw_a1 a1 vss {cwire}
Cw_a2 a2 vss {cwire}
Cw_a3 a3 vss {cwire}
Cw_a4 a4 vss {cwire}
Cw_b0 b0 vss {cwire}
Cw_b1 b1 vss {cwire}
Cw_b2 b2 vss {cwire}
Cw_b3 b3 vss {cwire}
Cw_b4 b4 vss {cwire}
Cw_yb0 yb0 vss {cwire}
Cw_yb1 yb1 vss {cwire}
Cw_yb2 yb2 vss {cwire}
Cw_yb3 yb3 vss {cwire}
Cw_yb4 yb4 vss {cwire}
Cw_ya0 ya0 vss {cwire}
Cw_ya1 ya1 vss {cwire}
Cw_ya2 ya2 vss {cwire}
Cw_ya3 ya3 vss {cwire}
Cw_ya4 ya4 vss {cwire}
.ends

* C2MOS master and slave with no keepers. Each stores on its own node for part of an fb period, so the clocked
* devices are RVT, whose leakage at ss 125 C is 1 nA a fin against 32 nA for SLVT. A stored output there drifts
* about 50 mV a ns toward mid supply, which the 2 ns from capture to read leaves far from the threshold.
.subckt tdc_flop vdd vss d clk clkb q
* MASTER, open while clk is low, with d on the outer devices to keep the clock's kick off the ring
Nm_pd mp d vdd vdd pmos_slvt l=24n nfin=1  $ l=24n: ring load that keeps ff above 8 ps
Nm_pc m clk mp vdd pmos_rvt l=21n nfin=1
Nm_nc m clkb mn vss nmos_rvt l=21n nfin=1
Nm_nd mn d vss vss nmos_slvt l=24n nfin=1
* SLAVE, open while clk is high
Ns_pd sp m vdd vdd pmos_rvt l=21n nfin=1
Ns_pc q clkb sp vdd pmos_rvt l=21n nfin=1
Ns_nc q clk sn vss nmos_rvt l=21n nfin=1
Ns_nd sn m vss vss nmos_rvt l=21n nfin=1
Cw_mp mp vss {cwire}
Cw_mn mn vss {cwire}
Cw_m m vss {cwire}
Cw_sp sp vss {cwire}
Cw_sn sn vss {cwire}
.ends

.subckt tdc_flop_inverting vdd vss d clk clkb q
Xflop vdd vss d clk clkb s tdc_flop
Nq_p q s vdd vdd pmos_rvt l=21n nfin=1
Nq_n q s vss vss nmos_rvt l=21n nfin=1
Cw_s s vss {cwire}
.ends

* Falling-edge TSPC with its output fed back, so q toggles at each falling clock edge. The ripple of five must
* end within half a ring cycle, so the three fast bits are SLVT. Bits 3 and 4 hold their nodes for 1 and 2 ns,
* over which SLVT at ss 125 C flipped bit 4, so they are LVT, whose leakage is a sixth of it.
.subckt tdc_toggle vdd vss clk q y
* INPUT STAGE, follows not q while clk is high
Ni_p x q vdd vdd pmos_slvt l=21n nfin=1
Ni_n1 x clk x1 vss nmos_slvt l=21n nfin=1
Ni_n2 x1 q vss vss nmos_slvt l=21n nfin=1
* PREDISCHARGED STAGE, low while clk is high
Ny_p1 y1 clk vdd vdd pmos_slvt l=21n nfin=2  $ 2 fins: y rising starts the carry to the next bit
Ny_p2 y x y1 vdd pmos_slvt l=21n nfin=2
Ny_n y clk vss vss nmos_slvt l=21n nfin=1
* OUTPUT STAGE, drives q while clk is low and holds it while clk is high
Nz_p1 z1 y vdd vdd pmos_slvt l=21n nfin=1
Nz_p2 q clk z1 vdd pmos_slvt l=21n nfin=1
Nz_n q y vss vss nmos_slvt l=21n nfin=2  $ 2 fins: q falling clocks the next bit
Cw_x x vss {cwire}
Cw_x1 x1 vss {cwire}
Cw_y1 y1 vss {cwire}
Cw_z1 z1 vss {cwire}
.ends

.subckt tdc_toggle_slow vdd vss clk q y
Ni_p x q vdd vdd pmos_lvt l=21n nfin=1
Ni_n1 x clk x1 vss nmos_lvt l=21n nfin=1
Ni_n2 x1 q vss vss nmos_lvt l=21n nfin=1
Ny_p1 y1 clk vdd vdd pmos_lvt l=21n nfin=2  $ 2 fins: y rising starts the carry to the next bit
Ny_p2 y x y1 vdd pmos_lvt l=21n nfin=2
Ny_n y clk vss vss nmos_lvt l=21n nfin=1
Nz_p1 z1 y vdd vdd pmos_lvt l=21n nfin=1
Nz_p2 q clk z1 vdd pmos_lvt l=21n nfin=1
Nz_n q y vss vss nmos_lvt l=21n nfin=2  $ 2 fins: q falling clocks the next bit
Cw_x x vss {cwire}
Cw_x1 x1 vss {cwire}
Cw_y1 y1 vss {cwire}
Cw_z1 z1 vss {cwire}
.ends

