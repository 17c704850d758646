.subckt umbrid_pass VIN GATE VOUT SENSE ILIM WELL
* bodies on WELL, the higher of VIN and VOUT, so that no drain forward-biases into the well
* pass array, 398 units of 10 um
XMPASS VOUT GATE VIN WELL sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=398 mult=398
* replica, 4 units for N = 100
XMREPLICA SENSE GATE VIN WELL sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=4 mult=4
* limit replica, 2 units for a ratio near 200
XMLIMIT ILIM GATE VIN WELL sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=2 mult=2
.ends
