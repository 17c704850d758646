.subckt umbrid_divider VIN VSS VOUT FB VREF IBRAIL TRIM_V4 TRIM_V3 TRIM_V2 TRIM_V1 TRIM_V0
* string, 720 kOhm of res_high_po at w = 1 um: 2.5 uA and a tap near 160 kOhm
* top section, 210.3 kOhm
XRTOP VOUT TAP0 VSS sky130_fd_pr__res_high_po w=1 l=645.8

* 31 code steps of 1.858 kOhm, 0.39 % of vout each
XRSTEP0 TAP0 TAP1 VSS sky130_fd_pr__res_high_po w=1 l=4.55
XRSTEP1 TAP1 TAP2 VSS sky130_fd_pr__res_high_po w=1 l=4.55
XRSTEP2 TAP2 TAP3 VSS sky130_fd_pr__res_high_po w=1 l=4.55
XRSTEP3 TAP3 TAP4 VSS sky130_fd_pr__res_high_po w=1 l=4.55
XRSTEP4 TAP4 TAP5 VSS sky130_fd_pr__res_high_po w=1 l=4.55
XRSTEP5 TAP5 TAP6 VSS sky130_fd_pr__res_high_po w=1 l=4.55
XRSTEP6 TAP6 TAP7 VSS sky130_fd_pr__res_high_po w=1 l=4.55
XRSTEP7 TAP7 TAP8 VSS sky130_fd_pr__res_high_po w=1 l=4.55
XRSTEP8 TAP8 TAP9 VSS sky130_fd_pr__res_high_po w=1 l=4.55
XRSTEP9 TAP9 TAP10 VSS sky130_fd_pr__res_high_po w=1 l=4.55
XRSTEP10 TAP10 TAP11 VSS sky130_fd_pr__res_high_po w=1 l=4.55
XRSTEP11 TAP11 TAP12 VSS sky130_fd_pr__res_high_po w=1 l=4.55
XRSTEP12 TAP12 TAP13 VSS sky130_fd_pr__res_high_po w=1 l=4.55
XRSTEP13 TAP13 TAP14 VSS sky130_fd_pr__res_high_po w=1 l=4.55
XRSTEP14 TAP14 TAP15 VSS sky130_fd_pr__res_high_po w=1 l=4.55
XRSTEP15 TAP15 TAP16 VSS sky130_fd_pr__res_high_po w=1 l=4.55
XRSTEP16 TAP16 TAP17 VSS sky130_fd_pr__res_high_po w=1 l=4.55
XRSTEP17 TAP17 TAP18 VSS sky130_fd_pr__res_high_po w=1 l=4.55
XRSTEP18 TAP18 TAP19 VSS sky130_fd_pr__res_high_po w=1 l=4.55
XRSTEP19 TAP19 TAP20 VSS sky130_fd_pr__res_high_po w=1 l=4.55
XRSTEP20 TAP20 TAP21 VSS sky130_fd_pr__res_high_po w=1 l=4.55
XRSTEP21 TAP21 TAP22 VSS sky130_fd_pr__res_high_po w=1 l=4.55
XRSTEP22 TAP22 TAP23 VSS sky130_fd_pr__res_high_po w=1 l=4.55
XRSTEP23 TAP23 TAP24 VSS sky130_fd_pr__res_high_po w=1 l=4.55
XRSTEP24 TAP24 TAP25 VSS sky130_fd_pr__res_high_po w=1 l=4.55
XRSTEP25 TAP25 TAP26 VSS sky130_fd_pr__res_high_po w=1 l=4.55
XRSTEP26 TAP26 TAP27 VSS sky130_fd_pr__res_high_po w=1 l=4.55
XRSTEP27 TAP27 TAP28 VSS sky130_fd_pr__res_high_po w=1 l=4.55
XRSTEP28 TAP28 TAP29 VSS sky130_fd_pr__res_high_po w=1 l=4.55
XRSTEP29 TAP29 TAP30 VSS sky130_fd_pr__res_high_po w=1 l=4.55
XRSTEP30 TAP30 TAP31 VSS sky130_fd_pr__res_high_po w=1 l=4.55

* bottom section, 452.1 kOhm, tap 16 at two thirds
XRBOTTOM TAP31 VSS VSS sky130_fd_pr__res_high_po w=1 l=1390.0

* code rail
* A switch gate that follows VIN couples supply ripple into fb through its channel, and the ota
* amplifies it, so the rail is regulated to 3.0 V from VREF. The switches need 2.8 V at ss_cold.
* 1 uA from the bias block, long l for the mirror's output resistance
XPRB IBRAIL IBRAIL VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 2 uA into the rail, half for the sense string and half for the shunt
XPRS CODERAIL IBRAIL VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2
XPRT railtail IBRAIL VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* pmos pair in its own well, as in the detector
XPRA railgate VREF railtail railtail sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPRF raildump railtap railtail railtail sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNRD railgate railgate VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNRE raildump raildump VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* shunt, twice XNRD, so the pair balances at 1 uA of shunt current
XNRS CODERAIL railgate VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2
* 3 MOhm sense string, tap at 0.4 of the rail
XRRT CODERAIL railtap VSS sky130_fd_pr__res_high_po w=0.35 l=1800
XRRB railtap VSS VSS sky130_fd_pr__res_high_po w=0.35 l=1200
* dominant pole of the rail loop, and the rail's impedance above its crossover
XCCODE CODERAIL VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* code buffers on the code rail, true and complement
XMNB0 BITN0 TRIM_V0 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPB0 BITN0 TRIM_V0 CODERAIL CODERAIL sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNT0 BIT0 BITN0 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPT0 BIT0 BITN0 CODERAIL CODERAIL sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNB1 BITN1 TRIM_V1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPB1 BITN1 TRIM_V1 CODERAIL CODERAIL sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNT1 BIT1 BITN1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPT1 BIT1 BITN1 CODERAIL CODERAIL sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNB2 BITN2 TRIM_V2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPB2 BITN2 TRIM_V2 CODERAIL CODERAIL sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNT2 BIT2 BITN2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPT2 BIT2 BITN2 CODERAIL CODERAIL sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNB3 BITN3 TRIM_V3 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPB3 BITN3 TRIM_V3 CODERAIL CODERAIL sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNT3 BIT3 BITN3 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPT3 BIT3 BITN3 CODERAIL CODERAIL sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNB4 BITN4 TRIM_V4 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPB4 BITN4 TRIM_V4 CODERAIL CODERAIL sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNT4 BIT4 BITN4 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPT4 BIT4 BITN4 CODERAIL CODERAIL sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* feedforward from the pad holds fb quiet at 1.8 MHz against ripple coupled in by the ota's input pair
XCFEED VOUT FB sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* tap tree, bit 0 nearest the string
* level 0
XMUX0_0 TAP0 TAP1 SEL0_0 BIT0 BITN0 VIN VSS umbrid_divider_mux
XMUX0_1 TAP2 TAP3 SEL0_1 BIT0 BITN0 VIN VSS umbrid_divider_mux
XMUX0_2 TAP4 TAP5 SEL0_2 BIT0 BITN0 VIN VSS umbrid_divider_mux
XMUX0_3 TAP6 TAP7 SEL0_3 BIT0 BITN0 VIN VSS umbrid_divider_mux
XMUX0_4 TAP8 TAP9 SEL0_4 BIT0 BITN0 VIN VSS umbrid_divider_mux
XMUX0_5 TAP10 TAP11 SEL0_5 BIT0 BITN0 VIN VSS umbrid_divider_mux
XMUX0_6 TAP12 TAP13 SEL0_6 BIT0 BITN0 VIN VSS umbrid_divider_mux
XMUX0_7 TAP14 TAP15 SEL0_7 BIT0 BITN0 VIN VSS umbrid_divider_mux
XMUX0_8 TAP16 TAP17 SEL0_8 BIT0 BITN0 VIN VSS umbrid_divider_mux
XMUX0_9 TAP18 TAP19 SEL0_9 BIT0 BITN0 VIN VSS umbrid_divider_mux
XMUX0_10 TAP20 TAP21 SEL0_10 BIT0 BITN0 VIN VSS umbrid_divider_mux
XMUX0_11 TAP22 TAP23 SEL0_11 BIT0 BITN0 VIN VSS umbrid_divider_mux
XMUX0_12 TAP24 TAP25 SEL0_12 BIT0 BITN0 VIN VSS umbrid_divider_mux
XMUX0_13 TAP26 TAP27 SEL0_13 BIT0 BITN0 VIN VSS umbrid_divider_mux
XMUX0_14 TAP28 TAP29 SEL0_14 BIT0 BITN0 VIN VSS umbrid_divider_mux
XMUX0_15 TAP30 TAP31 SEL0_15 BIT0 BITN0 VIN VSS umbrid_divider_mux
* level 1
XMUX1_0 SEL0_0 SEL0_1 SEL1_0 BIT1 BITN1 VIN VSS umbrid_divider_mux
XMUX1_1 SEL0_2 SEL0_3 SEL1_1 BIT1 BITN1 VIN VSS umbrid_divider_mux
XMUX1_2 SEL0_4 SEL0_5 SEL1_2 BIT1 BITN1 VIN VSS umbrid_divider_mux
XMUX1_3 SEL0_6 SEL0_7 SEL1_3 BIT1 BITN1 VIN VSS umbrid_divider_mux
XMUX1_4 SEL0_8 SEL0_9 SEL1_4 BIT1 BITN1 VIN VSS umbrid_divider_mux
XMUX1_5 SEL0_10 SEL0_11 SEL1_5 BIT1 BITN1 VIN VSS umbrid_divider_mux
XMUX1_6 SEL0_12 SEL0_13 SEL1_6 BIT1 BITN1 VIN VSS umbrid_divider_mux
XMUX1_7 SEL0_14 SEL0_15 SEL1_7 BIT1 BITN1 VIN VSS umbrid_divider_mux
* level 2
XMUX2_0 SEL1_0 SEL1_1 SEL2_0 BIT2 BITN2 VIN VSS umbrid_divider_mux
XMUX2_1 SEL1_2 SEL1_3 SEL2_1 BIT2 BITN2 VIN VSS umbrid_divider_mux
XMUX2_2 SEL1_4 SEL1_5 SEL2_2 BIT2 BITN2 VIN VSS umbrid_divider_mux
XMUX2_3 SEL1_6 SEL1_7 SEL2_3 BIT2 BITN2 VIN VSS umbrid_divider_mux
* level 3
XMUX3_0 SEL2_0 SEL2_1 SEL3_0 BIT3 BITN3 VIN VSS umbrid_divider_mux
XMUX3_1 SEL2_2 SEL2_3 SEL3_1 BIT3 BITN3 VIN VSS umbrid_divider_mux
* level 4
XMUX4_0 SEL3_0 SEL3_1 FB BIT4 BITN4 VIN VSS umbrid_divider_mux
.ends

.subckt umbrid_divider_mux A B Y SEL SELN VIN VSS
* nmos switches alone: a pmos well on VIN would couple supply ripple into the taps
XMNA A SELN Y VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNB B SEL Y VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends
