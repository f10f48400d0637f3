* GATES
.subckt integral_dac_inv vdd vss a y
Np y a vdd vdd pmos_lvt l=21n nfin=1  $ static decode, minimum size
Nn y a vss vss nmos_lvt l=21n nfin=1
.ends

.subckt integral_dac_nand2 vdd vss a b y
Npa y a vdd vdd pmos_lvt l=21n nfin=1
Npb y b vdd vdd pmos_lvt l=21n nfin=1
Nna y a mid vss nmos_lvt l=21n nfin=1
Nnb mid b vss vss nmos_lvt l=21n nfin=1
Cw_mid mid vss {cwire}
.ends

.subckt integral_dac_nor2 vdd vss a b y
Npa mid a vdd vdd pmos_lvt l=21n nfin=1
Npb y b mid vdd pmos_lvt l=21n nfin=1
Nna y a vss vss nmos_lvt l=21n nfin=1
Nnb y b vss vss nmos_lvt l=21n nfin=1
Cw_mid mid vss {cwire}
.ends

.subckt integral_dac_nand3 vdd vss a b c y
Npa y a vdd vdd pmos_lvt l=21n nfin=1
Npb y b vdd vdd pmos_lvt l=21n nfin=1
Npc y c vdd vdd pmos_lvt l=21n nfin=1
Nna y a mid1 vss nmos_lvt l=21n nfin=1
Nnb mid1 b mid2 vss nmos_lvt l=21n nfin=1
Nnc mid2 c vss vss nmos_lvt l=21n nfin=1
Cw_mid1 mid1 vss {cwire}
Cw_mid2 mid2 vss {cwire}
.ends

.subckt integral_dac_nor3 vdd vss a b c y
Npa mid1 a vdd vdd pmos_lvt l=21n nfin=1
Npb mid2 b mid1 vdd pmos_lvt l=21n nfin=1
Npc y c mid2 vdd pmos_lvt l=21n nfin=1
Nna y a vss vss nmos_lvt l=21n nfin=1
Nnb y b vss vss nmos_lvt l=21n nfin=1
Nnc y c vss vss nmos_lvt l=21n nfin=1
Cw_mid1 mid1 vss {cwire}
Cw_mid2 mid2 vss {cwire}
.ends

* y = not (a or (b and c))
.subckt integral_dac_aoi21 vdd vss a b c y
Npa mid a vdd vdd pmos_lvt l=21n nfin=1
Npb y b mid vdd pmos_lvt l=21n nfin=1
Npc y c mid vdd pmos_lvt l=21n nfin=1
Nna y a vss vss nmos_lvt l=21n nfin=1
Nnb y b low vss nmos_lvt l=21n nfin=1
Nnc low c vss vss nmos_lvt l=21n nfin=1
Cw_mid mid vss {cwire}
Cw_low low vss {cwire}
.ends

* y = not (a and (b or c))
.subckt integral_dac_oai21 vdd vss a b c y
Npa y a vdd vdd pmos_lvt l=21n nfin=1
Npb mid b vdd vdd pmos_lvt l=21n nfin=1
Npc y c mid vdd pmos_lvt l=21n nfin=1
Nna y a low vss nmos_lvt l=21n nfin=1
Nnb low b vss vss nmos_lvt l=21n nfin=1
Nnc low c vss vss nmos_lvt l=21n nfin=1
Cw_mid mid vss {cwire}
Cw_low low vss {cwire}
.ends

.subckt integral_dac vdd vss ibias code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 iint

* REFERENCE
* The sources run at 9.8 nA a fin, so full scale is 20 uA into the ring's integral port, whose diode sits
* near 0.3 V. A 500 nm lvt PMOS at that density leaves over 0.1 V of saturation headroom above the port. The channel is 24 times
* the minimum for matching and output resistance. 2 um devices matched better but made the operating
* point fail to converge at some codes. Every source, the diode included, has this density, so codes add in fins.
Nnd ibias ibias vss vss nmos_slvt l=500n nfin=8  $ SLVT: 0.39 V at ss, under the bias copies' 0.43 V compliance
Nnm bias_p ibias vss vss nmos_slvt l=500n nfin=4  $ 2:1, 5 uA into the PMOS diode: 20 uA full scale for the ring's low-gain port
Npd bias_p bias_p vdd vdd pmos_lvt l=500n nfin=512  $ 5 uA at the unit density
Cw_bias_p bias_p vss {cwire}

* DECODE
* code10 code9 give three units of 512 LSB, code8 to code6 seven units of 64 LSB. Outputs are active low
* because they drive PMOS switches.
Xtop0 vdd vss code10 code9 top0_b integral_dac_nor2
Xtop1 vdd vss code10 top1_b integral_dac_inv
Xtop2 vdd vss code10 code9 top2_b integral_dac_nand2

Xmid0 vdd vss code8 code7 code6 mid0_b integral_dac_nor3
Xmid1 vdd vss code8 code7 mid1_b integral_dac_nor2
Xmid2 vdd vss code8 code7 code6 mid2_b integral_dac_aoi21
Xmid3 vdd vss code8 mid3_b integral_dac_inv
Xmid4 vdd vss code8 code7 code6 mid4_b integral_dac_oai21
Xmid5 vdd vss code8 code7 mid5_b integral_dac_nand2
Xmid6 vdd vss code8 code7 code6 mid6_b integral_dac_nand3

Xbit5 vdd vss code5 bit5_b integral_dac_inv
Xbit4 vdd vss code4 bit4_b integral_dac_inv
Xbit3 vdd vss code3 bit3_b integral_dac_inv
Xbit2 vdd vss code2 bit2_b integral_dac_inv
Xbit1 vdd vss code1 bit1_b integral_dac_inv
Xbit0 vdd vss code0 bit0_b integral_dac_inv

Cw_top0_b top0_b vss {cwire}
Cw_top1_b top1_b vss {cwire}
Cw_top2_b top2_b vss {cwire}
Cw_mid0_b mid0_b vss {cwire}
Cw_mid1_b mid1_b vss {cwire}
Cw_mid2_b mid2_b vss {cwire}
Cw_mid3_b mid3_b vss {cwire}
Cw_mid4_b mid4_b vss {cwire}
Cw_mid5_b mid5_b vss {cwire}
Cw_mid6_b mid6_b vss {cwire}
Cw_bit5_b bit5_b vss {cwire}
Cw_bit4_b bit4_b vss {cwire}
Cw_bit3_b bit3_b vss {cwire}
Cw_bit2_b bit2_b vss {cwire}
Cw_bit1_b bit1_b vss {cwire}
Cw_bit0_b bit0_b vss {cwire}

* SOURCES AND SWITCHES
* Switches have one fin per 16 source fins (at least one), so each drops well under 1 mV. An NMOS dumps an
* idle source to vss, so no source drain is left floating and the unit settles at once when it is switched in.
Nstop0 stop0 bias_p vdd vdd pmos_lvt l=500n nfin=512  $ 512 LSB
Nwtop0 iint top0_b stop0 vdd pmos_lvt l=21n nfin=32
Ndtop0 stop0 top0_b vss vss nmos_sram l=21n nfin=2
Nstop1 stop1 bias_p vdd vdd pmos_lvt l=500n nfin=512
Nwtop1 iint top1_b stop1 vdd pmos_lvt l=21n nfin=32
Ndtop1 stop1 top1_b vss vss nmos_sram l=21n nfin=2
Nstop2 stop2 bias_p vdd vdd pmos_lvt l=500n nfin=512
Nwtop2 iint top2_b stop2 vdd pmos_lvt l=21n nfin=32
Ndtop2 stop2 top2_b vss vss nmos_sram l=21n nfin=2

Nsmid0 smid0 bias_p vdd vdd pmos_lvt l=500n nfin=64  $ 64 LSB
Nwmid0 iint mid0_b smid0 vdd pmos_lvt l=21n nfin=4
Ndmid0 smid0 mid0_b vss vss nmos_sram l=21n nfin=1
Nsmid1 smid1 bias_p vdd vdd pmos_lvt l=500n nfin=64
Nwmid1 iint mid1_b smid1 vdd pmos_lvt l=21n nfin=4
Ndmid1 smid1 mid1_b vss vss nmos_sram l=21n nfin=1
Nsmid2 smid2 bias_p vdd vdd pmos_lvt l=500n nfin=64
Nwmid2 iint mid2_b smid2 vdd pmos_lvt l=21n nfin=4
Ndmid2 smid2 mid2_b vss vss nmos_sram l=21n nfin=1
Nsmid3 smid3 bias_p vdd vdd pmos_lvt l=500n nfin=64
Nwmid3 iint mid3_b smid3 vdd pmos_lvt l=21n nfin=4
Ndmid3 smid3 mid3_b vss vss nmos_sram l=21n nfin=1
Nsmid4 smid4 bias_p vdd vdd pmos_lvt l=500n nfin=64
Nwmid4 iint mid4_b smid4 vdd pmos_lvt l=21n nfin=4
Ndmid4 smid4 mid4_b vss vss nmos_sram l=21n nfin=1
Nsmid5 smid5 bias_p vdd vdd pmos_lvt l=500n nfin=64
Nwmid5 iint mid5_b smid5 vdd pmos_lvt l=21n nfin=4
Ndmid5 smid5 mid5_b vss vss nmos_sram l=21n nfin=1
Nsmid6 smid6 bias_p vdd vdd pmos_lvt l=500n nfin=64
Nwmid6 iint mid6_b smid6 vdd pmos_lvt l=21n nfin=4
Ndmid6 smid6 mid6_b vss vss nmos_sram l=21n nfin=1

Nsbit5 sbit5 bias_p vdd vdd pmos_lvt l=500n nfin=32  $ binary LSBs
Nwbit5 iint bit5_b sbit5 vdd pmos_lvt l=21n nfin=2
Ndbit5 sbit5 bit5_b vss vss nmos_sram l=21n nfin=1
Nsbit4 sbit4 bias_p vdd vdd pmos_lvt l=500n nfin=16
Nwbit4 iint bit4_b sbit4 vdd pmos_lvt l=21n nfin=1
Ndbit4 sbit4 bit4_b vss vss nmos_sram l=21n nfin=1
Nsbit3 sbit3 bias_p vdd vdd pmos_lvt l=500n nfin=8
Nwbit3 iint bit3_b sbit3 vdd pmos_lvt l=21n nfin=1
Ndbit3 sbit3 bit3_b vss vss nmos_sram l=21n nfin=1
Nsbit2 sbit2 bias_p vdd vdd pmos_lvt l=500n nfin=4
Nwbit2 iint bit2_b sbit2 vdd pmos_lvt l=21n nfin=1
Ndbit2 sbit2 bit2_b vss vss nmos_sram l=21n nfin=1
Nsbit1 sbit1 bias_p vdd vdd pmos_lvt l=500n nfin=2
Nwbit1 iint bit1_b sbit1 vdd pmos_lvt l=21n nfin=1
Ndbit1 sbit1 bit1_b vss vss nmos_sram l=21n nfin=1
Nsbit0 sbit0 bias_p vdd vdd pmos_lvt l=500n nfin=1
Nwbit0 iint bit0_b sbit0 vdd pmos_lvt l=21n nfin=1
Ndbit0 sbit0 bit0_b vss vss nmos_sram l=21n nfin=1

Cw_stop0 stop0 vss {cwire}
Cw_stop1 stop1 vss {cwire}
Cw_stop2 stop2 vss {cwire}
Cw_smid0 smid0 vss {cwire}
Cw_smid1 smid1 vss {cwire}
Cw_smid2 smid2 vss {cwire}
Cw_smid3 smid3 vss {cwire}
Cw_smid4 smid4 vss {cwire}
Cw_smid5 smid5 vss {cwire}
Cw_smid6 smid6 vss {cwire}
Cw_sbit5 sbit5 vss {cwire}
Cw_sbit4 sbit4 vss {cwire}
Cw_sbit3 sbit3 vss {cwire}
Cw_sbit2 sbit2 vss {cwire}
Cw_sbit1 sbit1 vss {cwire}
Cw_sbit0 sbit0 vss {cwire}
.ends
