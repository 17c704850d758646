.subckt umbrid_pass VIN GATE VOUT SENSE
* pass array, 400 units of 10 um
XMPASS VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=400 mult=400
* replica, 4 units for N = 100
XMREPLICA SENSE GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=4 mult=4
.ends
