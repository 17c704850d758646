.subckt umbrid_bias VIN VSS IBOTA IBBUF IBDET

* beta multiplier
XP1 ref_p ref_p VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=2 mult=2
XP2 ref_n ref_p deg VIN sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=16 mult=16
XR1 VIN deg VSS sky130_fd_pr__res_high_po w=0.35 l=47
XN1 ref_p ref_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=8 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XN2 ref_n ref_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=8 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* sink outputs
XN3 IBOTA ref_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=8 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XN4 IBBUF ref_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=8 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XN5 IBDET ref_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=8 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* start-up
XS1 kick VIN VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XS2 VIN kick VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS3 kick ref_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS4 ref_p kick ref_n VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends
