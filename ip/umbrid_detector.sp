.subckt umbrid_detector VIN VSS VDD18 SENSE VREF IBDET TRIM_D2 TRIM_D1 TRIM_D0 READY_HV_B DET

* sense string
* 2 um wide for 200 uA at 20 mA, lengths give tap k = 0.70*1.090^k of 12 kOhm
XRS0 tap0 VSS VSS sky130_fd_pr__res_high_po w=2 l=50.56
XRS1 tap1 tap0 VSS sky130_fd_pr__res_high_po w=2 l=3.43
XRS2 tap2 tap1 VSS sky130_fd_pr__res_high_po w=2 l=3.85
XRS3 tap3 tap2 VSS sky130_fd_pr__res_high_po w=2 l=4.31
XRS4 tap4 tap3 VSS sky130_fd_pr__res_high_po w=2 l=4.80
XRS5 tap5 tap4 VSS sky130_fd_pr__res_high_po w=2 l=5.35
XRS6 tap6 tap5 VSS sky130_fd_pr__res_high_po w=2 l=5.94
XRS7 SENSE tap6 VSS sky130_fd_pr__res_high_po w=2 l=6.59

* code inverters
* minimum size, static levels
XMPI0 d0b TRIM_D0 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNI0 d0b TRIM_D0 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPI1 d1b TRIM_D1 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNI1 d1b TRIM_D1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPI2 d2b TRIM_D2 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNI2 d2b TRIM_D2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* tap tree, bit 0
* carries no dc current, pmos twice as wide so taps near 3 V pass at 3.6 V
XMN00 sel01 d0b tap0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP00 sel01 TRIM_D0 tap0 VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN01 sel01 TRIM_D0 tap1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP01 sel01 d0b tap1 VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN02 sel23 d0b tap2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP02 sel23 TRIM_D0 tap2 VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN03 sel23 TRIM_D0 tap3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP03 sel23 d0b tap3 VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN04 sel45 d0b tap4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP04 sel45 TRIM_D0 tap4 VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN05 sel45 TRIM_D0 tap5 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP05 sel45 d0b tap5 VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN06 sel67 d0b tap6 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP06 sel67 TRIM_D0 tap6 VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN07 sel67 TRIM_D0 SENSE VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP07 sel67 d0b SENSE VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* tap tree, bit 1
XMN10 sel03 d1b sel01 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP10 sel03 TRIM_D1 sel01 VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN11 sel03 TRIM_D1 sel23 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP11 sel03 d1b sel23 VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN12 sel47 d1b sel45 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP12 sel47 TRIM_D1 sel45 VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN13 sel47 TRIM_D1 sel67 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP13 sel47 d1b sel67 VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* tap tree, bit 2
XMN20 tapsel d2b sel03 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP20 tapsel TRIM_D2 sel03 VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN21 tapsel TRIM_D2 sel47 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP21 tapsel d2b sel47 VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* two-section ripple filter
* about 0.23 and 0.2 us, short enough for DET by the tenth clock at ss_cold
* second section at three times the impedance so it hardly loads the first
XRF1 tapsel filt1 VSS sky130_fd_pr__res_high_po w=0.35 l=180.1
XCF1 filt1 VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XRF2 filt1 filt2 VSS sky130_fd_pr__res_high_po w=0.35 l=602.6
XCF2 filt2 VSS sky130_fd_pr__cap_mim_m3_1 w=12.8 l=12.8

* reference tap
* 1 MOhm total for 1.2 uA, cap matches the sense side's coupling from the tail
XRR1 VREF refmid VSS sky130_fd_pr__res_high_po w=0.35 l=502.1
XRR2 refmid VSS VSS sky130_fd_pr__res_high_po w=0.35 l=502.1
XCR refmid VSS sky130_fd_pr__cap_mim_m3_1 w=26 l=26

* bias and tail
* 2 uA each. l = 8 because at l = 2 the model's impact ionisation in the tail, near 3.8 V
* of Vsd at 5.5 V, raised its current well past the diode's at ff_hot
XMPB IBDET IBDET VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMPT tail IBDET VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58

* input pair in its own well
* W/L of 2 keeps the pair near strong inversion, which sets the hysteresis
XM1 left filt2 tail tail sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2 right refmid tail tail sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* hysteresis loads
* cross-coupled pair twice the diode, about 120 mV of hysteresis
XMN3 left left VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN3X left right VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN4 right right VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN4X right left VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* start hold
* Right is held at VSS while READY is low, so that the start's charging current leaves the latch
* released. The dummy on left keeps the two sides' loads alike.
XMNHOLD right READY_HV_B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNHOLDDUMMY left VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output stage
* mirrors the loads, 2 uA pull-up when asserted and no current when released
XMN5 mirp right VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP7 mirp mirp VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP8 cmpout mirp VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN6 cmpout left VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* weak sink from VDD18 holds cmpout low when the bias sink is off, so DET reads released
XMN9 cmpout VDD18 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* level shift to VDD18
* pmos twice the nmos for a threshold near mid-rail
XMPL detb cmpout VDD18 VDD18 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNL detb cmpout VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XINV detb VSS VSS VDD18 VDD18 DET sky130_fd_sc_hd__inv_1
.ends
