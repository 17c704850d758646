.subckt umbrid_levelup VIN VSS VDD18 IN OUT OUTB

* pull-down, gated by the logic rail too
* With VDD18 at 0 the rail device is off whatever IN does, so the pull-up holds pulled at VIN and
* OUT low. Nothing is stored, so the state does not depend on what came before.
XNIN pulled IN stack VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNRAIL stack VDD18 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* weak pull-up, on only against the pull-down while IN is high
* four in series at minimum width and the kit's longest bin, about 1 uA at 5 V
XPUP1 up1 VSS VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPUP2 up2 VSS up1 VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPUP3 up3 VSS up2 VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPUP4 pulled VSS up3 VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output inverters on VIN
XPOUT OUT pulled VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNOUT OUT pulled VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPOUTB OUTB OUT VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNOUTB OUTB OUT VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
