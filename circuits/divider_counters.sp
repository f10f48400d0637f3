* TSPC FLIP-FLOP
* q = not d, taken on the rising edge of clk
* q is dynamic while clk is low and dips by up to a third of vdd at a rising edge when it stays high,
* so every q is read by a gate that trips low (see divider_counters_sense). Only the program counter
* uses it, clocked by pre, which holds q for about two VCO cycles.
* RVT and 1 fin unless noted: the counters run at 1.3 GHz at most, and RVT leaks least from the dynamic nodes
.subckt divider_counters_flop vdd vss clk d q
Np1 p1 d vdd vdd pmos_rvt l=21n nfin=2      $ 2 fins: two PMOS in series charge x
Np2 x clk p1 vdd pmos_rvt l=21n nfin=2
Nn1 x d vss vss nmos_rvt l=21n nfin=1
Np3 y clk vdd vdd pmos_rvt l=21n nfin=1
Nn2 y x n2 vss nmos_rvt l=21n nfin=2        $ 2 fins: y falls fast so the glitch on q stays shallow
Nn3 n2 clk vss vss nmos_rvt l=21n nfin=2
Np4 q y vdd vdd pmos_rvt l=21n nfin=1
Nn4 q y n4 vss nmos_rvt l=21n nfin=1
Nn5 n4 clk vss vss nmos_rvt l=21n nfin=1
Cw_p1 p1 vss {cwire}
Cw_x x vss {cwire}
Cw_y y vss {cwire}
Cw_n2 n2 vss {cwire}
Cw_n4 n4 vss {cwire}
.ends divider_counters_flop

* STATIC FLIP-FLOP
* q = not d and qb = d, taken on the rising edge of clk, with clkb the block's inverted fb
* Both latches are clocked inverters with clocked inverter feedback, so every node is driven in both
* phases and nothing decays while fb is low. The slave takes m itself rather than its inverse: then an
* overlap of clk and clkb can only pull m and s the same way, and no edge races through.
* RVT and 1 fin: the fb rate leaves 4 ns for a 0.1 ns flip-flop, and RVT leaks least
.subckt divider_counters_static_flop vdd vss clk clkb d q qb

* master, open while clk is low
Nmp1 m1 d vdd vdd pmos_rvt l=21n nfin=1     $ 1 fin: d settles nanoseconds before the edge
Nmp2 m clk m1 vdd pmos_rvt l=21n nfin=1     $ 1 fin: as Nmp1
Nmn2 m clkb m2 vss nmos_rvt l=21n nfin=1    $ 1 fin: as Nmp1
Nmn1 m2 d vss vss nmos_rvt l=21n nfin=1     $ 1 fin: as Nmp1
Nbp mb m vdd vdd pmos_rvt l=21n nfin=1      $ 1 fin: drives the hold gates alone
Nbn mb m vss vss nmos_rvt l=21n nfin=1      $ 1 fin: as Nbp
Nhp1 h1 mb vdd vdd pmos_rvt l=21n nfin=1    $ 1 fin: off while the input drives m, so nothing to overpower
Nhp2 m clkb h1 vdd pmos_rvt l=21n nfin=1    $ 1 fin: as Nhp1
Nhn2 m clk h2 vss nmos_rvt l=21n nfin=1     $ 1 fin: as Nhp1
Nhn1 h2 mb vss vss nmos_rvt l=21n nfin=1    $ 1 fin: as Nhp1

* slave, open while clk is high
Nsp1 s1 m vdd vdd pmos_rvt l=21n nfin=1     $ 1 fin: s loads only the q inverter
Nsp2 s clkb s1 vdd pmos_rvt l=21n nfin=1    $ 1 fin: as Nsp1
Nsn2 s clk s2 vss nmos_rvt l=21n nfin=1     $ 1 fin: as Nsp1
Nsn1 s2 m vss vss nmos_rvt l=21n nfin=1     $ 1 fin: as Nsp1
Nqp q s vdd vdd pmos_rvt l=21n nfin=1       $ 1 fin: up to three gates, the hold gates and the qb inverter
Nqn q s vss vss nmos_rvt l=21n nfin=1       $ 1 fin: as Nqp
Nkp1 k1 q vdd vdd pmos_rvt l=21n nfin=1     $ 1 fin: off while the slave is open, so nothing to overpower
Nkp2 s clk k1 vdd pmos_rvt l=21n nfin=1     $ 1 fin: as Nkp1
Nkn2 s clkb k2 vss nmos_rvt l=21n nfin=1    $ 1 fin: as Nkp1
Nkn1 k2 q vss vss nmos_rvt l=21n nfin=1     $ 1 fin: as Nkp1

* output
* qb is buffered from q rather than taken from s. Each clock edge shares s with a floating stack node
* and moves it by 60 to 95 mV, which the two inverters remove.
Nop qb q vdd vdd pmos_rvt l=21n nfin=1      $ 1 fin: up to four gates, 4 ns of slack
Non qb q vss vss nmos_rvt l=21n nfin=1      $ 1 fin: as Nop

Cw_m1 m1 vss {cwire}
Cw_m2 m2 vss {cwire}
Cw_m m vss {cwire}
Cw_mb mb vss {cwire}
Cw_s s vss {cwire}
Cw_h1 h1 vss {cwire}
Cw_h2 h2 vss {cwire}
Cw_s1 s1 vss {cwire}
Cw_s2 s2 vss {cwire}
Cw_k1 k1 vss {cwire}
Cw_k2 k2 vss {cwire}
.ends divider_counters_static_flop

* GATES
* RVT, 1 fin, and 2 fins where three devices or a slow PMOS pair are in series
.subckt divider_counters_inv vdd vss a y
Nn y a vss vss nmos_rvt l=21n nfin=1
Np y a vdd vdd pmos_rvt l=21n nfin=1
.ends divider_counters_inv

* inverter that trips near 0.3 V, so a dip of a held-high flop output does not pass
.subckt divider_counters_sense vdd vss a y
Nn y a vss vss nmos_rvt l=21n nfin=2
Np y a vdd vdd pmos_rvt l=21n nfin=1
.ends divider_counters_sense

.subckt divider_counters_nand2 vdd vss a b y
Nna y a n1 vss nmos_rvt l=21n nfin=1
Nnb n1 b vss vss nmos_rvt l=21n nfin=1
Npa y a vdd vdd pmos_rvt l=21n nfin=1
Npb y b vdd vdd pmos_rvt l=21n nfin=1
Cw_n1 n1 vss {cwire}
.ends divider_counters_nand2

.subckt divider_counters_nand3 vdd vss a b c y
Nna y a n1 vss nmos_rvt l=21n nfin=2        $ 2 fins: three in series
Nnb n1 b n2 vss nmos_rvt l=21n nfin=2
Nnc n2 c vss vss nmos_rvt l=21n nfin=2
Npa y a vdd vdd pmos_rvt l=21n nfin=1
Npb y b vdd vdd pmos_rvt l=21n nfin=1
Npc y c vdd vdd pmos_rvt l=21n nfin=1
Cw_n1 n1 vss {cwire}
Cw_n2 n2 vss {cwire}
.ends divider_counters_nand3

.subckt divider_counters_nor3 vdd vss a b c y
Nna y a vss vss nmos_rvt l=21n nfin=1
Nnb y b vss vss nmos_rvt l=21n nfin=1
Nnc y c vss vss nmos_rvt l=21n nfin=1
Npa y a p1 vdd pmos_rvt l=21n nfin=2        $ 2 fins: three in series
Npb p1 b p2 vdd pmos_rvt l=21n nfin=2
Npc p2 c vdd vdd pmos_rvt l=21n nfin=2
Cw_p1 p1 vss {cwire}
Cw_p2 p2 vss {cwire}
.ends divider_counters_nor3

* y = not(a and b or c)
.subckt divider_counters_aoi21 vdd vss a b c y
Nna y a n1 vss nmos_rvt l=21n nfin=1
Nnb n1 b vss vss nmos_rvt l=21n nfin=1
Nnc y c vss vss nmos_rvt l=21n nfin=1
Npa p1 a vdd vdd pmos_rvt l=21n nfin=2
Npb p1 b vdd vdd pmos_rvt l=21n nfin=2
Npc y c p1 vdd pmos_rvt l=21n nfin=2
Cw_n1 n1 vss {cwire}
Cw_p1 p1 vss {cwire}
.ends divider_counters_aoi21

* y = not((a or b) and c)
.subckt divider_counters_oai21 vdd vss a b c y
Nna n1 a vss vss nmos_rvt l=21n nfin=1
Nnb n1 b vss vss nmos_rvt l=21n nfin=1
Nnc y c n1 vss nmos_rvt l=21n nfin=1
Npa y a p1 vdd pmos_rvt l=21n nfin=2
Npb p1 b vdd vdd pmos_rvt l=21n nfin=2
Npc y c vdd vdd pmos_rvt l=21n nfin=1
Cw_n1 n1 vss {cwire}
Cw_p1 p1 vss {cwire}
.ends divider_counters_oai21

* y = not(a and b or c and d)
.subckt divider_counters_aoi22 vdd vss a b c d y
Nna y a n1 vss nmos_rvt l=21n nfin=1
Nnb n1 b vss vss nmos_rvt l=21n nfin=1
Nnc y c n2 vss nmos_rvt l=21n nfin=1
Nnd n2 d vss vss nmos_rvt l=21n nfin=1
Npa p1 a vdd vdd pmos_rvt l=21n nfin=2
Npb p1 b vdd vdd pmos_rvt l=21n nfin=2
Npc y c p1 vdd pmos_rvt l=21n nfin=2
Npd y d p1 vdd pmos_rvt l=21n nfin=2
Cw_n1 n1 vss {cwire}
Cw_n2 n2 vss {cwire}
Cw_p1 p1 vss {cwire}
.ends divider_counters_aoi22

* PROGRAM AND SWALLOW COUNTERS
.subckt divider_counters vdd vss pre s1 s0 mod mc fb fb_count3 fb_count2 fb_count1 fb_count0

* program counter
* Johnson count c1 c0 = 00 01 11 10, one state per prescaler cycle, state 00 first after the reload
Xc0 vdd vss pre c1 c0 divider_counters_flop
Xc1 vdd vss pre c0b c1 divider_counters_flop
Xc0b vdd vss c0 c0b divider_counters_sense
Xc1b vdd vss c1 c1b divider_counters_sense

* feedback output
* fb rises as c1 falls, at the reload
Xfb1 vdd vss c1b fbm divider_counters_inv
Nnf fb fbm vss vss nmos_rvt l=21n nfin=4    $ 4 fins: PFD, BBPD, TDC and five flip-flops in this block
Npf fb fbm vdd vdd pmos_rvt l=21n nfin=4
Nnfb fbb fb vss vss nmos_rvt l=21n nfin=2   $ 2 fins: 20 one-fin clock gates, so clkb lags fb by a few ps
Npfb fbb fb vdd vdd pmos_rvt l=21n nfin=2

* mod retimed at the reload
* mod is taken on the fb edge and used from the next prescaler cycle on, so a change at any instant
* moves a whole period and never splits one.
Xmod vdd vss fb fbb mod modb modr divider_counters_static_flop

* swallow enables
* load = s - mod, limited at 0; the swallow runs in states 0 .. load-1 of the program counter
* enable1 = load > 0, enable2 = load > 1, enable3 = load > 2
Xs1b vdd vss s1 s1b divider_counters_inv
Xs0b vdd vss s0 s0b divider_counters_inv
Xen1 vdd vss s0b modr s1b enable1 divider_counters_oai21
Xen2 vdd vss s0b modr s1b enable2 divider_counters_aoi21
Xen3 vdd vss s1b s0b modr enable3 divider_counters_nor3

* modulus control
* mc settled 59 ps after the pre edge at ss, and the prescaler reads it three VCO cycles after that edge.
Xk0 vdd vss c1b c0b enable1 swallow0 divider_counters_nand3
Xk1 vdd vss c1b c0 enable2 swallow1 divider_counters_nand3
Xk2 vdd vss c1 c0 enable3 swallow2 divider_counters_nand3
Xmc vdd vss swallow0 swallow1 swallow2 mc divider_counters_nand3

* gray counter of fb edges
* The parity of g3..g0 picks the bit to flip. It is taken from the bits themselves rather than from
* a flip-flop of its own, so no start-up state can leave the two out of step.
Xg0 vdd vss fb fbb parity123 g0 g0b divider_counters_static_flop
Xg1 vdd vss fb fbb d1 g1 g1b divider_counters_static_flop
Xg2 vdd vss fb fbb d2 g2 g2b divider_counters_static_flop
Xg3 vdd vss fb fbb d3 g3 g3b divider_counters_static_flop

* parity of g3 g2 g1
Xx23 vdd vss g2 g3 g2b g3b x23 divider_counters_aoi22
Xx23b vdd vss x23 x23b divider_counters_inv
Xp123 vdd vss g1 x23 g1b x23b parity123 divider_counters_aoi22
Xp123b vdd vss parity123 parity123b divider_counters_inv

* flip g1 at odd parity when g0 = 1
Xt1b vdd vss g0 parity123b flip1b divider_counters_nand2
Xt1 vdd vss flip1b flip1 divider_counters_inv
Xd1 vdd vss flip1 g1b flip1b g1 d1 divider_counters_aoi22

* flip g2 at odd parity when g1 g0 = 10
Xt2b vdd vss g0b g1 parity123 flip2b divider_counters_nand3
Xt2 vdd vss flip2b flip2 divider_counters_inv
Xd2 vdd vss flip2 g2b flip2b g2 d2 divider_counters_aoi22

* flip g3 at odd parity when g1 g0 = 00
Xt3b vdd vss g0b g1b parity123 flip3b divider_counters_nand3
Xt3 vdd vss flip3b flip3 divider_counters_inv
Xd3 vdd vss flip3 g3b flip3b g3 d3 divider_counters_aoi22

* static outputs
Xo3 vdd vss g3b fb_count3 divider_counters_inv
Xo2 vdd vss g2b fb_count2 divider_counters_inv
Xo1 vdd vss g1b fb_count1 divider_counters_inv
Xo0 vdd vss g0b fb_count0 divider_counters_inv

Cw_c0 c0 vss {cwire}
Cw_c1 c1 vss {cwire}
Cw_c0b c0b vss {cwire}
Cw_c1b c1b vss {cwire}
Cw_fbm fbm vss {cwire}
Cw_fbb fbb vss {cwire}
Cw_modb modb vss {cwire}
Cw_modr modr vss {cwire}
Cw_s1b s1b vss {cwire}
Cw_s0b s0b vss {cwire}
Cw_enable1 enable1 vss {cwire}
Cw_enable2 enable2 vss {cwire}
Cw_enable3 enable3 vss {cwire}
Cw_swallow0 swallow0 vss {cwire}
Cw_swallow1 swallow1 vss {cwire}
Cw_swallow2 swallow2 vss {cwire}
Cw_g0 g0 vss {cwire}
Cw_g1 g1 vss {cwire}
Cw_g2 g2 vss {cwire}
Cw_g3 g3 vss {cwire}
Cw_g0b g0b vss {cwire}
Cw_g1b g1b vss {cwire}
Cw_g2b g2b vss {cwire}
Cw_g3b g3b vss {cwire}
Cw_x23 x23 vss {cwire}
Cw_x23b x23b vss {cwire}
Cw_parity123 parity123 vss {cwire}
Cw_parity123b parity123b vss {cwire}
Cw_flip1 flip1 vss {cwire}
Cw_flip1b flip1b vss {cwire}
Cw_flip2 flip2 vss {cwire}
Cw_flip2b flip2b vss {cwire}
Cw_flip3 flip3 vss {cwire}
Cw_flip3b flip3b vss {cwire}
Cw_d1 d1 vss {cwire}
Cw_d2 d2 vss {cwire}
Cw_d3 d3 vss {cwire}
.ends divider_counters
