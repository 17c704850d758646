Pass array, buffer, divider and top
===================================

Pass array
----------

``umbrid_pass`` holds the pass device, its replica and the limit replica as three kit instances of one unit, W 10 um and L 0.5 um. The pass device is 398 units, the replica 4 and the limit replica 2, each written with both ``m`` and the kit's ``mult`` at the unit count so that the mismatch draw is that of the whole array. The table is from the pass_block bench, a DC sweep of the gate with the pass drain at 1.8 V and the replica drain at 0.6 V, run on the schematic at each corner before the array was drawn, with 400 pass units and no limit units.

======== ======== ========== ============ =============
Corner   Load     Vsg (V)    gm (mS)      Current ratio
======== ======== ========== ============ =============
tt       5 mA     1.025      60.9         77.1
tt       20 mA    1.177      133          84.7
ss_cold  5 mA     1.213      67.2         75.0
ss_cold  20 mA    1.355      140          82.9
ff_hot   5 mA     0.796      52.0         77.5
ff_hot   20 mA    0.968      121          84.5
======== ======== ========== ============ =============

The drawn ratio is 100, but the replica runs with 1.2 V more Vsd at L = 0.5 um, so its current is 23 to 25 % high near the threshold. The plan's 4 to 12 % assumed a longer channel. The threshold trim removes the error at 25 C and 5.0 V. The trim bench finds 4.8 mA inside the code range at every corner, so the sense resistor keeps R_nom = 12 kOhm and the ratio error appears as a low code (3 to 5) rather than code 4.

Buffer
------

``umbrid_buffer`` is a PMOS source follower (W 40 um, four fingers, L 0.5 um) with its body on its source in its own well, and a 12 uA pull-up of six 4/2 units mirrored from the 2 uA that IBBUF draws. Near weak inversion the follower gives well over 110 uS at 12 uA. The lowest gate it can drive, with the OTA overdriven by 100 mV, is 1.10 V at tt and 1.22 V at ss_cold (headroom bench, extracted array), against a regulating gate of 2.24 V at ss_cold and 20 mA. The follower's drain returns to VSS through an NMOS switch (W 20 um, L 0.5 um) gated by PASS_RUN, about 0.1 kOhm with the gate at 3.6 V.

The buffer also makes the well node WELL, the higher of VIN and VOUT. Two PMOS switches (W 10 um, L 0.5 um) are cross-coupled: one joins WELL to VIN with its gate on VOUT, the other joins WELL to VOUT with its gate on VIN. With VOUT at 1.8 V the VIN-side switch conducts with at most 1.8 kOhm at 3.6 V (0.69 kOhm at tt, 1.37 kOhm at ss_cold and 0.74 kOhm at ff_hot, each at its own supply), so WELL follows input ripple far beyond the loop's band and the pass devices see no body ripple of their own. A third PMOS of the same size holds WELL at VIN while PASS_RUN is high, so that WELL stays defined when VOUT comes within a threshold of VIN, as it does in the headroom bench's overdriven core (see the failure log). Its gate comes from an inverter that runs from WELL, which turns it off once PASS_RUN has fallen. Together the two switches put WELL within 0.57 kOhm of VIN at 3.6 V while the pass runs (0.29, 0.39 and 0.33 kOhm at tt, ss_cold and ff_hot). These resistances are from operating points of the devices alone, at tt and 25 C and at ss and ff at -40 and 125 C. The array's n-well and the wells of the pull-up units and of the gate switch are on WELL, since their drains on GATE may sit above a collapsed VIN.

While PASS_RUN is low, in shutdown, lockout and the start delay, a PMOS switch (W 4 um, L 0.5 um) holds the gate at WELL and the NMOS switch opens the follower's path to VSS. The switch that holds OTA_OUT at VIN in the same states stays in a VIN well, because OTA_OUT is a drain of the OTA's VIN wells, which a switch on WELL would forward-bias.

======== ====== =======================================================
Port     Kind   Use
======== ====== =======================================================
VIN      supply Input supply and the pull-ups' sources
VSS      ground Follower's return through the run switch
PASS_RUN input  High while the pass runs, on VIN
OTA_OUT  input  Error output, the follower's gate
GATE     output Pass gate
IBBUF    bias   2 uA sink from the bias block
VOUT     input  Output, the well switch's other side
WELL     output Higher of VIN and VOUT, to the array's n-well
======== ====== =======================================================

Reverse blocking
----------------

When VIN collapses below VOUT, the VOUT-side switch takes WELL to VOUT, and the gate, held at WELL by the lockout, sits at VOUT as well. The array is then off with VOUT as its source, and its drains on VOUT no longer forward-bias into the well. While VIN is within a threshold of VOUT neither switch conducts, and WELL rests a junction drop below the higher of the two. The gate follows it, so the array conducts a little from VOUT in that band. With VIN gone, the pull-up units conduct from GATE to VIN, since their gates on IBBUF have fallen with VIN, which holds the gate about 0.3 V below WELL and leaves a few tens of microamperes flowing out of the VIN pin.

The reverse_current bench runs the trimmed core at 3 mA into 600 Ohm and lets VIN fall from the corner's supply to 0 in 10 us. It reads the peak current out of the VIN pin from the fall to 50 us after it, prints gate less VOUT while VIN is below VOUT, and prints WELL's lowest margin to the higher of VIN and VOUT.

======== =============== ========================= ==================
Corner   Reverse peak    Gate less VOUT, VIN below WELL margin
======== =============== ========================= ==================
tt       0.120 mA        -0.619 to 0.036 V         -0.590 V
ss_cold  0.039 mA        -0.646 to 0.048 V         -0.626 V
ff_hot   0.203 mA        -0.480 to 0.025 V         -0.418 V
======== =============== ========================= ==================

Before the well switch, the same fall drew up to 1.48 A out of the output capacitor at ff_hot, and the gate went to -0.35 V. With the switch pair's gates exchanged, so that neither conducts, the peak was 4.0 mA at ff_hot. In the brown-out bench's dip to 1 V, at most 0.19 mA flows back at ff_hot (0.10 mA at tt, 0.01 mA at ss_cold), against 29.5 mA before.

Divider
-------

``umbrid_divider`` is a 720 kOhm res_high_po string of width 1 um: 210.3 kOhm at the top, 31 steps of 1.858 kOhm and 452.1 kOhm at the bottom. Code k selects tap k, which lies (452.1 + (31 - k)·1.858)/720 of VOUT above ground. Code 16 gives 1.800 V from a 1.2 V reference, code 0 gives 1.695 V and code 31 gives 1.911 V, so a step is about 0.39 % of Vout. The divider_block bench read tap ratios of 0.7080, 0.6667 and 0.6279 at codes 0, 16 and 31 at all three corners, within 0.01 % of the drawn values that the trim procedure uses.

The tap tree has five levels of NMOS switches (W 2 um, L 0.5 um) decoded by inverter pairs. The inverters run from a code rail of 3.0 V referred to ground, because a switch gate that follows VIN couples supply ripple into fb through the switch channel (see the supply rejection section below). One switch passing 1.2 V at ss_cold measured 250 kOhm with its gate at 2.4 V and 4 kOhm at 2.8 V, so the rail must stay at 2.8 V or more.

The rail is a shunt regulator inside the divider block. A PMOS mirror of the 1 uA IBRAIL sink feeds 2 uA into the rail and 1 uA into the tail of a PMOS pair, which compares VREF with a tap at 0.4 of the rail on a 3 MOhm res_high_po string. The pair's VREF side drives an NMOS diode, and a shunt at twice its size returns to ground whatever current the string does not take. The rail's 1.8 pF MIM capacitor sets the loop's dominant pole, and above the loop's crossover it holds the rail by itself. The rail needs about 0.6 V of headroom under VIN, which 3.6 V leaves. The block draws 3 uA from VIN besides the sink. The plan's transmission gates were dropped, because a PMOS well on VIN at every tap coupled input ripple into fb (see the failure log). The NMOS switches pass taps of 1.13 to 1.27 V with at least 2.3 V of gate overdrive at 3.6 V.

A 5 pF MIM capacitor (50 by 50 um) runs from the divider's VOUT line to fb. It holds fb to the quiet output at 1.8 MHz against ripple coupled in through the OTA's input pair, and it adds a lead zero and pole between 100 and 200 kHz at code 16. This capacitor is not in the plan. With it the psrr bench read 47.2 dB at tt on the schematic in the CI sign-off run of 2026-12-22, before the OTA changes described under supply rejection below. During design, with an earlier draft of the OTA, the same bench read 40.2 dB with 1.8 pF and 27.4 dB with none. The commits of these runs are not recorded.

Top
---

``ip/umbrid.sp`` holds ``umbrid``, the macro with the plan's ports, and ``umbrid_core``, which brings out the divider's own line from the VOUT pad (VOUT_SENSE). The macro ties that line to VOUT. The loop and headroom benches use the core so that they can inject into, or hold, the divider's line. The estimated wire loads are 50 mOhm on each strap of the pass array, 20 fF on the gate route from the buffer to the array, 20 fF on fb, 15 fF on OTA_OUT, 60 fF on the sense line and 20 to 40 fF on the bias lines. The pass array itself is simulated from its extraction (see the pass array layout note), which puts 0.96 pF on the gate. A capacitance-only extraction gives no strap resistance, so the 50 mOhm strap resistors stay.

Supply rejection and loop
-------------------------

Input ripple reaches VOUT mainly as pass current, gm_pass times the ripple across Vsg. The psrr bench prints that ripple as gate_tracking_error, the magnitude of 1 - v(gate)/v(vin) at 1.8 MHz and 10 mA, against the plan's budget of 0.4, and it prints the worst rejection from 10 kHz to 2 MHz with its frequency and the tracking error there (psrr_band). In that band the output capacitor's current C dVout/dt is load to the replica, so the band rejection is also the detector's immunity to supply steps.

Three paths have put ripple on OTA_OUT. The divider's code buffers first held the tap switch gates on VIN, so the conducting switch at every level of the tree coupled about 15 mV per volt of input ripple into fb at tt, which the OTA's gain turned into 2.3 of the 3.2 V per volt seen on OTA_OUT. An RC filter on the code rail then moved that injection from 1.8 MHz into the loop's crossover band (see the failure log), and the rail is now regulated from VREF. The OTA keeps its own ripple currents away from OTA_OUT (see the bias and error amplifier note).

The loop and supply benches (psrr, stability, headroom, quiescent) run the core at the corner's trimmed Vout code, which each finds by the operating points of the Vout trim at 25 C and 5.0 V before it moves to the corner. The stability bench reads every case twice, with the 4.7 uF capacitor and with it derated to 2.35 uF (stability_derated), and prints the crossover at 5 mA for both. Its figures, with those of the other benches, are in the results tables of the README and the datasheet, which are written from one sign-off run.

Trim procedure
--------------

The trim runs at 25 C and 5.0 V with the corner's process, in one ngspice session a sample. Vout is read at 1 mA with code 16, the code whose tap ratio is nearest the one that gives 1.8 V is computed, and that code and its neighbours are measured. The one nearest 1.8 V is kept. The detector's trips at each code are then read from load staircases in 0.02 mA steps, held 3 us each, one transient upward from 1 mA and one downward from 12 mA. A coarse search in 0.1 mA steps at code 4, over 3 to 7 mA for the assert and 6 to 2 mA for the release and over 1 to 12 mA if either is missed there, places its window of 0.3 mA either side. The codes are then read outward from code 4, toward the target, until a code's rising trip lies on the far side of 4.8 mA. Since the trip falls as the code rises, the nearest code is then among those read, and two or three codes are read where all eight were before. The model bench still reads all eight. The first code on each side is searched 0.3 mA either side of its neighbour's trip scaled by the drawn resistor ratio, and every further code 0.16 mA either side of the trip extrapolated from its two measured neighbours. The extrapolation is needed because the trip does not follow the resistor alone: the replica's drain voltage changes with the code and moves the current ratio by about 2.5 % a code. The search is repeated wide when a trip falls outside its window. A staircase with a DET sample between its rails is read again with a 4.1 us hold, because a comparator with little overdrive can still be switching when a hold ends. A DET off its rails at both holds, a sweep that starts in the wrong state and an output that changes state twice each fail the run. The code whose rising trip is nearest 4.8 mA is kept, and a code at the end of its range is reported.

DC sweeps were planned for the trips. In ngspice every point of a DC sweep of this circuit was solved afresh through gmin stepping, and the comparator's state was lost near the trip, so the steps are taken in a transient instead. The trip is then still read as the first held level at which DET has changed, after 3 us at that level.

The system bench trims and then runs its transient with the counter co-simulated. An Icarus image can run only once in a session, so the trim runs on the plain core deck, without the clock, and the transient on a second deck with the clock, the reset and the counter, parsed in the same session. The core stands first in both decks, so its mismatch draw repeats. The bench checks this by comparing Vout at the start of the transient with an operating point of the trimmed deck at the same conditions, and fails beyond 0.2 mV. Where the transient's deck falls back to ngspice's transient operating point, its first point has been seen 66 uV from the trimmed deck's, while another mismatch draw moves the trimmed Vout by about 2 mV. The powerup bench trims in the same way.
