Current limit
=============

``umbrid_limit`` (``ip/umbrid_limit.sp``) limits the pass current by holding OTA_OUT up, and with it the pass gate, once the current of the limit replica passes a threshold taken from VREF. The limit replica is two units of the pass array (port ILIM) beside 398 pass units, so it carries about 1/199 of the load current. Its drain feeds a 5 kOhm res_high_po to VSS, and the limit amplifier compares the drain voltage with VREF. Below the threshold the amplifier's output devices are off with their gate at VSS and draw nothing from OTA_OUT. A gate clamp in the same cell bounds the first microseconds of a short, before the limit loop can act, by pulling GATE and OTA_OUT up once a third replica carries more than 3.5 times its share of the limit current.

Ports
-----

The port order is VIN VSS VREF ILIM IBLIM OTA_OUT GATE WELL.

==========  =========  ==============================================================
Port        Direction  Function
==========  =========  ==============================================================
VIN         supply     Input supply, wells, source of the output follower
VSS         ground     Ground, sense resistor return
VREF        input      1.2 V reference, one gate
ILIM        input      Limit replica drain, 1.2 V at the threshold
IBLIM       output     Bias diode, draws 1 uA through the bias block's IBLIM sink
OTA_OUT     output     Error amplifier output, held from below while the limit or the clamp acts
GATE        output     Pass gate, gate of the clamp replica, pulled up while the clamp acts
WELL        supply     Well of the PMOS whose drain is on GATE, the higher of VIN and VOUT
==========  =========  ==============================================================

Design
------

The threshold is 1.2 V across the sense resistor, about 240 uA of replica current. Because it comes from VREF and a res_high_po rather than from a threshold voltage, it moves only with the resistor's corner and temperature, the replica ratio and the amplifier's offset. The replica sees VIN - 1.2 V at the threshold, while the pass device sees VIN - 1.71 V at the limit point and VIN in a short. With L = 0.5 um the pass device therefore draws about 20 % more current in a short than at the limit point, which is why the limit is set near 46 mA at tt, in the lower half of the window of 30 to 68 mA.

The amplifier is a PMOS pair with 0.5 MOhm of res_high_po in each source, biased by a 1 uA tail mirrored from IBLIM. ILIM drives the device whose current is mirrored 1:2 into the pull-down of the output node (drive), and VREF drives the device whose current is mirrored 1:2 twice into its pull-up. Below the threshold the pull-down wins, drive rests at VSS and neither output device carries current. Above it drive rises. The degeneration lowers the pair's transconductance to about 1 uS, so that 1.3 pF of MIM capacitance on drive sets the dominant pole of the limit loop.

Drive is the gate of an NMOS follower from VIN to OTA_OUT. While the limit acts, the follower sources what the error amplifier sinks (up to about 22 uA at ff_hot) and holds OTA_OUT, so the buffer and the pass gate follow drive. The follower makes OTA_OUT a low-impedance node in the limit loop, so the loop does not depend on the error amplifier's output pole or its compensation. Below the threshold drive stays within 50 mV of VSS while OTA_OUT is at least 0.9 V, so the follower is held off with a negative Vgs and leaks far less than the 73 nA that would move Vout by 0.5 mV at ff_hot.

In a short the error amplifier is overdriven (fb near 0 V) and sinks its full current, but OTA_OUT is held at the level that gives the limit current, not at a rail. When the short is removed, Vout charges at the limit current, about 10 mV/us into 4.7 uF. The error amplifier takes over as fb comes within its linear range, with OTA_OUT already close to its regulating level, so no windup remains to unwind and Vout settles without overshoot.

The limit acts only after drive has slewed from VSS to the follower's threshold above OTA_OUT, at about 1.6 V/us from the 2 uA of the output mirrors into 1.3 pF. In a hard short the output capacitor's ESR drops Vout by about a volt at once, the error amplifier pulls OTA_OUT down at up to 200 V/us, and the buffer's follower takes the gate down within about 10 ns. Without a faster path the pass array drew 0.5 to 1 A for about 2 us before the limit settled. A device at the follower's gate and source (XNGATE, a quarter of its width) also carries drive's current into the pull-up mirror below, so the limit loop pulls GATE as well as OTA_OUT. It conducts only when the follower does, and adds nothing below the threshold.

Gate clamp
----------

The clamp bounds the gate's fall directly. XPCLAMP is one unit of the pass array's size, with its gate on GATE and its source on VIN, so it carries 1/398 of the pass current. Its drain (excess) meets a cascoded sink of 400 uA, 160 copies of twice the 1 uA bias, which is 160 mA in the array, 3.5 times the limit at tt. Below that current the sink is in triode and holds excess near VSS, and no current flows in the pull-up. Above it, excess rises and turns on XNPULL, whose current a PMOS mirror repeats 20 times onto GATE (XPGATE) and 4 times onto OTA_OUT (XPOTA). The current into OTA_OUT outweighs the error amplifier's sink and turns the buffer's follower off, and the current into GATE holds the gate while the follower still conducts. The clamp is thus a Vsg clamp referenced to VIN by the replica's characteristic at the sink current. Once drive has risen, the limit loop takes OTA_OUT back and the replica falls below the sink, which leaves the clamp off.

Three choices set how soon and at what current the clamp acts. The replica is a full 10 um unit, because a 4 um unit carried up to four times its share at ff_hot. The sink's units are narrow and short, and a cascode separates their drains from excess, so that excess swings with a small capacitance. A diode under XNPULL (XNFOOT) raises its threshold to about two NMOS thresholds, so that the sink and its cascode are saturated before the pull-up conducts. Without it the clamp held about twice the limit at ff_hot. XNCLAMPREST, a 0.42/20 device with its gate on VIN, holds excess at VSS when the bias is off.

In a short the clamp holds 140 to 150 mA after its first overshoot, 2.8 to 3.3 times the limit at the same corner, and the limit loop settles the current about 2 us later. The clamp's level lies far above the pass current at 20 mA. With the pass device in triode, as in the headroom bench's overdriven core, the limit replica acts before the clamp, and the gate-headroom row is run without the limit block. At 20 mA the clamp replica carries about 50 uA, an eighth of the sink, and excess rests within 0.1 V of VSS.

Sizes
-----

==================  ==========================  ==========================================================
Device              Size                        Reason
==================  ==========================  ==========================================================
XRSENSE             res_high_po w 2, l 29       5 kOhm, 1.2 V at about 240 uA, 2 um for matching and current
XPBIAS, XPTAIL      4/4                         1:1 copy of the 1 uA of IBLIM
XRDSENSE, XRDREF    res_high_po w 0.35, l 500   0.5 MOhm each, pair gm near 1 uS
XPSENSE, XPREF      4/2                         0.6 V of tail headroom at 3.6 V and ss_cold
XNDOWN, XNUP        2/4                         Long L, a 0.1 uA mirror error moves the threshold about 4 %
XNDOWNOUT, XPUPOUT  2/4 and 4/4, two units      1:2 into drive, 2 uA of slew current
XNUPOUT, XPMIRROR   2/4, 4/4                    Folds the VREF side up to VIN
XCC                 MIM 25 by 25 um             About 1.3 pF, crossover near 1 MHz in a short
XNOUT               8/0.5                       0.6 V below VIN at ff_hot with twice the present OTA sink
XNGATE              2/0.5                       A quarter of XNOUT, at its gate and source
XPCLAMP             10/0.5                      One pass unit, 1/398 of the array
XPCOPY              4/4, two units              2 uA, twice the bias
XNCLAMPBIAS         0.5/1                       Sink diode
XNCASCODEBIAS       0.5/1                       Cascode gate one diode above the sink's
XNCLAMPSINK         0.5/1, 160 units            400 uA, narrow for a small drain capacitance
XNCASCODE           4/0.5                       Keeps the sink's drains off excess
XNCLAMPREST         0.42/20                     Holds excess at VSS with the bias off
XNPULL, XNFOOT      16/0.5                      Pull-up threshold near two NMOS thresholds
XPPULL              2/0.5                       Mirror diode
XPGATE              40/0.5                      1:20 onto GATE, several mA against the follower
XPOTA               8/0.5                       1:4 onto OTA_OUT
==================  ==========================  ==========================================================

Measured figures
----------------

All figures are schematic simulations of the whole core (blocks as schematics with their wire loads, the pass array as its 398, 4 and 2 unit schematic) by ``signoff sim --schematic`` at commit a4583fe. Each bench trims the Vout code at 25 C and 5.0 V with ``trim_vout_only`` (codes 15, 16 and 15) and then runs at the corner's temperature and supply, without the clock and the counter.

=================================================  ==============  ==============  ==============
Figure                                             tt              ss_cold         ff_hot
=================================================  ==============  ==============  ==============
limit_ma at the corner's supply                    46.30 (5.0 V)   41.18 (3.6 V)   51.69 (5.5 V)
limit_ma at the other supply end                   45.40 (3.6 V)   42.06 (5.5 V)   49.94 (3.6 V)
short_circuit input_ma, settled                    55.58           50.71           62.28
short_circuit input_peak_ma                        847             302             1033
short_circuit ringing_decay                        7.0e-7          3.3e-4          4.0e-3
short_circuit recovery_us                          169.3           187.4           152.7
short_circuit overshoot_pct                        0.0002          0.0000          0.0002
limit_quiet vout_difference_mv, 20 mA              0.00004         0.00006         0.0003
limit_quiet vout_difference_mv, step to 20 mA      0.008           0.092           0.020
limit_curve short_load_ma (0.1 Ohm)                54.97           50.23           61.58
=================================================  ==============  ==============  ==============

limit_ma is the load at which Vout falls to 1.71 V, found by bisecting a resistive load's conductance (a current sink past the limit has no operating point). The short_circuit bench holds 1 mA, closes a 0.1 Ohm short at 20 us through a bench switch, opens it at 120 us and runs 1.3 ms more. Its input_ma is the mean VIN current over the last 10 us of the short, ringing_decay is the peak-to-peak over those 10 us divided by that over the first 10 us after the current comes within 25 % of its final value, and the run fails if the last peak-to-peak exceeds 1 % of the current. recovery_us is the time after release until Vout stays within 1 % of its value at the end of the run. The limit_quiet bench runs Vout at 20 mA and a step from 0.1 to 20 mA in 100 ns with the limit block in place, then again with its instance left out of the core, and compares the two on a 5 ns grid. limit_curve writes ``limit_curve.csv`` (load, Vout and VIN current from open to 0.1 Ohm) in its run folder, and no row reads it.

The benches take 10 to 14 s (current_limit), 31 to 39 s (short_circuit), 23 to 25 s (limit_quiet) and 14 to 24 s (limit_curve, commit 92dccca) of one core per corner.

An AC run outside the benches, with a voltage source between drive and the follower's gate in a 0.1 Ohm short, gave a limit loop crossover of 0.96 to 1.17 MHz with 75 to 77 degrees of phase margin and 34 to 49 dB of DC loop gain, at each corner at both ends of the supply (tt at 5.0 and 3.6 V). With the error amplifier's currents doubled, or 1 pF more from OTA_OUT to VIN, the same run at ss_cold and ff_hot moved the margin by less than 3 degrees and the limit point by less than 0.2 mA.

With the gate clamp
-------------------

These figures are ``signoff sim`` runs at commits f88e4a0 and 742949c with the extracted pass array and every other block from its schematic, each bench trimming the Vout code as above.

=================================================  ==============  ==============  ==============
Figure                                             tt              ss_cold         ff_hot
=================================================  ==============  ==============  ==============
short_circuit loaded_peak_ma (short from 20 mA)    268.5           217.7           235.4
short_circuit enable_peak_ma (EN into a short)     136.9           102.6           131.0
short_circuit input_ma, settled                    55.68           50.83           62.23
short_circuit recovery_us                          169.5           187.4           153.3
current_limit limit_ma at the corner's supply      46.25 (5.0 V)   41.16 (3.6 V)   51.49 (5.5 V)
current_limit limit_ma at the other supply end     45.37 (3.6 V)   42.03 (5.5 V)   49.86 (3.6 V)
current_limit limit_3v2_ma                         44.84           40.72           49.22
limit_quiet vout_difference_mv, 20 mA              0.0006          0.0003          0.104
limit_quiet vout_difference_mv, step to 20 mA      0.012           0.015           0.114
=================================================  ==============  ==============  ==============

short_peak is the larger of the two peaks. The short from 20 mA closes as a conductance ramped over 10 ns and is read for 30 us, and the start runs for 100 us after EN rises into a standing 0.1 Ohm short, both with a 5 ns step limit. The peak from 20 mA comes about 10 ns after the short closes, before the clamp has turned the gate, and the clamp then holds the array near 140 mA at tt and 150 mA at ff_hot (scratch runs of the same transient) until the limit loop takes over about 2 us later. The start into a short stays below the clamp's level, so the clamp does not act in it. The short from 1 mA keeps the bench switch. Its input_peak_ma, which no row reads, was 462 to 494 mA, and with the same switch the short from 20 mA had shown a spike of 603 mA for one 10 ps step (Design failures, "Switch spike in the short's peak current"). The two added transients cost about 55 s of one core at tt, 21 s for the short from 20 mA and 35 s for the start.

At ff_hot the clamp's mirror leaks into GATE. Its diode rests about 0.37 V below VIN with only the pull device's leakage in it, and an ammeter in XPGATE's drain read 42 nA at 20 mA in a scratch operating point, which moves Vout by 0.10 mV against 0.0003 mV before the clamp. A 0.42/20 PMOS from the diode's node to VIN, gate at VSS, cut that to 0.1 nA in the same run but raised the peak from 20 mA by about 7 mA at tt (275 mA in a scratch transient), so it was left out.

current_limit finds each point as an operating point solved afresh. At ss_cold and 5.5 V three points of the bisection landed on the unstarted state, with PASS_RUN low and Vout at 0, and were solved again from a fresh parse of the deck. The limit at 3.2 V, above the lockout's rising threshold, is 1.1 to 1.3 % below that at 3.6 V.

Effect on the other rows
------------------------

The block adds 3.1 uA at 0.1 mA, 3.6 V and tt (quiescent bench 69.0 uA against 65.9 uA without it), of which 1 uA is the bias diode, 1 uA the tail and 1 uA the limit replica into the sense resistor. Against the same benches at the commit before the block (138c54b, 400 pass units), the worst phase margin fell by 0.4 degrees to 68.7 at tt and 62.8 at ss_cold (78.1 at ff_hot), and the PSRR at 1.8 MHz by 0.4 dB to 65.3 and 65.5 dB (64.8 dB at ff_hot). The load_step bench at tt gave a step of 3.705 mV against 3.701 mV and the same settling time of 4.17 us.

The headroom bench's overdriven core runs the pass device in triode far past 20 mA, where the limit, and now the clamp, would take the gate over, so it leaves the limit block out and gate_headroom reads the error amplifier and buffer alone (1.025 V at ss_cold). With the limit block left in, the same overdriven core at ss_cold held the gate at 2.115 V (margin 0.127 V), the level of the limit's threshold as before the clamp, because the limit replica acts first there.

The clamp adds 2 uA of bias to the quiescent current, and its replica about 0.25 uA at 0.1 mA of load. The quiescent bench was not run with the clamp.

Planted fault
-------------

``tests/faults/limit_sense_tenth.patch`` types the sense resistor's length as 2.9 for 29. Applied to a copy at commit a4583fe, the current_limit bench read 339 and 315 mA at tt, 268 and 308 mA at ss_cold and 371 and 355 mA at ff_hot (schematic), and the current_limit row missed at every corner.

With the gate clamp in place the same fault reads 127.9 and 123.0 mA at tt (commit 742949c, extracted pass array), because the clamp then sets the load at which Vout falls to 1.71 V, and the current_limit row still misses.
