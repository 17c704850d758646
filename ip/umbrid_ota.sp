.subckt umbrid_ota VIN VSS VREF FB IBOTA OTA_OUT

* bias input and tail
XPD IBOTA IBOTA VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2 mult=2
XPT tail IBOTA VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=24 mult=24

* input pair
XPFB foldd FB tail tail sky130_fd_pr__pfet_g5v0d10v5 w=100 l=1 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
XPRF foldo VREF tail tail sky130_fd_pr__pfet_g5v0d10v5 w=100 l=1 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48

* folding sinks
XNSD foldd nbias VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=15 mult=15
XNSO foldo nbias VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=18 mult=18

* cascodes
XNCD mir ncas foldd VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XNCO OTA_OUT ncas foldo VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPMD pmd mir VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPMO pmo mir VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPCD mir pcas pmd VIN sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPCO OTA_OUT pcas pmo VIN sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* gain resistor
XRL VIN OTA_OUT VSS sky130_fd_pr__res_high_po w=0.35 l=815

* cascode and sink biases
XPB1 nbias IBOTA VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNB nbias nbias VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPB2 ncas IBOTA VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNC ncas ncas VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNB2 pcas nbias VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPC pcas pcas VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
