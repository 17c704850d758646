.subckt umbrid_buffer VIN VSS PASS_RUN OTA_OUT GATE IBBUF
* bias input, 2 uA from the bias sink
XMDIODE IBBUF IBBUF VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* pull-up source, 6 x 2 uA = 12 uA, long L for output resistance
XMSOURCE1 GATE IBBUF VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSOURCE2 GATE IBBUF VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSOURCE3 GATE IBBUF VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSOURCE4 GATE IBBUF VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSOURCE5 GATE IBBUF VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSOURCE6 GATE IBBUF VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* follower, body on its own source in its own well so there is no body effect
* 40 um keeps it near weak inversion: gm above 110 uS at 12 uA
XMFOLLOW VSS OTA_OUT GATE GATE sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74

* pass gate held at VIN until the soft start lets the pass run
* small, since it carries only the pass gate's leakage once the gate is up
XMOFF GATE PASS_RUN VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* OTA_OUT held at VIN too, so that the follower cannot pull the gate down while the bias is up;
* it outweighs the ota's largest sink current many times
XMOFFOTA OTA_OUT PASS_RUN VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends
