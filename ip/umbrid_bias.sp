.subckt umbrid_bias VIN VSS EN_HV EN_HV_B IBOTA IBBUF IBDET IBRAIL IBLIM IBSS

* beta multiplier, K = 8
* 2 uA near the current density of the ota input pair, so gm1 tracks 1/R
XP1 ref_p ref_p VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=2 mult=2
* eight times XP1, ln 8 keeps the current's offset sensitivity low
XP2 p2 ref_p deg VIN sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=16 mult=16
* l = 4 because the model's impact ionisation at l = 2 pulled the current 8% at -40 C and 5.5 V
XP2C casc pcas p2 VIN sky130_fd_pr__pfet_g5v0d10v5 w=40 l=4 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16 m=2 mult=2
* 40 kOhm of the ota's own gain resistor type sets 2 uA
XR1 VIN deg VSS sky130_fd_pr__res_high_po w=0.35 l=40
* wide cascodes to keep casc low for headroom at 3.6 V
XN1C ref_p casc n1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=2 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16
* 160 um2 for matching of the mirror
XN1 n1 ref_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=8 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XN2C casc casc ref_n VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=2 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16
XN2 ref_n ref_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=8 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* pmos cascode bias
* two diodes at the density of XP1 at 0.4 uA, so that p2 sits near ref_p at any VIN
XPA pa pa VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPB pcas pcas pa VIN sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 0.4 uA sink
XNP pcas ref_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* cascoded sink outputs
* copies of XN2C and XN2, 2 uA each
XN3C IBOTA casc s_ota VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=2 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16
XN3 s_ota ref_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=8 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XN4C IBBUF casc s_buf VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=2 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16
XN4 s_buf ref_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=8 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XN5C IBDET casc s_det VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=2 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16
XN5 s_det ref_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=8 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* half copies, 1 uA each, for the code rail, the current limit and the soft start
XN6C IBRAIL casc s_rail VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XN6 s_rail ref_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=8 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XN7C IBLIM casc s_lim VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XN7 s_lim ref_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=8 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XN8C IBSS casc s_ss VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XN8 s_ss ref_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=8 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* shutdown
* both mirror rails clamped to the zero state, where neither clamp carries current, so both are small
XOFFP ref_p EN_HV VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XOFFN ref_n EN_HV_B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Each user's bias line is pulled to VIN as well. Left to itself, the ota's filtered mirror gate
* rose in subthreshold and its tail still drew 130 nA 40 us into shutdown.
* minimum size, since each holds only a diode that is off
XOFFOTA IBOTA EN_HV VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XOFFBUF IBBUF EN_HV VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XOFFDET IBDET EN_HV VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XOFFRAIL IBRAIL EN_HV VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XOFFLIM IBLIM EN_HV VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XOFFSS IBSS EN_HV VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* start-up
* holds kick at VIN in shutdown; with EN high it is off, and kick rests high on its leakage and on XS2
* until the core runs, so the start-up holds no static current
XS1 kick EN_HV VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* about 50 fF gate capacitance couples kick to VIN during a fast ramp
XS2 VIN kick VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* sinks up to 0.4 uA once running, far above the leakage of XS1
XS3 kick ref_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* injectors: pull ref_p down and open XP2C, which has no current of its own in the zero state
XS4 ref_p kick inject VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS5 pcas kick inject VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* opens the injectors' path with EN_HV, so that a high kick draws nothing against XOFFP in shutdown
XS6 inject EN_HV VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends
