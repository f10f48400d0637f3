.subckt output_buffer vdd vss in_p in_n out_p out_n
* SLVT throughout because its delay moves least over the corners (the TDC ring sweep gave ss/ff 1.68 against 1.89 for RVT)

* INPUT STAGE
* The input swings 0 to vreg, about 0.5 V. Two NMOS fins against one PMOS fin put the threshold near 0.25 V.
Nin_pp a_p in_p vdd vdd pmos_slvt l=21n nfin=1
Nin_pn a_p in_p vss vss nmos_slvt l=21n nfin=2  $ 2 fins: threshold near vreg/2
Nin_np a_n in_n vdd vdd pmos_slvt l=21n nfin=1
Nin_nn a_n in_n vss vss nmos_slvt l=21n nfin=2

* CROSS-COUPLED PAIR
* The weak pair pulls a_p and a_n into opposition, so an offset in the threshold moves both edges of a side together
* and leaves the duty cycle near 50%.
Nx_pp a_p a_n vdd vdd pmos_slvt l=21n nfin=1
Nx_pn a_p a_n vss vss nmos_slvt l=21n nfin=1
Nx_np a_n a_p vdd vdd pmos_slvt l=21n nfin=1
Nx_nn a_n a_p vss vss nmos_slvt l=21n nfin=1

* DRIVERS
* Taper by about 4 a stage up to the 40 fF load. The input stage's rising edge is the slow one, so the
* predriver's NMOS and the driver's PMOS are the wider devices (equal fins gave 47.7% at tt and 43.2% at ss).
Nd1_pp b_p a_p vdd vdd pmos_slvt l=21n nfin=3
Nd1_pn b_p a_p vss vss nmos_slvt l=21n nfin=4
Nd1_np b_n a_n vdd vdd pmos_slvt l=21n nfin=3
Nd1_nn b_n a_n vss vss nmos_slvt l=21n nfin=4
Nd2_pp out_n b_p vdd vdd pmos_slvt l=21n nfin=15  $ 15 fins: 40 fF in 37 ps (20-80%) at tt
Nd2_pn out_n b_p vss vss nmos_slvt l=21n nfin=12
Nd2_np out_p b_n vdd vdd pmos_slvt l=21n nfin=15
Nd2_nn out_p b_n vss vss nmos_slvt l=21n nfin=12

Cw_a_p a_p vss {cwire}
Cw_a_n a_n vss {cwire}
Cw_b_p b_p vss {cwire}
Cw_b_n b_n vss {cwire}
.ends
