* GATES
.subckt bbpd_inv vdd vss a y
Np y a vdd vdd pmos_lvt l=21n nfin=2
Nn y a vss vss nmos_lvt l=21n nfin=2
.ends

.subckt bbpd_nor2 vdd vss a b y
Npa mid a vdd vdd pmos_lvt l=21n nfin=2
Npb y b mid vdd pmos_lvt l=21n nfin=2
Nna y a vss vss nmos_lvt l=21n nfin=2
Nnb y b vss vss nmos_lvt l=21n nfin=2
Cw_mid mid vss {cwire}
.ends

.subckt bbpd vdd vss ref fb early

* INPUT BUFFERS
* ref and fb see equal inverter chains and loads. The latch compares fb against a replica of the ref edge
* instead of a fixed threshold, so the moment the latch integrates drops out of the offset. The inputs take
* two more inverters than the clock, so the latch is already evaluating when the edges race through it.
Xref1 vdd vss ref ref_b bbpd_inv
Xclock vdd vss ref_b clk bbpd_inv
Xreplica1 vdd vss ref_b replica1 bbpd_inv
Xreplica2 vdd vss replica1 replica2 bbpd_inv
Xreplica3 vdd vss replica2 replica bbpd_inv
Xfb1 vdd vss fb fb_b bbpd_inv
Xdummy vdd vss fb_b dummy bbpd_inv  $ loads fb_b as the clock inverter loads ref_b
Ndummy_n vss dummy vss vss nmos_lvt l=21n nfin=4  $ copies the clock's gate load
Ndummy_p vdd dummy vdd vdd pmos_lvt l=21n nfin=4
Xdata1 vdd vss fb_b data1 bbpd_inv
Xdata2 vdd vss data1 data2 bbpd_inv
Xdata3 vdd vss data2 data bbpd_inv

* STRONGARM LATCH
Ntail tail clk vss vss nmos_lvt l=21n nfin=4
Nin1 p1 data tail vss nmos_lvt l=21n nfin=4
Nin2 p2 replica tail vss nmos_lvt l=21n nfin=4
Nlatch1 set_b reset_b p1 vss nmos_lvt l=21n nfin=2
Nlatch2 reset_b set_b p2 vss nmos_lvt l=21n nfin=2
Nload1 set_b reset_b vdd vdd pmos_lvt l=21n nfin=2
Nload2 reset_b set_b vdd vdd pmos_lvt l=21n nfin=2
Npre1 set_b clk vdd vdd pmos_lvt l=21n nfin=1
Npre2 reset_b clk vdd vdd pmos_lvt l=21n nfin=1
Npre3 p1 clk vdd vdd pmos_lvt l=21n nfin=1
Npre4 p2 clk vdd vdd pmos_lvt l=21n nfin=1

* HOLD LATCH
* Inverters take the latch outputs, so the latch sees the same load whatever early holds.
Xset vdd vss set_b set bbpd_inv
Xreset vdd vss reset_b reset bbpd_inv
Xhold vdd vss reset early_b early bbpd_nor2
Xhold_b vdd vss set early early_b bbpd_nor2

* WIRE LOADS
Cw_ref_b ref_b vss {cwire}
Cw_clk clk vss {cwire}
Cw_fb_b fb_b vss {cwire}
Cw_data data vss {cwire}
Cw_replica1 replica1 vss {cwire}
Cw_replica2 replica2 vss {cwire}
Cw_replica replica vss {cwire}
Cw_data1 data1 vss {cwire}
Cw_data2 data2 vss {cwire}
Cw_dummy dummy vss {cwire}
Cw_tail tail vss {cwire}
Cw_p1 p1 vss {cwire}
Cw_p2 p2 vss {cwire}
Cw_set_b set_b vss {cwire}
Cw_reset_b reset_b vss {cwire}
Cw_set set vss {cwire}
Cw_reset reset vss {cwire}
Cw_early_b early_b vss {cwire}
.ends
