.subckt umbrid_ota VIN VSS VREF SS FB IBOTA OTA_OUT

* bias input and tail
* 2 uA from the bias sink, long l for a mirror that matches in strong inversion
XPD IBOTA IBOTA VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2 mult=2
* 24 uA tail
XPT tail pgate VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=24 mult=24

* gate line filter
* the bias sink current carries supply ripple, which the 12:1 tail mirror would multiply, so the
* sources take their gate through 0.3 MOhm into their own 1.5 pF to VIN, a pole near 0.35 MHz
XRG IBOTA pgate VIN sky130_fd_pr__res_high_po w=0.35 l=300

* input pair
* 12 uA each at the bias core's density gives gm1 of 210 to 230 uS
XPFB foldd FB tail tail sky130_fd_pr__pfet_g5v0d10v5 w=100 l=1 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
XPRF foldo VREF tail tail sky130_fd_pr__pfet_g5v0d10v5 w=100 l=1 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
* soft-start input, so that fb follows the lower of SS and VREF
* half again the size of XPRF, so that fb sits a few tens of mV below SS while SS leads, and an
* output at the start of the ramp, with fb and SS both at 0, holds the pass off
XPSS foldo SS tail tail sky130_fd_pr__pfet_g5v0d10v5 w=150 l=1 nf=15 ad=21.75 as=26.1 pd=154.35 ps=185.22

* folding sinks
* 15 uA, 3 uA above the input device
XNSD foldd nbias VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=15 mult=15
* three units more than XNSD carry the gain resistor's current, which cancels most of its offset
XNSO foldo nbias VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=18 mult=18

* cascodes and mirror load
* 3 to 6 uA at low overdrive, so the output keeps its gain down to 0.5 V
XNCD mir ncas foldd VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XNCO OTA_OUT ncas foldo VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* 3 uA mirror
XPMD pmd mir VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPMO pmo mir VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPCD mir pcas pmd VIN sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPCO OTA_OUT pcas pmo VIN sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* gain resistor
* 0.82 MOhm for 44 dB with gm1, same type and width as the bias resistor
* over an n-well on VIN, so that its own capacitance ties OTA_OUT to VIN rather than to ground
XRL VIN OTA_OUT VIN sky130_fd_pr__res_high_po w=0.35 l=815

* cascode and sink biases
* 1 uA each
XPB1 nbias pgate VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNB nbias nbias VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPB2 ncas pgate VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* narrow and long to sit 0.2 V above the cascodes' gate voltage
XNC ncas ncas VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNB2 pcas nbias VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* narrow and long so the mirror keeps 0.25 V or more across it
XPC pcas pcas VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
