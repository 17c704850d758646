Design review
=============

The plan was reviewed before design by reviewers who took no part in it and were given only the requirements and the plan. Each of their cases (R1 to R13) was worked through from the plan and the kit's device curves, without simulation. A second review of the plan added cases C1 and C2. The review of the first landing (L1 to L8) simulated the landed design at the corners it names. The review of the second landing (V1 to V10) simulated cases beyond the specification's table on the corner netlists of a CI run, with the corner's trimmed codes. The review of the plan for the power-up, protection and test modes (P1 to P8) worked cases through that plan and the landed netlists, and simulated the landed circuit where a case rests on its figures. The review of the landed modes (T1 to T8) ran the macro through the edges between its modes on the corner netlists of a CI run, and the review of the plan for those transitions (Q1 to Q5) worked its decisions through the landed netlists. The table keeps the case, its severity, the fix and the row, run or test that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 30 21

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A 3 to 8 mA step just before a rising CLK edge makes that edge clock 1, so DET must be high within four periods, not 2.8 us. DET rose at 2.2 to 2.9 us and PWM_EN at clock 13.
     - Serious
     - Detection budget of 1.8 us, A_ota at least 43 dB, two filter sections, trim target 4.8 mA, and a synchroniser on the falling CLK edge, which allows 4.5 periods.
     - system bench, rise_clock for a step 20 ns before a rising edge and one 20 ns after an edge (switch_clock)
   * - R2
     - Trips read from load ramps come late by the loop, filter and comparator lag, so hysteresis reads 0.35 to 0.55 mA wider and the trim is biased.
     - Serious
     - Trips are read in 0.02 mA load steps from below the band and from above it. ngspice's DC sweep lost the comparator's state, so each direction is one transient with the load held 3 us at each step. A staircase with DET caught switching is read again with a 4.1 us hold, and a DET off its rails at both holds fails the run.
     - trim bench (detector_assert, detector_hysteresis) and the trip finder's tests
   * - R3
     - At 40 dB the crossover at 5 mA fell short, and at 46 dB with 1.33 MOhm of gain resistor the OTA pole fell near 1 MHz and the phase margin to 44 degrees.
     - Serious
     - A_ota of 43 to 45 dB from a constant-gm bias and a res_high_po R_L of at most 0.9 MOhm, gm1 of at least 200 uS, buffer gm of at least 110 uS at ff_hot, 55 degrees before extraction.
     - stability bench (phase_margin), which also prints the crossover at 5 mA
   * - R4
     - With R_L returned to ground, OTA_OUT must move 1.9 V over the supply range, which costs 1.1 % of Vout.
     - Serious
     - R_L returns to VIN, so OTA_OUT moves only with the two Vsg.
     - trim bench, Vout at 3.6, 5.0 and 5.5 V (vout_trimmed), and regulation (function)
   * - R5
     - A start-up branch that stays on leaves the bias at a wrong current that a 0.5 uA floor passes.
     - Moderate
     - The start-up row is the smallest sink output after the ramp over its value at the intended operating point, 0.95 to 1.05.
     - startup bench at 1 us and 1 ms ramps (bias_startup, bias_settle)
   * - R6
     - With high res and a 12 % replica error the top code stopped the threshold trim at 4.5 to 4.9 mA.
     - Moderate
     - Codes from 0.70 to 1.28 of R_nom in steps of about 9 %. The trim reports a code chosen at the end of its range.
     - trim bench at ss_cold under mismatch (detector_assert)
   * - R7
     - The run-time budget missed runs, and faults aimed at sampled rows rerun 60 samples.
     - Moderate
     - A run-time table for every bench, circuit faults aimed at regulation and stability.
     - CI's own time, stated in the README
   * - R8
     - With the OTA pole below 1.8 MHz, gate tracking was 0.67 to 0.84, and one filter section left 0.53 to 0.61 mA of filtered ripple at 3 mA.
     - Moderate
     - R_L returned to VIN, two filter sections of at least 20 dB, a tracking budget of 0.4.
     - psrr bench and the system ripple run (ripple_immunity)
   * - R9
     - Hysteresis smaller than the filtered ripple lets DET toggle near the threshold.
     - Minor
     - Hysteresis of at least 0.6 mA against at most 0.3 mA of filtered ripple.
     - trim bench (detector_hysteresis) and the system run
   * - R10
     - With VDD18 up before VIN an unpowered comparator read as asserted and raised PWM_EN with no load.
     - Minor
     - The comparator's output is high when asserted, so an unpowered or unbiased comparator reads as released.
     - detector block bench (det_vin0, det_unbiased), and the powerup bench, which holds VIN at 0 for 20 clocks with VDD18 up and RST_N released (vdd18_first)
   * - R11
     - The ripple run puts 5.6 V on thick-oxide gates at ff_hot.
     - Minor
     - The 5.5 V mean stays. The system bench prints the highest VIN.
     - system bench (vin_peak_v)
   * - R12
     - The load line was budgeted at 0.1 % where finite OTA gain gives 0.24 to 0.27 %.
     - Minor
     - Folded into R4.
     - regulation bench
   * - R13
     - The block diagram was miswired.
     - Minor
     - Redrawn.
     - README block diagram
   * - C1
     - Once the buck holds the rail a few millivolts above the set point, the pass device turns off and DET falls although the load is still 8 mA. After seven samples PWM_EN falls. A controller that reads PWM_EN as a mode level stops the buck, and the modes hunt about every 20 clocks.
     - Serious
     - PWM_EN is defined as a request to enter PWM mode. The controller latches its rise, ignores its fall while the buck supplies the rail, and decides the return from its own load measurement.
     - Port definition in the README. The handover bench (an operating point with the rail held 10 mV above the set point by a 0.1 Ohm source at 8 mA) read 31 nA of pass current and DET at 0 V at tt.
   * - C2
     - The model's listed parameters give Vout from the tap ratios alone, so it shows no OTA offset and no load line, and its Vout yield is near 100 % whatever the OTA does. The planted divider slip moves no model figure.
     - Serious
     - The model takes the OTA's offset and gain and the pass device's Vsg against load from block benches, with their mismatch spreads, and its bench also prints Vout over code and load against the transistors.
     - model bench (model_threshold, and the project's row model_vout over five codes and three loads), whose parameters come from the block testbenches in ``trim/characterise.py``. The planted fault divider_bottom_transposed moves the divider's tap ratios by about 10 % and is caught by function.
   * - L1
     - At 1.8 MHz the gate moved 2.0 to 2.4 times the input ripple, in phase, against a tracking budget of 0.4. PSRR was 47.0 dB at worst, and SENSE swung 1.6 Vpp at 3 mA, so the replica was cut off over part of each cycle.
     - Serious
     - Split-supply AC runs of the psrr deck found the main injection in the divider. The code buffers ran from VIN, so each conducting tap switch had its gate on VIN and coupled the ripple into fb. The code buffers now run from a rail filtered to about 0.1 MHz (0.8 MOhm of res_high_po and a 1.8 pF MIM capacitor). In the OTA the tail and bias-source gates take IBOTA through a 0.3 MOhm filter, the gain resistor lies over an n-well on VIN, and a 100 fF MIM capacitor holds OTA_OUT to VIN.
     - psrr bench (psrr, psrr_stretch, gate_tracking_error at 1.8 MHz), system bench (sense_min_v)
   * - L2
     - DET rose 1.44 us after the step that lands before a rising edge at ss_cold, so PWM_EN rose at clock 11 of 12.
     - Moderate
     - With the ripple at SENSE removed by L1, the detector's filter sections are shortened to about 0.23 and 0.20 us.
     - system bench (switch_clock, det_delay_us for each step)
   * - L3
     - signoff extracts flat and keeps every unit of the drawn array as its own device, and 404 separate units made a whole-core trim run 4.4 times slower.
     - Serious
     - The configurations sign off on the project's own extraction (``extracted``), in which units on the same four nets are one device with ``m`` and the kit's ``mult`` at the unit count and every extracted capacitor is kept. The system bench and the powerup bench trim before the clock is added, which shortens their staircases.
     - Device count of the simulated array (3 device lines against 530 in Magic's flat extraction), the whole-core trim time and CI's time in the README
   * - L4
     - The psrr, stability, headroom and quiescent decks and the command benches' core fixture held the set trim bits on a quiet source, while in use they sit at VIN.
     - Minor
     - The decks tie the set bits to VIN, and the core fixture drives each bit as a copy of VIN (gain 1 or 0), so the bits carry the ripple.
     - psrr, stability, headroom and quiescent decks, trim and system benches
   * - L5
     - A VIN ramp charges the 4.7 uF output through the pass array with no current limit, the replica reports the charging current as load, and PWM_EN rises once at power-up.
     - Serious
     - First stated in the README's port notes beside C1, then mended by the soft start, the lockout and READY, which holds PWM_EN low and the count clear until the output is up (P1 to P6).
     - powerup bench: 20 clocks at VIN = 0 (vdd18_first), then a 100 us ramp that prints input_peak_ma and ramp_rises; start_pwm_en and the VIN ramps of ``make modes``
   * - L6
     - The model bench runs without mismatch, so a model built from it alone has no spread and would report a yield of 100 % whatever the circuit does.
     - Serious
     - ``make model-yield``, outside CI, runs the block testbenches with ``signoff sim --samples 40`` at each corner, draws 10,000 parameter sets a corner from their spreads, and compares the model's spread of the trimmed figures with the trim testbench's 20 transistor samples a corner. The block testbenches run at 25 C and 5.0 V and at the corner's temperature at both supply ends.
     - ``make model-yield`` and its table in the behavioural model document
   * - L7
     - A stateless model comparator flips at one load in both directions, so the trim's staircase reads no hysteresis from it.
     - Moderate
     - The model's comparator is a latch, an internal node with ``ddt`` and positive feedback, scaled so that it folds over exactly at the assert and release voltages of the detector testbench.
     - model bench (release_error_ma beside threshold_error_ma), and the hysteresis column of the model yield
   * - L8
     - A reversed divider string or an inverted select bit is trimmed away, so such a planted fault is caught by nothing.
     - Moderate
     - Five divider slips were worked through the regulation bench at all three corners. A transposed bottom length (1930.0 for 1390.0) puts Vout beyond the trim's reach (code 31 at every corner), and the function row misses by 4.3 to 5.2 %. A tap wired twice was trimmed away and was not used.
     - fault divider_bottom_transposed (function), and fault ota_gain_resistor_tenfold (phase_margin, 6.1 to 14.0 degrees) in another block
   * - V1
     - A VIN step of 0.5 V in 1 us at 3 mA held DET high for 5.3 to 9.4 us against the 3.89 us that seven falling-edge samples need. The code rail's 0.11 MHz filter had moved the VIN injection into fb into the loop's crossover band, and PSRR at 10 mA dipped to 42.3 to 45.2 dB near 110 kHz.
     - Serious
     - A code rail regulated to 3.0 V from VREF (P8), and supply tracking budgeted over the band from 10 kHz to 2 MHz (P4).
     - psrr_band and line_immunity
   * - V2
     - At ss_cold, 20 mA and 5 mOhm the phase margin fell from 62.2 degrees with 4.7 uF to 39.8 degrees with 2.35 uF, the value a derated ceramic capacitor can reach at 1.8 V and -40 C. The 100 fF from OTA_OUT to VIN had lowered the OTA pole to 0.84 to 1.27 MHz.
     - Moderate
     - The 100 fF capacitor from OTA_OUT to VIN is removed, which the regulated code rail allows, and every case is also run with 2.35 uF.
     - stability_derated
   * - V3
     - With no current limit, a 0.1 Ohm short at 5.5 V drew 1.07 A (5.5 W), and the VOUT bus carried 74 mA/um against 14.9 mA/um for met3 at 90 C in the kit's technology LEF.
     - Serious
     - A current limit on replica units of its own, with straps and vias sized for the limited current.
     - current_limit, short_current, short_recovery, short_recovery_overshoot and limit_quiet, and the fault limit_sense_tenth
   * - V4
     - At ff_hot and 5.5 V the detector's tail device (l = 2, Vsd near 3.8 V) drew 0.78 uA of substrate current by impact ionisation, which made its mirror 1.37:1.
     - Minor
     - The tail and its diode are 16/8 rather than 4/2.
     - detector_assert and detector_hysteresis, read at both supply ends
   * - V5
     - The README's results mixed two runs. Three cells came from the run before the trim's search changed, and a date did not tell the two runs apart.
     - Moderate
     - The README's results table and the datasheet's rows are written by one generator from one sign-off run's values.csv, and name that run by the commit that ran. A row missing from the run fails the generator.
     - ``make results`` (tools/results.py) and its tests
   * - V6
     - The psrr, stability, headroom and quiescent decks tied the trim pins to codes 16 and 4, where the corners' trims give Vout codes 15, 16 and 15 and detector codes 4, 3 and 5.
     - Moderate
     - These benches are command benches that find the corner's Vout code by the trim's operating points at 25 C and 5.0 V before they run. None of them depends on the detector's code.
     - psrr, phase_margin, gate_headroom and quiescent
   * - V7
     - The counter co-simulation deck was in no configuration, so the figures that the counter note quotes from it could not be run again.
     - Minor
     - The deck has a bench entry that no row reads, and the counter note names the commit of its runs.
     - ``signoff sim signoff/umbrid.toml counter_cosim`` at each corner, quoted in Counter, section Results
   * - V8
     - CI did not check for the shared ngspice library that the trim procedure loads through ctypes, and requirements.txt left the package versions open.
     - Minor
     - The CI script checks that the library loads (NGSPICE_LIBRARY or the system's libngspice) before the build and stops with a clear message. requirements.txt pins the versions that CI installs.
     - The CI script at every landing
   * - V9
     - The crossing collector read signoff's verdict strings and exit codes back, which the project does not audit.
     - Minor
     - The collector renders the figures only.
     - The collector's tests
   * - V10
     - Document slips. The model document named Newton's method for the drive solver, which uses the Illinois form of false position, and six cores where MODEL_JOBS is 4. This table said its cases were worked by hand. The regulator note called figures from the extracted array schematic. The README placed the GDS PNG script in flow/. The model yield table's run sentence was not its generator's. The specification's test mux was missing from the pending list.
     - Minor
     - Each corrected at its place. The yield generator names its runs by commit, or says that a commit is not recorded, and the committed table carries that sentence. The test mux stands on the pending list as umbrid_testmux.
     - The documents, the yield sentence's test, and the pending list that signoff prints
   * - P1
     - Released after a shutdown at a static VIN, the bias started after 4.0 ms at tt, 0.48 ms at ff_hot and not within 5 ms at ss_cold, because the start-up kick node is charged only by a VIN edge or by leakage.
     - Serious
     - The start-up's kick node is held at VIN while EN is low, and its injectors reach ground only through a device that EN turns on, so EN's rise starts the core at once.
     - enable_startup, in the startup bench at a static VIN after 50 us of shutdown at every corner, and startup_branch, which bounds the start-up branch's current at the end of each run. The faults kick_pullup_wrong_phase and injector_path_wrong_phase plant the two enable-phase slips.
   * - P2
     - 0.1 uA into 20 pF over 1.2 V gave ramps of 240 us at tt, 351 us at ss_cold and 151 us at ff_hot with the bias's corner currents and the MIM capacitor's spread, and the peak-current reason could not hold with a 20 mA load.
     - Serious
     - The ramp current is set by VREF over a res_high_po, so the ramp time is an RC product. A current-limited start is normal and has its own limits.
     - ramp_time, start_current_light, start_current_heavy and start_overshoot in the softstart bench at every corner, from EN's rise at 0.1 and 20 mA. The fault softstart_resistor_tenfold plants a converter resistor typed ten times long and is caught by ramp_time.
   * - P3
     - Where the ramp equals VREF, both input devices share the current and 12 to 28 mA of charging current still flows, so READY at that point lets PWM_EN pulse.
     - Serious
     - READY rises once the ramp is at least 0.4 V past VREF and fb is within 3 % of VREF. The PWM_EN row runs 100 clocks past READY.
     - ready_time, ready_ramp and ready_fb in the softstart bench at every corner, and start_pwm_en, a start from EN at 3 mA with the counter co-simulated until 100 clocks after READY, in CI at tt and in ``make modes`` at ss_cold and ff_hot (doc/modes.rst). counter_bench covers READY's hold of the count, and the fault counter_ready_unsynchronised plants READY taken without its synchroniser.
   * - P4
     - 50 dB from 10 kHz to 2 MHz fails at ss_cold even with a quiet code rail. With an ideal quiet rail the psrr bench gave 55.3, 48.8 and 62.5 dB at tt, ss_cold and ff_hot.
     - Serious
     - The band row asks 45 dB and prints the tracking error over the band. 1.8 MHz keeps its 50 dB stretch row.
     - psrr_band, built in this landing
   * - P5
     - Eight start, ramp and short runs a corner of 0.5 to 1.1 ms each with the counter co-simulated cost about 240 CPU-minutes, two to four times the plan's estimate.
     - Serious
     - Rows that the counter does not act on run without the clock. One start with the counter a corner stands in CI if a timed ss_cold run allows it, and the other counter variants run in a make target whose results are recorded.
     - The ramp, current, READY, lockout and brown-out rows run without the clock and the counter. A start with the counter took 8 minutes of one core at ss_cold, so start_pwm_en stands in CI at tt, and ``make modes`` runs the other counter variants and the other two corners, recorded in doc/modes.rst. CI's own time is stated in the README with the run that gave it.
   * - P6
     - VIN at 1 V for 1 ms left the ramp charged near 1.7 V, so on recovery the output recharged at the limit (30 to 80 mA) and DET stayed high for 70 to 200 clocks.
     - Moderate
     - A VIN undervoltage lockout discharges the ramp and clears READY.
     - uvlo_rising and uvlo_hysteresis in the uvlo bench, and brownout, VIN at 1 V for 1 ms and back in 10 us at 3 mA, at every corner. The brown-out with the counter runs in ``make modes``.
   * - P7
     - In a hard short the pass device has 1.7 V more Vsd than the replica and carries 6 to 17 % more current, so a part that limits near 80 mA in regulation draws 85 to 94 mA into the short.
     - Moderate
     - The limit is defined as the load at which Vout falls to 1.71 V, within 30 to 68 mA.
     - current_limit, built in this landing
   * - P8
     - The plan gave the ground-referenced code rail no level. One NMOS tap switch passing 1.2 V at ss_cold measured 250 kOhm with its gate at 2.4 V, 4 kOhm at 2.8 V, and was open at 1.62 V.
     - Moderate
     - A code rail of at least 2.8 V referred to ground, with at least 20 dB of rejection from VIN from 10 kHz to 2 MHz.
     - code_rail_level and code_rail_rejection, with psrr_band and line_immunity, built in this landing
   * - T1
     - A VIN ramp of 10 us with EN high at ff_hot and 20 mA, with a 100 ns step limit, left the READY latch at its balance point (2.43 V) from the end of the start delay, and READY read high 350 us before Vout was up.
     - Serious
     - The latch is cleared while the start is held, set only by a condition that has held for 3.6 to 5.5 us, and skewed so that a disturbance resolves to reset. Every start bench prints the latch node's distance from its rail and fails above 0.1 V.
     - ready_early, a VIN ramp of 10 us at 20 mA and an EN rise at 0.1 mA with a 100 ns step limit, at every corner. The 1 ms ramps at both loads run in ``make modes`` (doc/modes.rst). The fault ready_clear_left_out plants the latch's clear wired off. The clear taken from run alone was planted first and is not caught, since run falls before every hold in this design (signoff/pending).
   * - T2
     - VREF rising with a 0.5 ms time constant while VIN ramped from 0 in 1 ms released the lockout at 1.4 V of VIN and pulsed READY for 65 us at about 1 V.
     - Serious
     - A VIN floor of the cell's own and a reference-good level beside the VREF-relative lockout, with a sink for good that does not need VREF. The port table states that VREF must be settled before EN rises.
     - vref_late and vref_release in the vref_late bench at every corner
   * - T3
     - At 4.19 mA, inside the hysteresis band, the start's charging current asserted the comparator and DET stayed high after READY.
     - Moderate
     - The comparator is held released while READY is low.
     - start_band at every corner, with detector_assert, detector_hysteresis and switch_clock for the hold device's effect on the trips and the step's clock
   * - T4
     - VIN falling from 5.5 V to 0 in 10 us at ff_hot and 3 mA drew up to 1.48 A backwards out of the output capacitor, and the gate went to -0.35 V.
     - Serious
     - A well node switched to the higher of VIN and VOUT carries the array's n-well and the wells of every device whose drain is on GATE. In shutdown and lockout the gate is pulled to it and the follower's path to VSS is opened.
     - reverse_current at every corner, with psrr, psrr_band and the stability rows on the switched well. The fault well_switch_gates_exchanged plants the switch pair's gates exchanged. The array's DRC, LVS and replica_ratio run on the redrawn well.
   * - T5
     - VIN at 2.6 V for 5 us at tt and 20 mA dropped Vout to 1.0 V for half a millisecond.
     - Moderate
     - After a start delay of about 12 us from the lockout's release, the ramp is preset to fb, the output's present level, and only then is the pass released. fb is released with run, so that it has settled when the preset reads it.
     - dip_vout and dip_recovery in the dip bench at every corner, which also prints how long READY is low
   * - T6
     - The short bench's waveform showed 0.5 to 1.0 A for about 2 us before the limit acted, and EN into a short 102 to 145 mA.
     - Moderate
     - A Vsg clamp from a replica at three to four times the limit bounds the gate's fall, and the limit amplifier pulls GATE as well as OTA_OUT.
     - short_peak at every corner, with limit_quiet, current_limit, short_current and gate_headroom
   * - T7
     - CI took 43 minutes and 244 CPU minutes, and every whole-core operating point fell back to true gmin stepping.
     - Serious
     - The lockout comparator's weak sink is gone, its output legs are four units, the core solves with KLU, and the counter variants run in ``make modes``.
     - CI's time and the processor time of each bench in the README, from one run; the trim bench prints its fallback count, and doc/failures.rst records it before and after
   * - T8
     - READY stays high through a short and the limit, the limit between the lockout and 3.6 V was not run, a VIN source above a few ohms could trip the lockout again, the new cells drew 12.6 uA against 10 uA, and a dip's effect on PWM_EN was not stated.
     - Minor
     - The port table calls READY a start-done flag. The limit is printed at 3.2 V, the source resistance is run, the quiescent bench splits the current by cell, and the README states the dip's behaviour.
     - current_limit (limit_3v2_ma), the source_resistance bench, the quiescent bench's split, the dip bench
   * - Q1
     - A limit amplifier resting near its threshold cannot act before the saturated OTA has pulled the gate down, about 0.1 us after the short.
     - Serious
     - The gate's fall is bounded directly by the clamp of T6.
     - short_peak
   * - Q2
     - The dip's preset would read an fb held at 0 through the lockout and the start delay, and the soft-start device's width leaves the target 45 to 75 mV of Vout low.
     - Serious
     - fb is released before the preset samples it, and the dip row asks 1.6 V.
     - dip_vout, and SS less fb printed at the pass's release in the dip, brown-out and soft-start benches
   * - Q3
     - Through the landed buffer the gate cannot reach VOUT, since the pull-ups' drains clamp it near VIN + 0.5 V and the follower sinks it.
     - Serious
     - The pull-ups and the shutdown switch sit on the switched well, the gate is pulled from it, and a series NMOS opens the follower's path.
     - reverse_current, which prints gate less VOUT during the collapse
   * - Q4
     - A late-reference row against the final Vout cannot be met, and a Vth-based level spreads from about 0.6 to 1.0 V over the corners.
     - Serious
     - VREF is settled before EN as a port rule, READY is judged against 1.5 VREF of the moment, and an absolute VIN floor of at least 2.2 V stands beside the reference-good level.
     - vref_late and vref_release
   * - Q5
     - Every new run at every corner could not fit 30 minutes if priced like the start with the counter.
     - Serious
     - Each new bench runs without the clock and the counter, its cost estimated first, and the 1 ms ramps run in ``make modes``.
     - CI's time and the README's processor time table
