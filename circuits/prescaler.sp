* TSPC FLIP-FLOP, INVERTER INPUT STAGE
* q = not d, taken on the rising edge of clk
* LVT and 1 fin unless noted, for 6 GHz at ss with a fan-out of one or two flip-flops
.subckt prescaler_flop vdd vss clk d q
Np1 p1 d vdd vdd pmos_lvt l=21n nfin=2      $ 2 fins: two PMOS in series charge x
Np2 x clk p1 vdd pmos_lvt l=21n nfin=2
Nn1 x d vss vss nmos_lvt l=21n nfin=1
Np3 y clk vdd vdd pmos_lvt l=21n nfin=1
Nn2 y x n2 vss nmos_lvt l=21n nfin=2        $ 2 fins: y falls fast so the glitch on q stays shallow
Nn3 n2 clk vss vss nmos_lvt l=21n nfin=2
Np4 q y vdd vdd pmos_lvt l=21n nfin=1
Nn4 q y n4 vss nmos_lvt l=21n nfin=1
Nn5 n4 clk vss vss nmos_lvt l=21n nfin=1
Cw_p1 p1 vss {cwire}
Cw_x x vss {cwire}
Cw_y y vss {cwire}
Cw_n2 n2 vss {cwire}
Cw_n4 n4 vss {cwire}
.ends prescaler_flop

* TSPC FLIP-FLOP, NAND INPUT STAGE
* q = nand(a, b), taken on the rising edge of clk
* LVT and 1 fin unless noted, as above
.subckt prescaler_nand_flop vdd vss clk a b q
Npa p1 a vdd vdd pmos_lvt l=21n nfin=1
Npb p1 b vdd vdd pmos_lvt l=21n nfin=1
Np2 x clk p1 vdd pmos_lvt l=21n nfin=2      $ 2 fins: series clock PMOS is the slow pull-up
Nna x a n1 vss nmos_lvt l=21n nfin=2        $ 2 fins: stacked pair
Nnb n1 b vss vss nmos_lvt l=21n nfin=2
Np3 y clk vdd vdd pmos_lvt l=21n nfin=1
Nn2 y x n2 vss nmos_lvt l=21n nfin=2
Nn3 n2 clk vss vss nmos_lvt l=21n nfin=2
Np4 q y vdd vdd pmos_lvt l=21n nfin=1
Nn4 q y n4 vss nmos_lvt l=21n nfin=1
Nn5 n4 clk vss vss nmos_lvt l=21n nfin=1
Cw_p1 p1 vss {cwire}
Cw_n1 n1 vss {cwire}
Cw_x x vss {cwire}
Cw_y y vss {cwire}
Cw_n2 n2 vss {cwire}
Cw_n4 n4 vss {cwire}
.ends prescaler_nand_flop

* 4/5 PRESCALER
.subckt prescaler vdd vss clk mc out

* input restorer
* The first inverter is skewed so that it trips near 0.25 V and a 0..0.5 V ring swing switches it fully.
* A DC sweep gave trip points of 0.229, 0.247 and 0.263 V at ss, tt and ff with these flavours.
Nni ckb clk vss vss nmos_slvt l=21n nfin=2  $ strong low-threshold NMOS pulls the trip point down
Npi ckb clk vdd vdd pmos_rvt l=21n nfin=1   $ 1 fin RVT: nearly off at 0.5 V in, keeps input small
Nnb ck2 ckb vss vss nmos_lvt l=21n nfin=2    $ 2 fins: steps up to the 4-fin driver
Npb ck2 ckb vdd vdd pmos_lvt l=21n nfin=2
Nnc ck ck2 vss vss nmos_lvt l=21n nfin=4    $ 4 fins: drives about 18 fins of clocked gates
Npc ck ck2 vdd vdd pmos_lvt l=21n nfin=4

* state sequence q1 q2 q3 is 000 100 110 010, or 000 100 110 011 001 when mc = 1
* q1 = nor(q2, q3), q2 = q1, q3 = q2 and mc
Xff1 vdd vss ck q2b q3b q1b prescaler_nand_flop
Xff2 vdd vss ck q1b q2 prescaler_flop
Xff3 vdd vss ck q2 mc q3b prescaler_nand_flop
Nn2b q2b q2 vss vss nmos_lvt l=21n nfin=1    $ 1 fin: drives one NAND input
Np2b q2b q2 vdd vdd pmos_lvt l=21n nfin=1

* output
* out rises as q2 falls, so the counters change mc while q2 is low and the prescaler ignores it.
Nno out q2 vss vss nmos_lvt l=21n nfin=2     $ 2 fins: two counter flip-flops and the wire
Npo out q2 vdd vdd pmos_lvt l=21n nfin=2

Cw_ckb ckb vss {cwire}
Cw_ck2 ck2 vss {cwire}
Cw_ck ck vss {cwire}
Cw_q1b q1b vss {cwire}
Cw_q2 q2 vss {cwire}
Cw_q2b q2b vss {cwire}
Cw_q3b q3b vss {cwire}
.ends prescaler
