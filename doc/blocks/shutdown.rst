Enable, level shifter and shutdown
==================================

The macro runs while EN is high and is shut down while EN is low. EN is a VDD18-level input. ``umbrid_levelup`` (``ip/umbrid_levelup.sp``) shifts it up to VIN as EN_HV (high is on) and its complement EN_HV_B, and those two nets stop the bias block, hold the pass gate at VIN and restart the bias block's start-up when EN rises.

Level shifter
-------------

The shifter is not a latch. The node pulled is taken low by two NMOS in series, one gated by IN and one by VDD18, against a weak pull-up of four minimum-width PMOS of L = 20 um in series with their gates at VSS. Two static inverters on VIN follow it, so OUT is high when IN is high and OUTB is its complement. With IN low, the pull-down is off and nothing draws current. With IN high, the pull-up's current flows through the pull-down, which is the cell's only static current.

While VDD18 is down, the rail device is off whatever IN does, so pulled sits at VIN and OUT is low. The cell stores nothing, so a VIN that rises before VDD18 leaves the macro shut down, and VDD18 falling with EN high shuts it down too. The same cell is to be instanced for TEST1 and TEST0.

=====  =========  ===========================================================
Port   Direction  Function
=====  =========  ===========================================================
VIN    supply     Input supply, wells, pull-up and output inverters
VSS    ground     Ground
VDD18  input      Logic rail, gate of the rail device only
IN     input      VDD18-level bit, gate only
OUT    output     IN at VIN level, low while VDD18 is down
OUTB   output     Complement of OUT
=====  =========  ===========================================================

The table was read from a scratch deck of the cell alone with 20 fF on each output and IN driven through 1 kOhm (schematic, at the state of commit 6d8cc56). The pull-up current is the cell's draw from VIN with IN high. The delays are from IN crossing 0.9 V to OUT crossing 1.8 V.

=======================  ==========  ==========  ==========  ===========
Figure                   tt, 5.0 V   tt, 3.6 V   ss_cold     ff_hot
=======================  ==========  ==========  ==========  ===========
Current with IN high     1.03 uA     0.49 uA     0.54 uA     1.09 uA
Current with IN low      29 pA       19 pA       11 pA       4.5 nA
OUT rise delay           1.8 ns      2.2 ns      2.5 ns      1.5 ns
OUT fall delay           13 ns       16 ns       14 ns       15 ns
=======================  ==========  ==========  ==========  ===========

Shutdown
--------

With EN_HV low, the bias block clamps ref_p to VIN and ref_n to VSS, so the beta multiplier, its cascode bias and every sink are off. Each of its six output lines (IBOTA, IBBUF, IBDET, IBRAIL, IBLIM, IBSS) is pulled to VIN as well, which turns off the user's mirror at once. Without these pull-ups the OTA's filtered mirror gate rose only in subthreshold, and the OTA still drew 130 nA from VIN 40 us into shutdown (see the failure log). None of the clamps carries current in either state, because the devices that they hold are off.

PASS_RUN is low in shutdown, so the buffer holds the pass gate at WELL through a 4/0.5 PMOS and opens the follower's path to VSS. WELL is VIN while the output is below it, so the pass array is off. OTA_OUT returns to VIN through the OTA's gain resistor, so the follower is off as well. The detector's tail has no current, its weak VDD18-gated sink holds the comparator output low, and DET reads low. The divider's code rail, the current limit and the detector are left without bias. The output discharges through the divider and the load.

Restart on EN
-------------

The start-up's kick node used to rest high only on the leakage of an off PMOS (XS1), so a core released at a static VIN waited for leakage to charge it (design review case P1). XS1 now takes its gate from EN_HV. In shutdown it holds kick at VIN, and with EN high it is off, as before. The two injectors share a source device (XS6) gated by EN_HV, so a high kick draws nothing against the ref_p clamp in shutdown. When EN rises, the clamps release and XS6 turns on while kick is still at VIN, so the injectors start the core at once. XS3 then pulls kick to VSS and the injectors are off, as after a VIN ramp. The start-up holds no static current in either state.

Benches and rows
----------------

The shutdown bench (``benches/shutdown.sp``) runs the whole core with the nominal codes (no trim code bears on shutdown), EN low through 1 kOhm, VDD18 up and an 18 kOhm load, which is 0.1 mA at 1.8 V and holds the output at 0 V once it is off. The run starts from the operating point with EN low, the state at the end of an unbounded shutdown with the output discharged. A 100 us transient follows, and the VIN current is averaged over its last 50 us. It also prints the pass gate, VOUT, DET and EN_HV at the end.

The startup bench holds two more copies of the bias block with their real loads and a level shifter each, at a static VIN from t = 0, with EN low until 50 us. One copy starts from the running state (kick at 0 V, ref_n and ref_p at their operating values) and the other from the DC shutdown state. Every node that moves in shutdown is clamped or driven within a microsecond, so a 50 us hold brings the running copy into its shutdown state, and the two copies then agree. A node left to leakage would instead keep the running copy's state, which is the case that delayed the restart by milliseconds. The bias outputs are read 20 us after EN rises, as bias_ratio reads them, and enable_ratio is the copy further from 1. The bench integrates with Gear's method (see the failure log).

=========================  ==========================  ===========================
Row                        Figure                      Limit
=========================  ==========================  ===========================
shutdown_current           shutdown.shutdown_ua        at most 1 uA, tt and ss_cold
shutdown_current_hot       shutdown.shutdown_ua        at most 5 uA, ff_hot
shutdown_gate              shutdown.shutdown_gate_v    at most 0.1 V
enable_startup             startup.enable_ratio        0.95 to 1.05
startup_branch             startup.startup_fraction    at most 0.01
=========================  ==========================  ===========================

The startup_branch row holds design review case R5's bound on the start-up branch. The bias_ratio row compares the ramp with an operating point of the same circuit, so it cannot see a start-up branch that stays on in both. With the kick pull-up on EN_HV_B, the planted fault kick_pullup_wrong_phase, the reference current rose from 2.06 to 37.8 uA at tt while bias_ratio and enable_ratio both read 1. The fault injector_path_wrong_phase puts XS6 on EN_HV_B, and enable_startup reads 0.00 at tt and ss_cold.

Results
-------

The shutdown figures are from ``signoff sim`` at commit 6d8cc56, with schematic blocks and the pass array from its merged extraction. The startup figures are from the same commit (transistors, bias block with its loads, ramp_us = 1).

========================================  ============  ============  ============
Figure                                    tt            ss_cold       ff_hot
========================================  ============  ============  ============
shutdown_ua (uA)                          0.0074        0.0018        0.120
shutdown_gate_v (V)                       0.000         0.000         0.000
VOUT in shutdown (mV)                     0.12          0.03          1.79
DET in shutdown (V)                       0.000         0.000         0.000
enable_ratio                              1.0000        1.0000        1.0000
enable_settle_us, reference sink in 5 %   0.87          1.09          0.87
Bias block alone in shutdown (nA)         0.76          0.63          9.1
startup_fraction                          8.7e-6        2.2e-6        2.3e-4
========================================  ============  ============  ============

At ff_hot with VIN at 3.6 V the shutdown current was 0.047 uA. With VDD18 at 0 V at tt it was 0.0074 uA, the same as with VDD18 up and EN low. At the six crossing corners of the crossings configuration enable_ratio read 1.0000 and the restart settled within 1.07 us.

With EN high the level shifter adds 0.49 uA at tt and 3.6 V. The quiescent bench read 73.55 uA at that condition, against 73.07 uA at commit cda6c41 before the change (transistors, extracted pass array).

A scratch run of the whole core at ss_cold with no load and the nominal codes, with EN rising 20 us into the run, had VOUT at 1.798 V 280 us after EN (schematic blocks, extracted pass array, the circuits of commit 6d8cc56). Without a soft start the input current peaked at 291 mA.
