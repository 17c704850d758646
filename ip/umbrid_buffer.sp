.subckt umbrid_buffer VIN VSS PASS_RUN OTA_OUT GATE IBBUF VOUT WELL
* bias input, 2 uA from the bias sink
XMDIODE IBBUF IBBUF VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* pull-up source, 6 x 2 uA = 12 uA, long L for output resistance
* wells on WELL, since their drains on GATE may sit above a collapsed VIN
XMSOURCE1 GATE IBBUF VIN WELL sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSOURCE2 GATE IBBUF VIN WELL sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSOURCE3 GATE IBBUF VIN WELL sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSOURCE4 GATE IBBUF VIN WELL sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSOURCE5 GATE IBBUF VIN WELL sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSOURCE6 GATE IBBUF VIN WELL sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* follower, body on its own source in its own well so there is no body effect
* 40 um keeps it near weak inversion: gm above 110 uS at 12 uA
XMFOLLOW SINK OTA_OUT GATE GATE sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
* opens the follower's path to VSS unless the pass runs, since OTA_OUT sits near VIN and a gate
* held above a collapsed VIN would otherwise be sunk; about 0.1 kOhm at the lowest VIN
XMRUN SINK PASS_RUN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16

* pass gate held at WELL until the soft start lets the pass run
* small, since it carries only the pass gate's leakage once the gate is up
XMOFF GATE PASS_RUN WELL WELL sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* OTA_OUT held at VIN too, so that the follower cannot pull the gate down while the bias is up;
* it outweighs the ota's largest sink current many times. It stays on VIN, because OTA_OUT
* is a drain of the ota's VIN wells and would forward-bias them from WELL
XMOFFOTA OTA_OUT PASS_RUN VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* well switch, WELL to the higher of VIN and VOUT
* the VIN side below 1.8 kOhm at 3.6 V at any corner, so that WELL follows VIN ripple
XMWELLIN WELL VOUT VIN WELL sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMWELLOUT WELL VIN VOUT WELL sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* WELL also held at VIN while the pass runs, since the pair leaves it to junction leakage
* with VOUT within a threshold of VIN; the inverter on WELL keeps the switch off once VIN has gone
XMWELLRUN WELL RUN_B VIN WELL sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMRUNUP RUN_B PASS_RUN WELL WELL sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRUNDOWN RUN_B PASS_RUN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
