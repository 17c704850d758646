.subckt umbrid_bias VIN VSS IBOTA IBBUF IBDET

* beta multiplier, K = 8
XP1 ref_p ref_p VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=2 mult=2
XP2 p2 ref_p deg VIN sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=16 mult=16
XP2C casc pcas p2 VIN sky130_fd_pr__pfet_g5v0d10v5 w=40 l=4 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16 m=2 mult=2
XR1 VIN deg VSS sky130_fd_pr__res_high_po w=0.35 l=40
XN1C ref_p casc n1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=2 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16
XN1 n1 ref_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=8 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XN2C casc casc ref_n VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=2 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16
XN2 ref_n ref_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=8 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* pmos cascode bias, two diodes at the density of XP1 so that p2 sits near ref_p
XPA pa pa VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPB pcas pcas pa VIN sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XNP pcas ref_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* cascoded sink outputs
XN3C IBOTA casc s_ota VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=2 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16
XN3 s_ota ref_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=8 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XN4C IBBUF casc s_buf VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=2 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16
XN4 s_buf ref_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=8 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XN5C IBDET casc s_det VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=2 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16
XN5 s_det ref_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=8 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* start-up
XS1 kick VIN VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XS2 VIN kick VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS3 kick ref_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS4 ref_p kick casc VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends
