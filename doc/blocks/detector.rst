umbrid_detector
===============

The detector turns the replica current into a logic flag. The replica drain (SENSE) feeds a tapped res_high_po string to VSS, and the trim code selects which tap reaches a two-section RC filter. A PMOS-input comparator with cross-coupled NMOS loads holds the filtered tap against 0.6 V taken from VREF. Its output, in the VIN domain, is high when asserted and drives a g5v0d10v5 inverter on VDD18 followed by a sky130_fd_sc_hd__inv_1, whose output is DET. No switch carries the sense current, because the tap tree only charges the filter.

Ports
-----

========== ========= ===========================================================
Port       Level     Function
========== ========= ===========================================================
VIN        3.6-5.5 V Comparator, code inverters, tap tree wells
VSS        0 V       Ground
VDD18      1.8 V     Level shift and output inverter
SENSE      0-3.4 V   Replica drain, load current / 100
VREF       1.2 V     Reference, loaded by 1 MOhm
IBDET      VIN-1.3 V 2 uA sink in the bias block, taken by a PMOS diode
TRIM_D2    0 or VIN  Threshold code, MSB
TRIM_D1    0 or VIN  Threshold code
TRIM_D0    0 or VIN  Threshold code, LSB
READY_HV_B 0 or VIN  High while READY is low, holds the comparator released
DET        VDD18     High when the load is above the trip
========== ========= ===========================================================

Design
------

The string totals 15.36 kOhm. Tap k sits 0.70·1.0900^k of R_nom = 12 kOhm above VSS (8.40 to 15.36 kOhm), so a higher code trips at a lower load, and code 7 is SENSE itself. At 20 mA the top of the string reaches 3.1 V at tt and 3.4 V at ss_cold. Segments are 2 um wide. The tap tree is three levels of transmission gates (NMOS 1/0.5, PMOS 2/0.5) decoded by minimum g5v0d10v5 inverters on VIN.

The filter is a 180 kOhm resistor into 1.3 pF, then 600 kOhm into 0.33 pF, about 0.23 and 0.2 us. Scaling the second section's impedance up by three leaves the 1.8 MHz attenuation set by the product of the two time constants but removes most of the loading term, which shortens the step response. The reference tap is two 500 kOhm resistors with 1.4 pF at the midpoint.

The comparator tail is a 16/8 PMOS mirrored 1:1 from the 16/8 diode into IBDET, so it carries 2 uA. At L = 2 um the tail, with about 3.8 V across it at 5.5 V, carried 3.02 uA of drain and 0.78 uA of substrate current at ff_hot against 2.78 uA in its diode, a 1.37:1 mirror made by the model's impact ionisation. That term falls with the channel length, so both devices are 8 um long and four times as wide, which keeps their Vsg. The input pair (4/2) sits in its own well. Each load is a 2/2 diode with a 4/2 cross-coupled device, a ratio of two, which gives about ±60 mV of hysteresis around the tap. The output stage mirrors both loads. It draws 2 uA when asserted and nothing when released. A 0.42/20 NMOS with its gate on VDD18 holds the output low when IBDET sinks nothing, so an unbiased comparator reads as released. With VIN at 0 the output cannot rise above ground, so DET reads low as well.

While READY is low, READY_HV_B from the soft start holds the comparator's right-hand load node at VSS through a 1/0.5 NMOS. The latch is then released whatever the sense current, so the charging current of a start leaves no state in the hysteresis, and a load between the release and assert points reads as released once READY rises. A device of the same size with its gate at VSS sits on the left-hand node, so that both nodes carry the same load. With READY high the hold device is off with its gate at VSS. An unbiased or unpowered comparator still reads as released, since the hold only pulls toward the released state.

When the tap rises past VIN minus a threshold, the sense-side input device turns off and the reference side keeps the tail, so DET stays asserted up to 20 mA with no clamp.

Sizes
-----

============= ============================ ===================================
Device        Size                         Reason
============= ============================ ===================================
XRS0-XRS7     w 2, l 50.56 then 3.43-6.59  Tap ratios, 200 uA at 20 mA
XRF1, XCF1    w 0.35 l 180.1, 25x25        First section, about 0.23 us
XRF2, XCF2    w 0.35 l 602.6, 12.8x12.8    Second section, about 0.20 us
XRR1, XRR2    w 0.35 l 502.1 each          1 MOhm, 1.2 uA from VREF
XMPB, XMPT    16/8                         2 uA bias and tail, long against impact ionisation
XM1, XM2      4/2                          Input pair near strong inversion
XMN3, XMN4    2/2                          Diode loads
XMN3X, XMN4X  4/2                          Hysteresis ratio of two
XMN9          0.42/20                      Weak pull-down from VDD18
XMNHOLD       1/0.5                        Start hold from READY_HV_B
XMNHOLDDUMMY  1/0.5                        Matching load on the other node
============= ============================ ===================================

Measured figures
----------------

All figures are from the schematic with the detector_block testbench, run by signoff sim at each corner after the filter change. SENSE is driven through a PMOS mirror from VIN and the bias block is replaced by an NMOS mirror of a res_high_po reference. Load figures are the measured SENSE current times 100. The trips come from a ramp of 0.1 uA/us up and back down, because ngspice's DC sweep was seen to lose the comparator's state near each trip, so continuation gave no hysteresis at all. At that rate the filter lag reads each trip about 0.01 mA late.

=================================== ======= ======= =======
Figure                              tt      ss_cold ff_hot
=================================== ======= ======= =======
assert_ma (code 4)                  5.62    5.04    6.26
release_ma (code 4)                 4.50    4.14    4.88
hysteresis_ma (code 4)              1.13    0.90    1.38
assert_code0_ma                     7.93    7.12    8.82
hysteresis_code0_ma                 1.58    1.26    1.94
assert_code7_ma                     4.34    3.89    4.84
hysteresis_code7_ma                 0.88    0.71    1.08
det_delay_us (30 to 80 uA, code 4)  0.53    0.53    0.56
filter_atten_db (1.8 MHz)           18.1    20.8    15.5
iq_det_ua (0.1 mA load)             6.90    6.07    7.62
det_held_v (lowest DET, 10-20 mA)   1.80    1.62    1.98
det_vin0 (V)                        0.00    0.00    0.00
det_unbiased (V)                    0.00    0.00    0.00
=================================== ======= ======= =======

Five mismatch samples at tt, run with the earlier filter of 1.9 and 0.5 pF, gave hysteresis from 1.06 to 1.28 mA and an assert from 5.58 to 5.76 mA. The slow ramp makes both independent of the filter. iq_det_ua counts VIN, VREF and SENSE current. At ff_hot the stand-in sinks more than 2 uA, which raises it.

Start hold
----------

The start_band bench trims both codes at the corner's process, finds the trimmed assert and release points at the corner's temperature and supply with the trim's staircases, and starts the core from EN into a resistor that draws the load midway between them. It runs 1.6 ms without the clock and the counter and reads start_band_us, the longest time DET is high after READY rises, and the READY latch's distance from its rail. In the runs below (commit f88e4a0, extracted pass array) DET stayed low through the whole start as well.

===================== ======= ======= =======
Figure                tt      ss_cold ff_hot
===================== ======= ======= =======
detector_code         3       2       5
assert_ma             5.047   4.885   4.637
release_ma            3.830   3.812   3.352
load_ma               4.438   4.348   3.995
ready_us              565.9   699.8   470.1
start_band_us         0       0       0
latch_rail_v          2.5e-8  1.7e-8  1.4e-6
===================== ======= ======= =======

The bench costs about 40 s of one core for the trim and 65 s for the start at each corner. The hold device leaves the trips and the step's clock where they were. The trim bench at tt gave detector_assert from 4.44 to 5.01 mA and detector_hysteresis from 1.0 to 1.3 mA over its 20 samples. Against the first five samples of the same bench without the hold (commit 5641249), all ten asserts were equal, and two of the ten releases moved, by one and by three steps of 0.02 mA. The hold devices sit ahead of the comparator's output stage in the netlist, so the devices after them draw other mismatch values, and the runs do not separate that from the hold itself. The system bench at tt gave rise_clock 9 and 10 with det_delay_us of 0.943 and 0.966 against 0.942 and 0.965 without the hold. The detector_block bench reads det_start_held, the highest DET of the three codes with READY_HV_B at VIN and the sense current far above the trip, which was 3 nV at ss_cold_3v6.

Departures from the plan
------------------------

The sections are about 0.23 and 0.2 us rather than 0.25 to 0.3 us, and the filter attenuates 1.8 MHz by 15.5 to 20.8 dB rather than at least 20 dB. With the earlier 0.37 and 0.3 us sections, DET rose 1.44 us after the step that lands before a clock edge at ss_cold, and PWM_EN came at clock 11. The synchroniser samples on the falling edge, so PWM_EN comes by clock 10 only when DET is high within about 1.41 us of that step. The shorter filter brought it to 1.17 to 1.24 us at every corner while the divider still coupled ripple into fb, and to 0.84 to 0.90 us once the divider's code rail was filtered, with no false rise during the ripple run. The table gives the signoff sim runs of the system bench of 2026-12-23 with the extracted pass array and the filtered code rail.

=============================  =======  =======  =======
System bench                   tt       ss_cold  ff_hot
=============================  =======  =======  =======
detector code                  4        3        5
false_trips                    0        0        0
rise_clock, step before edge   10       10       10
rise_clock, step after edge    9        9        9
det_delay_us, before edge      0.86     0.90     0.86
det_delay_us, after edge       0.84     0.89     0.85
sense_min_v (ripple run)       0.45     0.52     0.40
vout_dev_mv                    4.3      4.7      7.7
=============================  =======  =======  =======

These figures come from signoff sim runs of the system bench (transistors and counter, nominal trim). SENSE stays above 0.40 V through the ripple run, so the replica is never cut off. Before the code rail was filtered, SENSE fell to 0.035 to 0.060 V and DET came 1.17 to 1.24 us after the steps in the same bench. The filter's attenuation is now below the plan's 20 dB at some crossings (see the corner crossings note), and the ripple run at the crossings shows whether that matters.

The comparator tail was kept at 2 uA. A 4 uA tail, tried in a step transient of the whole core at ss_cold, made no difference to the delay, which is set by the filter and the loop, not by the comparator.

The comparator asserts half its hysteresis above the 0.6 V tap, so code 4 asserts at 5.6 mA at tt instead of 5 mA. At ff_hot code 7 asserts at 4.84 mA, which is the end of the range for a 4.8 mA trim target before the replica's own error, which lowers the trip by 4 to 12%, is counted.
