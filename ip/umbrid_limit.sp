.subckt umbrid_limit VIN VSS VREF ILIM IBLIM OTA_OUT GATE WELL

* limit sense resistor
* 5 kOhm reaches VREF at about 240 uA of limit replica current, near 46 mA of load at tt
XRSENSE ILIM VSS VSS sky130_fd_pr__res_high_po w=2 l=29

* bias and tail
* 4/4 so that the 1:1 tail copies the 1 uA of IBLIM closely
XPBIAS IBLIM IBLIM VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPTAIL tail IBLIM VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* degenerated input pair
* 0.5 MOhm in each source brings the pair's gm near 1 uS, so that about 1 pF compensates the loop
XRDSENSE tail source_sense tail sky130_fd_pr__res_high_po w=0.35 l=500
XRDREF tail source_ref tail sky130_fd_pr__res_high_po w=0.35 l=500
* 4/2 leaves the tail 0.6 V of headroom at 3.6 V and ss_cold with both gates at 1.2 V
XPSENSE down ILIM source_sense tail sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPREF up VREF source_ref tail sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* output mirrors, 1:2 on both sides
* below the threshold the pull-down wins and drive rests at VSS with no current in either output device
* long l for matching at 1 uA, since a mirror error of 0.1 uA moves the threshold by about 4 %
XNDOWN down down VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNDOWNOUT drive down VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2
XNUP up up VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNUPOUT mirror up VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPMIRROR mirror mirror VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPUPOUT drive mirror VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2 mult=2

* compensation
* about 1.3 pF puts the crossover near 1 MHz in a short with 75 degrees of margin
XCC drive VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25

* output follower
* holds OTA_OUT from below once drive rises, and is off with its gate at VSS otherwise
* 8 um leaves 0.6 V below VIN at ff_hot with twice the OTA's present sink current
XNOUT VIN drive OTA_OUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* a quarter of the follower at its gate and source, so that both conduct together, with its
* current mirrored onto GATE and OTA_OUT
XNGATE pull drive OTA_OUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* gate clamp replica
* one pass unit, 1/398 of the array, so that 400 uA here is 160 mA in the array, 3.5 times the limit
* a 4 um unit carried up to four times its share at ff_hot
XPCLAMP excess GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* clamp sink, 160 copies of twice the bias
XPCOPY cascode_bias IBLIM VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2 mult=2
XNCASCODEBIAS cascode_bias cascode_bias clamp_bias VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNCLAMPBIAS clamp_bias clamp_bias VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* narrow and short, since the drains' capacitance at excess sets how soon the clamp acts
XNCLAMPSINK sink clamp_bias VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=160 mult=160
XNCASCODE excess cascode_bias sink VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* holds excess at VSS with the bias off, where the sink no longer does
XNCLAMPREST excess VIN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* pull-up mirror
* The foot raises the pull device's threshold, so that the sink is saturated before it conducts.
* Without it the clamp held about twice the limit at ff_hot.
XNPULL pull excess foot VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XNFOOT foot foot VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XPPULL pull pull VIN WELL sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* body on WELL: with VIN collapsed below VOUT, pull goes to WELL (XPPULLOFF), so that XPGATE stays off rather than draining
* GATE into VIN (its source side is then GATE); off with VIN at WELL, l=2 for a small leak into pull
XPPULLOFF pull VIN WELL WELL sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1:20 onto GATE, several mA against the buffer's follower while OTA_OUT is still low
XPGATE GATE pull VIN WELL sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
* 1:4 onto OTA_OUT, which outweighs the ota's sink and turns the follower off
XPOTA OTA_OUT pull VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends
