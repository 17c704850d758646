Design failures
===============

Each entry records a failure met while the design was built, its cause and the fix. Figures name the bench and corner that showed them. All are schematic simulations.

Supply rejection of 22.6 dB at 1.8 MHz
--------------------------------------

The first whole-core psrr run at tt gave 22.6 dB against the 40 dB row. The pass gate moved 38 times the input ripple. Two paths coupled VIN into fb, whose 160 kOhm tap impedance gave them a high gain into the OTA. The divider's transmission gates had their PMOS wells on VIN, and the OTA's input pair couples its tail, which follows VIN through the tail source, into fb through its gate capacitance. The tap tree now uses NMOS switches alone (their gates see at least 2.3 V of overdrive at 3.6 V), and a MIM capacitor from the divider's VOUT line to fb holds fb to the quiet output at 1.8 MHz. With 1.8 pF the same bench gave 40.2 dB at tt and 39.6 dB at ff_hot, so the capacitor was raised to 5 pF. With it and the final OTA, the CI sign-off run of 2026-12-22 gave 47.2, 49.4 and 47.0 dB at tt, ss_cold and ff_hot (schematic), and the row is met at every corner.

DC sweeps lose the comparator's state
-------------------------------------

ngspice's DC sweep of the load needed dynamic gmin stepping at every point of the whole core (about 1000 iterations a point), and the same was seen for the OTA and the bias block alone, although a fresh operating point converged in under 40 iterations. Each point was in effect solved afresh, so the hysteretic comparator fell to either state near its trip and the detector block bench read no hysteresis. Trips are now read from one transient a direction, in which the load steps by 0.02 mA and is held 3 us at each level. DET is read at the end of each hold. The run starts at 1 mA or 12 mA, where only one comparator state exists. Vout points are separate operating points.

Load staircase garbled
----------------------

A staircase of 60 levels passed to ngspice as one literal list through `alter` gave a load that fell to zero part way, and DET released at a higher load than it asserted. ngspice truncates such a list at about 1000 characters. The wave is now built as a vector one point at a time and then given to `alter`.

Replica ratio below 100
-----------------------

The pass characterisation at tt read a pass-to-replica current ratio of 77 at 5 mA (75 at ss_cold, 78 at ff_hot) rather than 100, because the replica drain at 0.6 V gives it 1.2 V more Vsd than the pass device and L is 0.5 um. The threshold at code 4 therefore falls near 4.6 mA at tt instead of 5.6 mA. The trim range still contains 4.8 mA at every corner, so R_nom was kept at 12 kOhm.

Kit cells in a command bench
----------------------------

The system bench's first run stopped on an unknown sky130_fd_sc_hd__buf_1, because a command bench's netlist carries only the kit cells that its listed blocks use. The clock and reset buffers are now pairs of sky130_fd_sc_hd__inv_1.

Detector filter short of 20 dB at ff_hot
----------------------------------------

With two equal 0.3 us sections the detector block bench gave 19.0 dB at 1.8 MHz at ff_hot, where the low res and cap corner shortens both sections. The first section is now about 0.37 us and the second about 0.30 us, with the second section's impedance three times the first's to remove most of the loading. The bench then gave 21.0 dB at ff_hot and a step delay of 0.79 us.

Unpowered detector copies stall the solver
------------------------------------------

In the detector block bench, the extra detector copies used for the unpowered and unbiased checks made the solver struggle in the sweeps. Their supplies are now switched off for two operating points ahead of the sweeps.

Long-channel pull-down out of the model's range
-----------------------------------------------

A 0.5/40 NMOS pull-down failed to simulate because the g5v0d10v5 models stop at L = 20 um and W = 0.42 um. The device is 0.42/20.

Counter testbench and Icarus 12
-------------------------------

A `return` inside a task compiled in Icarus 13 but not in the Icarus 12 that is also installed. It was removed so that the testbench compiles in both. A race between the edge counter and the block that increments it was removed by reading the counter 1 ps after the edge.

Impact ionisation in a narrow bias mirror
-----------------------------------------

A 2 um PMOS bias mirror at 3.9 V of Vds carried 2.7 uA of impact-ionisation current on 1.3 uA of channel current, which tripled the branch. Mirror units are now at least 4 um wide, and currents are read with ammeters or as `[id]` plus `[isub]`, because `[id]` alone leaves the substrate current out.

OTA gain spread under mismatch
------------------------------

With a K = 4 multiplier in weak inversion and small OTA mirrors, the ota_block bench at tt gave 43.9 to 45.2 dB over mismatch samples (gm1 sigma 5.5 %). The multiplier is now K = 8 with larger devices, and the tail mirror has a long L.

Starved folding sinks
---------------------

One mismatch sample's OTA starved (43 dB fell to 28 dB with the output at 0.5 V) because the folding sinks had too little spare current and an 8 um2 bias diode. The sinks now carry 3 uA of spare current from W 8 um, L 8 um units.

Bias current moving with the supply
-----------------------------------

The reference current moved 13 % from 3.6 to 5.5 V, which gave 42.85 dB at ff_hot and 3.6 V. Cascoding the NMOS side alone made it 34 % at ss_cold, through impact ionisation in the L = 2 um PMOS. The NMOS core, the sinks and the resistor-side PMOS are now cascoded, with the PMOS cascode at L = 4 um, and the reference moves less than 1.5 %.

Bias stuck in the zero state
----------------------------

The PMOS cascode of the bias block has no current in the zero state, so the startup bench stuck near zero at tt with the 1 ms ramp and at ss_cold. A second injector now pulls that cascode's gate down, and the first pulls ref_p to ground.

Comparison signs in control scripts
-----------------------------------

ngspice's control language read `>` and `<` in `let` and `if` as redirection, so settle_us came out as 0. The startup bench uses `gt` and `lt`.

DET caught switching at the end of a hold
-----------------------------------------

The first full sign-off run stopped 10 of the 60 trim samples (tt samples 3, 8 and 10, ss_cold samples 2, 3, 4, 18 and 20, ff_hot samples 1 and 16) with a DET sample between its rails, for example 1.468 V of 1.8 V. Near the trip the comparator has little overdrive, and in those samples its switching still ran when a 3 us hold ended. A staircase whose DET is caught between rails is now read again with a 4.1 us hold, which samples at another point of the transition. A DET that is off its rails at both holds still fails the run. tt samples 1 to 3 and ss_cold samples 1 to 4 then passed.

Pass array too far from a well tap
----------------------------------

The first full drawing of the pass array failed Magic's rule LU.3 (p-diffusion more than 15 um from an n-tap), because an n-tap ring alone cannot reach the middle of an array 100 um across. Five n-tap strips now cross the array between rows. The gate risers then had to move from met1 to met3, because in met1 they would have shorted GATE to the strips.

Metal spacing beside the VOUT band
----------------------------------

Magic's rule met2.3b (spacing next to wide metal) failed where the met2 island that takes a replica drain to SENSE sat 0.14 um inside the 4 um VOUT band, where 0.28 um is needed. The opening in the band was widened. A via1 at column 51 lacked met2 around it (met2.5) because the VOUT band stopped at the last VOUT stripe rather than at the last active drain, and the band now runs to the last drain.

Gate capacitance of the risers
------------------------------

With nine met3 gate risers the extracted gate carried 1.13 pF, because each riser adds about 25 fF to the met3 stripes beside it. Three risers are drawn, which gives 0.98 pF. The sixteen met1 and met2 straps still join every unit's gate.

Magic coordinates in lambda
---------------------------

Magic's ``box values`` reads lambda unless ``units internal`` is set, so the first script drew everything at twice the intended coordinates. Magic also exits 0 after a script error, so the layout targets delete their old outputs first and then check that the file was written.

Gate over-tracking the input ripple
-----------------------------------

At 1.8 MHz the psrr bench gave v(gate)/v(vin) of +9.6 dB at tt and +10.7 dB at ff_hot, against a tracking error budget of 0.4, and PSRR was 47.2, 49.4 and 47.0 dB at tt, ss_cold and ff_hot. AC runs of the psrr deck with each block's supply pin driven on its own found three paths. The divider's code buffers ran from VIN and drove the tap switches, so each conducting switch had its gate on VIN and coupled about 15 mV of fb per volt of ripple, which the OTA's gain turned into 2.3 of the 3.2 V per volt seen on OTA_OUT at tt. The bias sink current carried ripple, and the 12:1 tail mirror multiplied it into the tail. OTA_OUT's own capacitance, about 40 fF with the gain resistor's, went to ground. Three attempts were run on the OTA alone (psrr bench, schematic, 2026-12-23). With the gain resistor over an n-well on VIN, PSRR was 47.3, 49.6 and 47.0 dB with a tracking error of 2.18, 1.56 and 2.55. A diagnostic 20 pF from IBOTA to VIN gained little while the divider path remained. With a 0.3 MOhm filter on the tail and bias-source gates, the well on VIN and 100 fF from OTA_OUT to VIN, PSRR was 49.8, 51.9 and 49.1 dB and the tracking error 1.63, 1.19 and 1.99. The code buffers now run from a rail filtered to about 0.1 MHz by 0.8 MOhm of res_high_po and a 1.8 pF MIM capacitor, and with the OTA changes kept the psrr bench gave 65.7, 66.3 and 64.8 dB with a tracking error of 0.24, 0.20 and 0.31 (extracted pass array, other blocks schematic).

PWM_EN at clock 11 at ss_cold
-----------------------------

For the step 20 ns before a rising edge, DET rose 1.44 us after the step at ss_cold, where clock 10 needs it within about 1.41 us. The filter sections of 0.37 and 0.30 us were the larger part of the delay, and the ripple left at SENSE made the filtered level noisy near the trip. A 4 uA comparator tail in place of 2 uA made no difference to the delay. The filter sections are now about 0.23 and 0.20 us. With the OTA changes alone the system bench gave DET 1.22, 1.24 and 1.21 us after the first step at tt, ss_cold and ff_hot, and PWM_EN at clock 10 at every corner. The filter's attenuation at 1.8 MHz then fell to 18.1, 20.8 and 15.5 dB in the detector block bench, below the plan's 20 dB at tt and ff_hot. Once the divider's code rail removed the ripple at SENSE, that attenuation is no longer needed to hold ripple_immunity, and the system runs still gave no false rise.

Trim staircases slowed by the clock
-----------------------------------

The system bench trimmed its sample on a deck that already held the clock, reset and counter cells, so every staircase of the trim ran with a 1.8 MHz clock edge forcing small time steps. A system run at tt took 10.5 minutes. The trim now runs on the plain core fixture, and the counter's cells are added in the second deck. The core stands first in both decks, so it draws the same mismatch in each, and the run still checks Vout at its start against the trimmed core to 20 uV.

CI CPU time above its aim
-------------------------

The CI run of 2026-12-23 took 22 minutes on 8 cores, inside the 30 minute aim, but its CPU time was about 160 minutes by the timestamps of the run folders, against an aim near 74. The 60 trim samples took about 140 of them, a mean of 140 s each with eight running at once. A trim sample ran 35 transients where the procedure needs 22 at least (two coarse staircases, sixteen fine ones and four for the trips at 3.6 and 5.5 V), so the rest are second reads with the longer hold and wide searches after a missed window. They have not yet been told apart. The extracted pass array is not the cause: a trim at tt took 89 s with the merged extraction and 92 s on the schematic. A cheaper trip search in the trim was the lever left. It was built later, as the entry CI over its 30 minutes describes: the extra transients were wide searches after missed windows.

Model threshold 0.62 mA off at code 0
-------------------------------------

The first model bench at tt gave a threshold error of 0.62 mA at code 0 and 0.02 to 0.08 mA at codes 3 to 7. The model took the replica ratio as linear in the SENSE voltage, from 0.6 and 1.2 V, and evaluated it at a SENSE voltage found with the ratio at 0.6 V, which overstated SENSE at the high-current codes. A pass-array sweep at ff_hot then showed that the ratio rises from 75 to 93 between 0.6 and 1.5 V on SENSE at 5 mA, and that its slope falls with load, while one over the ratio is close to linear in the replica's drain voltage against the pass device's. The replica is now modelled as 1 / ratio = (1 + lambda (I / 5 mA)^-a (VOUT - SENSE)) / units, with SENSE found by fixed-point steps. The same bench then gave 0.02 mA at tt and 0.04 mA at ff_hot.

Model parameters not applied between samples
--------------------------------------------

A first yield run of 100 samples at tt gave the same trips for every sample although the replica's units spread by 3 %. ngspice's altermod applied only the first value of a line that held several. Each parameter now gets its own altermod, and a check that changed the replica alone moved the code 4 trip from 3.84 to 4.66 mA as expected.

Model runs slowing over many samples
------------------------------------

The same yield run first took 10 minutes for 100 samples on two workers, each at 670 MB. ngspice keeps the vectors of every analysis, and the model's trim makes about 25 a sample. The model now destroys the old plots before each sample, and a trim on the model takes about 0.3 s throughout, of which sending the staircase point by point had been half, so an even staircase is sent as a few vector expressions (checked to give the same trips as the point-by-point wave).

Block characterisation at the corners
-------------------------------------

Three faults stopped the block testbenches of the model. ngspice's dc command found the gate source only when named in lower case. At ff_hot the pass sweep from 0.5 V already carried 0.10 mA, above the lightest load read, so the sweep now starts at 0.2 V. At ss_cold the sweep below the threshold reads leakage that does not rise with Vsg, so the sweep is read from a tenth of the lightest load upwards. In 4 of 40 mismatch samples at ff_hot Newton's method on FB did not hold the gate 0.70 V below VIN within 12 steps near the top of the buffer's range, so the drive point is now bracketed and found by false position.

Counter floorplan too small for the power grid
----------------------------------------------

The first run of the counter through the stock flow with a 30 um core stopped in the floorplan's power grid (PDN-0185): after row snapping the core was 27.2 um tall and the stock met5 straps at a 27.2 um pitch did not fit. The die is now 50 um with a 40 um core. With CORNERS = slow fast, 6_finish.rpt gives only the setup worst slack, so the flow script times the final database at each corner in its own OpenROAD session. An empty 5_route_drc.rpt means a clean route, so the bench checks it against the router log's last count.

CI over its 30 minutes
----------------------

The first CI run with the model bench, the counter flow and the two circuit faults took 31.8 minutes on 8 cores and ended SIGNOFF PASS for both configurations. By the run folders' timestamps the 60 trim samples took 170 of the 215 CPU minutes of the rows, at 28 to 39 transients a sample where 22 are the least. Each code's window had been placed around the code 4 trip scaled by the drawn resistor ratio, but the replica's drain-voltage effect moves the trip by about 2.5 % a code more than that, so the windows of codes 0 to 2 missed and each miss repeated the wide search (two staircases of 111 levels). The codes are now read outward from code 4 and each further code is extrapolated from its two measured neighbours into a window of 0.16 mA. Two samples at tt then took 22 transients each and read the same codes, Vout errors and trips within one step of 0.02 mA. The CI run that followed took 19 minutes and 129 CPU minutes, and its trim samples about 101 CPU minutes, with 22 transients in 52 of the 60 samples.

Pass array metal rated for 20 mA
--------------------------------

The pass array's straps, stripes and buses were sized for the 20 mA load range, and a short from VOUT to ground drew 1.07 A through them with no current limit. Under the limit a short may still draw 80 mA, four times the old rating. Every path is now sized for 80 mA at 125 C from the kit's technology LEF. The buses grew from 15 to 48 um and the met3 stripes from 0.9 to 1.7 um. The wider stripes leave no room for met3 gate risers, so the gate grid is fed from its spine alone, and its extracted capacitance fell from 0.98 to 0.96 pF.

Layout fault shorting SENSE to ILIM
-----------------------------------

The planted layout fault first swapped the column digits of the last replica place (72 for 27), as it had before the limit units were added. The SENSE line then ran out to column 72 on met4 and crossed the new ILIM spine, so SENSE and ILIM became one net. The merge step stopped because ILIM was no longer a net of its own, and a fault whose build fails is no catch. The fault now swaps the digits of the first place (52 for 25), which lands on the dummy column, so the build completes and LVS refuses the array for its 3 replica units.

Supply steps through the filtered code rail
-------------------------------------------

The divider's code buffers ran from VIN filtered by 0.8 MOhm into 1.8 pF, a pole near 0.11 MHz. That kept 1.8 MHz ripple off the switch gates but moved the injection into fb from 1.8 MHz down into the loop's crossover band, where the loop rejects little. At tt and 3 mA the gate followed VIN with a gain of 1.60 near 200 kHz, the rejection at 10 mA dipped to 42.3 to 45.2 dB near 110 kHz at the three corners, and a VIN step of 0.5 V in 1 us held DET high for 5.3 to 9.4 us, longer than the seven samples that raise PWM_EN. The rail is now a shunt regulator at 3.0 V from VREF with its own 1.8 pF, which rejects VIN by 25.3 dB or more from 10 kHz to 2 MHz at the three corners (psrr bench at commit 47f093a, schematic blocks and extracted array), where the plan asks for 20 dB. The psrr_band and line_immunity rows hold the repair.

Phase margin with a derated output capacitor
--------------------------------------------

A 4.7 uF ceramic keeps about half its value at 1.8 V and -40 C. With 2.35 uF the loop's crossover at 20 mA roughly doubles, and at ss_cold, 20 mA and 5 mOhm the phase margin was 39.8 degrees. The 100 fF capacitor from OTA_OUT to VIN, added for tracking at 1.8 MHz, had lowered the OTA's output pole to 0.84 to 1.27 MHz. With the regulated code rail the tracking holds without it, so it was removed, and the same case read 59 degrees in a scratch run at commit 1d7a6a7 (schematic blocks, extracted array, nominal Vout code). The stability_derated row holds the repair at every load and ESR case.

Impact ionisation in the detector's tail mirror
-----------------------------------------------

At ff_hot and 5.5 V the comparator's tail (W 4 um, L 2 um, about 3.8 V across it) carried 3.02 uA of drain current and 0.78 uA of substrate current against 2.78 uA in its diode, a 1.37:1 mirror that moved the hysteresis with the supply. The model's impact ionisation falls with the channel length, so the tail and its diode are now 16/8, which keeps their Vsg. The trips at both supply ends (detector_assert, detector_hysteresis) hold it.

Headroom bench reads the current limit
--------------------------------------

With the limit block in the core, the headroom bench at ss_cold gave gate_margin_v = 0.13 V against 1.03 V before, and gate_headroom missed (schematic, commit a4583fe). Its overdriven core holds fb 100 mV low, so the pass device runs in triode at 20 mA with VOUT near 3.4 V. The limit replica still sees VIN - 1.2 V, and the limit holds the gate at 2.12 V, the level of its threshold, above the buffer's lowest output. The limit is behaving as designed there. The headroom bench now reads the buffer's lowest output with the limit block left out of the overdriven core, because the row asks how low the OTA and buffer can drive the gate.

Integration ringing in a short
------------------------------

The first short_circuit runs at tt with a 100 ns step limit showed the VIN current alternating by 0.08 mA from one time point to the next through the whole short, which decayed by only 4 % in 200 us. It is the trapezoidal rule's ringing at the shorted output, since Gear integration removed it. The bench then limited the step to 50 ns, which brought the alternation below 0.001 mA at tt on the schematic array, and judged settling by the last 10 us's peak-to-peak against 1 % of the current. In the first CI run with the extracted array (commit 55b98bc) the alternation at ss_cold was still 0.61 mA on 50.7 mA, and the bench failed as unsettled. The short is now integrated with Gear's method, which reads no alternation at any corner.

Bias users still drawing current after shutdown
-----------------------------------------------

The first shutdown clamped only the bias core (ref_p to VIN, ref_n to VSS). A copy of the bias block with its real loads, started in the running state and then shut down at tt, still drew 640 nA from VIN after 10 us and 130 nA after 40 us, falling roughly as 1/t. With its sink off, the OTA's filtered mirror gate rose towards VIN only through the subthreshold current of its own diode, so the 12:1 tail mirror kept conducting. Each of the bias block's six output lines is now pulled to VIN in shutdown, and the same copy drew 0.76 nA 40 us into shutdown, against 0.29 nA for a copy that started from the DC shutdown state (startup bench, schematic, at tt before commit 91d4429).

Trapezoidal ringing after the enable edge
-----------------------------------------

The first enable runs of the startup bench read enable_ratio of 0.79 at tt, and the sink currents kept moving by about 0.7 uA for more than 50 us after EN rose. The node voltages of the restarted copy equalled those of the ramped copy to 10 uV over that time, and the sink device's own drain current already read its final 2.06 uA. The current through the zero-volt sources alternated from one time point to the next, the trapezoidal rule's ringing of a capacitor current after the sharp edge. The bench now integrates with Gear's method, and the same case reads 1.0000 with the sinks within 5 % 0.87 us after EN.

Start-up branch left on without a failing row
---------------------------------------------

With the kick pull-up XS1 gated by EN_HV_B, the wrong phase, the pull-up holds kick at VIN whenever EN is high. The injectors then stay on and the reference current settled at 37.8 uA at tt with the start-up branch carrying 32 times that, yet bias_ratio read 1, because its operating point is of the same circuit, and enable_ratio read 1, because the pull-up turns on at EN's rise and starts the core anyway. The startup_branch row now holds the start-up branch below 1 % of the reference current, which design review case R5 asked the bias bench to show, and this slip is planted as kick_pullup_wrong_phase.

Soft start's string pulled below ground at EN's rise
----------------------------------------------------

The first reference-to-current converter drove a PMOS source into the string, with a Miller capacitor of about 1 pF from the amplifier's output to string_top. While EN was low the amplifier's output was held at VIN. When EN rose, the output slewed down at the amplifier's 0.25 uA into the Miller capacitor, and that current, drawn through 1.6 MOhm of string, pulled string_top to -0.39 V at tt (a scratch run of the bias and soft-start blocks). The ramp comparator then read SS, still at 0 V, as past string_top, and READY rose about 0.3 us after EN. The converter now drives an NMOS follower whose source is string_top. Its amplifier is compensated by 0.5 pF to ground, and in shutdown the follower's gate is held at VSS, so string_top rises from 0 V with no undershoot. The ramp comparator's SS device is also twice as wide as its other input, so that it reads as not past while both inputs are near 0 V.

READY latch flipped for one time step
-------------------------------------

After that repair the softstart bench still read READY rising at EN's rise, once at tt with the trapezoidal rule and then in the 20 mA start with Gear's method. The saved nodes showed the latch's two nodes exchanging states for a single time step while its set input stayed high, and an inner stack node at 10 V in the trapezoidal run, which no circuit state allows. The inverter that drives run had L = 0.5 um, and its edge took a few picoseconds on nodes of a few femtofarads. That inverter now has L = 4 um, the inputs that switch sit at the foot of each NMOS stack, and the softstart and brownout benches use Gear's method. READY then rose only after the ramp and fb conditions at all three corners.

Operating points falling back to true gmin stepping
---------------------------------------------------

With the soft-start block in the core, a whole-core trim without mismatch took 132 s of one core at tt, and its core log showed every operating point failing dynamic gmin stepping and falling back to true gmin stepping: 44 of 44 at tt, 40 of 45 at ss_cold and 43 of 44 at ff_hot (trim bench, commit b9c9881). Bisected on the tt core deck, the lockout comparator's weak sink on good was the cause. With it left out, dynamic gmin stepping completed and the operating point's analysis took 0.85 s against 1.74 s. A single sink device, or the same stack with its gates on a separate 1.2 V source, failed in the same way, and a 100 MOhm ideal resistor in its place did not. The sink drew about 47 nA against the 0.25 uA that the comparator's output legs can carry. The two output legs (XNUAO, XPUO) now carry four times their diodes' current, which puts the sink near 5 % of it. Drawn first as single devices four times as wide, they moved the lockout's thresholds from 3.15 to 3.22 V rising and from 2.94 to 3.01 V falling at tt (uvlo bench), because the narrow diodes and the wide outputs gave the NMOS and PMOS mirrors unequal ratios, an offset of 35 mV at the comparator's input. Each leg is now four devices of its diode's size, and the thresholds read 3.11 and 2.91 V, the divider's 3.1 and 2.9 V. The trim bench now prints its count of fallbacks, which read 0 of 44 at tt, 8 of 44 at ss_cold and 3 of 44 at ff_hot with the wide legs, and the trim took 92, 93 and 88 s. The remaining fallbacks at ss_cold came at 3.6 V and -40 C after the staircases of the trim, in the same session, and the same deck solved afresh converged without one, so the session's history had led dynamic gmin stepping astray there. With each leg as four devices of its diode's size, a trim at ss_cold fell back at 0 of 45 points. In the CI run of commit 0df16ce the 20 mismatch trims of each corner fell back at 12 of 887 operating points at tt, 30 of 884 at ss_cold and 4 of 883 at ff_hot.

The core fixture also solves with KLU in place of ngspice's default sparse solver. A trim at ss_cold took 100 s with KLU and 121 s with the default solver, and a softstart run at tt 111 s against 138 s, each pair run side by side. The trim's codes, Vout errors and trips were equal, except one hysteresis figure at tt that moved by one 0.02 mA step. The noise bench keeps the default solver, because KLU breaks ``.noise``.

READY set at the end of the start delay
---------------------------------------

The first CI run after the core fixture moved to KLU (commit c922d67) missed ready_ramp and ready_fb at ff_hot: in the softstart bench's 20 mA start READY rose 10.7 us after EN, at the end of the start delay, with SS and fb still at 0. The same deck run alone from a fresh operating point did not show it, so the latch's fall had depended on the path of the run, the numerical accident that a latch released at an edge leaves. READY's latch was set by a NAND of the two comparators and run, and cleared only while run was low. It is now cleared through the start delay as well, by a copy of PASS_RUN, it is set only after the set condition has held for 3.6 to 5.5 us (a 0.25 uA mirror unit into 0.5 pF), and it is skewed to reset. With these changes alone the bench still read READY high for one time step at PASS_RUN's edge at ff_hot, which a saved run showed as the latch's two nodes exchanging states for one step and then returning. The latch's reset input then came from its own inverter with L = 4 um, like run's. That cleared ff_hot, but at tt the 20 mA start and the brown-out set READY at the release edge, which still took about 3 ns. The same run with a 5 ns step limit did not flip, so the integrator had stepped over the edge with a 100 ns step. The inverter's pull-up is now a 0.25 uA mirror unit into 0.13 pF, so that release rises over about 2.5 us and falls at once, and the runs at every corner resolve the edge. Every bench that runs a start (softstart, brownout, start, powerup, modes) now prints the latch node's distance from its nearer rail at the end and fails when it is more than 0.1 V.

Output capacitor drawn back through the array as VIN collapsed
--------------------------------------------------------------

Design review case T4 found that VIN falling from 5.5 V to 0 in 10 us at ff_hot and 3 mA drew up to 1.48 A back out of the output capacitor, with the gate at -0.35 V. In lockout the gate was tied to VIN, so once VIN fell below VOUT the array conducted with VOUT as its source, and its drains forward-biased into the well on VIN. The buffer's pull-ups and gate switch, with drains on GATE in VIN wells, clamped the gate near VIN + 0.5 V, and the follower still sank it (case Q3). The array's n-well and those wells are now on WELL, which a cross-coupled PMOS pair switches to the higher of VIN and VOUT, the gate is held at WELL while PASS_RUN is low, and an NMOS switch on PASS_RUN opens the follower's path to VSS. The reverse_current bench then read a peak of 0.119 mA at tt and 0.203 mA at ff_hot. The rest comes from the band where VIN is within a threshold of VOUT, in which neither switch conducts and WELL, and with it the gate, sits 0.4 to 0.6 V below VOUT. With VIN at 0 the pull-up units conduct from GATE to VIN, because their gates on IBBUF have fallen with VIN, and about 65 uA keeps flowing out of the VIN pin at ff_hot.

Well left to leakage in the overdriven core
-------------------------------------------

With WELL switched by the cross-coupled pair alone, the headroom bench's margin fell from 1.025 to 0.911 V at ss_cold. In its overdriven core VOUT rises to 3.56 V at 3.6 V of VIN, so neither switch conducts, and the operating point put WELL at 2.81 V, held only by junction leakage and gmin. The pull-ups, with their wells 0.79 V below their sources, carried several times their 12 uA, and the follower's source rose with it (the run switch below the follower dropped 5.6 mV). A third switch now holds WELL at VIN while PASS_RUN is high, driven from an inverter on WELL so that it is off once the lockout has dropped PASS_RUN, and the margin reads 1.025 V again.

Operating points falling back again with the switched well
----------------------------------------------------------

With the array's well on WELL, the trim bench at tt fell back to true gmin stepping at 75 of 889 operating points over its 20 mismatch samples (1 to 10 a sample), where three samples of the same seeds before the change fell back at none of 44 each. The node is new to the DC solution: the bodies of the 530 array units and of eleven buffer devices now hang on WELL, which reaches VIN only through switches, instead of sitting on a source. With the cross-coupled pair alone the first two samples fell back at 12 and 7 points, with the run switch that holds WELL at VIN at 5 and 1, with the run switch but without the follower's NMOS switch at 2 and 6, with the array's body back on VIN and the buffer unchanged at 0 and 2, and with the array on WELL but the pull-ups and the gate switch back on VIN at 1 and 3. The 20 samples took 24 minutes of one core (71 s a sample), and the four samples before the change 224 s (one of them ended early on a signal), so the fallbacks have cost little run time here. Neither part alone accounts for the fallbacks, and the cause inside the continuation has not been found.

Pass driven fully on at the end of the preset
---------------------------------------------

The first preset ended when a copy of the error amplifier's SS and fb devices, 1.5 to 1 at their current density, found SS past fb by the amplifier's offset. In the softstart bench at tt the pass was then released with SS 44 mV past fb, and VIN drew 519 mA at 0.1 mA of load and 511 mA at 20 mA for about 1 us, against limits of 40 and 80 mA. While the pass is held, the amplifier has no loop, so any lead of SS over its balance leaves its output at the rail, and the buffer passes that to the gate at the release. During the ramp the amplifier's balance read about 22 mV of SS past fb at tt, less than the copy's offset and its comparator's delay together. The comparator was then made a one-to-one copy with its SS device a tenth wider, so that the preset stops near fb and the ramp closes the rest of the gap after the release, and later a fifth narrower (see the notes below).

Operating points failing dynamic gmin stepping after the preset was added
-------------------------------------------------------------------------

With the preset, every whole-core operating point of the dip, late-reference and softstart benches failed dynamic gmin stepping at tt (5 of 5, 4 of 4 and 6 of 7), and at ss_cold the transient's operating point failed true gmin and source stepping as well and fell back to a transient operating point with the output at 7 mV, so the dip bench started from a core that was not running. Bisected on the tt core deck (one operating point at 25 C and 5.0 V and one at -40 C and 3.6 V), both failed, and both completed with PASS_RUN taken from hold again, that is, with the preset's end out of the pass's path. The preset's end was a node set through the 0.25 uA of a mirror unit and kept by a feedback device, and the comparator's tail was switched off outside the preset, so that its nodes hung on unbiased devices. Keeping the comparator biased left both failures, and dropping the feedback device left one. With the set and keep paths fed through a full-size PMOS, dynamic gmin stepping completed at both points. That PMOS is now opened by hold, which alone resets the node, and the comparator's tail stays on VIN, drawing 0.25 uA.

Preset ended before fb had risen
--------------------------------

With fb held at 0 until the end of the start delay, the dip bench at tt released fb and began the preset together. fb rose from 0.04 V to 1.14 V over about 3 us through the tap's resistance, the comparator read SS as past fb at the first instant, and the preset ended with SS at 23 mV. The output then waited for the ramp from zero and fell to about 1.17 V. At ss_cold and ff_hot the same design had read correctly. fb is now held only while discharge is high and is released with run, so that it has settled by the end of the delay, when the preset reads it.

Preset ended by its own switching edge, and a late stop at a start from zero
----------------------------------------------------------------------------

With fb released with run, the dip bench at tt still ended the preset at once. Saved nodes showed preset_end, which floats while the preset runs, kicked from 0 to about 1 V at hold's fall, when a NOR gate of hold and preset_end that switched the preset source raised its output and coupled the edge back through its own gate. A 0.13 pF capacitor on preset_end held the kick down but slowed the set, and the softstart bench then drew 0.41 A at 0.1 mA and 0.39 A at 20 mA at the release. The NOR gate was removed, and the preset source is now switched by two PMOS in series with their gates on hold and preset_end, which brought the dip's lead to 0.15 mV. In the same run of the softstart bench SS still led fb by 41 mV at the release of a start from zero, and the pass drew 0.41 A. The comparator, alone on a ramp of 0.22 V/us with fb at 0, switched with SS at 17 mV, and 18 to 24 mV late with fb at 20 to 100 mV, because its inputs sit near ground and its currents are 0.125 uA. Its SS device is now a fifth narrower than its fb device, so that equal inputs read as reached, and the preset source is halved to 2 uA.

fb below ground at the end of a short start delay, and a rail-up signal withdrawn
---------------------------------------------------------------------------------

With the start delay cut to about 8 us from run and fb released with run, the softstart bench at tt released the pass with fb at -40 mV and SS at 0, so that SS led fb by 40 mV, and VIN drew 0.38 A at the release. fb had swung to -0.1 V about 5 us after EN, together with a smaller dip of SS, as the error amplifier's bias came up, after the code rail was already up. A rail-up signal from the divider (a copy of its rail amplifier's diode, sinking 0.5 uA while the rail is in regulation) was tried to gate fb's release and the delay's charge. The delay then had to run about 10 us after the rail was up, which cleared the start (SS 2.8 mV past fb at the release), but the trim bench at tt fell back to true gmin stepping at 39 of 44 operating points, against 0 of 44 without it, and reset by the rail the delay had a second, stable state with the pass held. The rail-up signal was withdrawn. The delay now runs about 12 us from run (0.25 uA into 1.2 pF), and the start released with SS 2.3 mV past fb at 0.1 mA and 2.6 mV at 20 mA, with 0 of 45 and 0 of 44 fallbacks in two trims at tt.

Preset ended by the hold switch's edge at ff_hot
------------------------------------------------

With the preset source switched by two PMOS in series, hold's switch next to the source and preset_end's next to SS, the dip bench at ff_hot ended the preset with SS at 10 mV and fb at 1.17 V, and VOUT fell to 1.09 V, while tt and ss_cold read correctly. At hold's fall the node between the switches rose to VIN and coupled through the second switch's gate into preset_end, which floats while the preset runs. The switch on preset_end is now next to the source, whose node already sits at VIN, and hold's switch next to SS. The same bench then read 1.705 V at ff_hot.

Brown-out restart without the preset at ss_cold and ff_hot
----------------------------------------------------------

After a brown-out to 1 V for 1 ms the brownout bench released the pass with SS 5.7 mV past fb at tt, but 827 mV short of it at ss_cold and 741 mV short at ff_hot: the preset ended at once, and those two restarts ramped from zero as before the preset, with peaks of 19.9 and 28.6 mA against the row's 80 mA. The dip bench, where the bias block keeps running at 2.6 V, preset correctly at all three corners. At 1 V the bias block stops, and it restarts on VIN's return. At ff_hot, with fb and PASS_RUN saved, fb had settled at 0.756 V about 1 us before the delay ended, and the preset then ended within about 0.15 us with SS at 15 mV, so it was the comparator or the latch that read SS as at fb, not an unsettled fb. The cause was not isolated, and the case is open.

One fallback to true gmin stepping left in the trim
---------------------------------------------------

With the final soft start, two trims at tt (samples 1 and 2) fell back to true gmin stepping at 1 of 45 and 0 of 44 operating points, against 0 of 45 and 0 of 44 before the supply floor and the preset, and 0 and 0 with the preset switches in their first order. The one fallback is the trim's third operating point. A 0.13 pF capacitor on preset_end with the switches back in their first order, which would have kept the operating points of that version, did not stop the preset from ending at once in the dip bench at ff_hot, so the kick there is not only capacitive, and it was withdrawn. The case is open.

Gate clamp replica off its share at ff_hot
------------------------------------------

The first gate clamp used a replica of a fifth and then two fifths of a pass unit's width (2 and 4 um at L = 0.5 um), with the sink scaled to the same share. In a scratch run of the 20 mA short at ff_hot the clamp held the pass current at 54 mA, about the limit itself, and the limit loop no longer had anything to do. An ammeter in the replica's drain read 195 uA at 50 mA of load from a 4 um unit, four times its share by width, while a 10 um unit read 131 uA, a ratio of 1:383 against the array's 1:398. The replica is now one unit of the array's own size, and the sink 400 uA.

Gate clamp held too low with the sink in triode
-----------------------------------------------

With the sink's drains directly on excess, the pull-up device turned on at one NMOS threshold, about 0.45 V at ff_hot, where the sink was still in triode and carried well under its 400 uA. The clamp then held 115 mA at ff_hot, about twice the limit, against 133 mA at tt, and excess rested at 0.28 V at 20 mA. The pull-up's source now sits on a diode, so that it conducts near two thresholds, and a cascode keeps the sink's drain capacitance off excess. The clamp then held 140 to 150 mA at tt and ff_hot in the same runs, with a peak of 268 mA at tt against 298 mA before the sink was made narrow and short.

Switch spike in the short's peak current
----------------------------------------

The short bench's switch closes within one time step. In the 20 mA short the VIN current read 603 mA at the one time point where the switch closed, 10 ps long, and 94 mA 4 ns later, a displacement current through the pass array's gate-drain capacitance as VOUT fell by 1.7 V at once. The short from 20 mA now closes as a conductance ramped over the 10 ns edge of the switch's control, and short_peak reads that run. The short from 1 mA keeps the switch, so its input_peak_ma, which no row reads, still holds such a spike.

Deck error read as the previous run
-----------------------------------

A short bench started while the detector's port list was being changed parsed one deck with the new top and the old detector cell. ngspice printed "Too many parameters for subcircuit type" and "Simulation interrupted due to error!", kept the previous circuit and ran its transient again, and the bench printed the same peak, 560.15 mA, for both of its later runs. The fixture treats only lines that begin with "error" or "fatal" as errors, so neither line failed the run. The run was discarded and repeated after the change.

Current limit bench on the unstarted state
------------------------------------------

With the gate clamp and the detector's start hold in the core, the current_limit bench at ss_cold stopped at 5.5 V with a singular matrix. Its bisection had solved the load at 47.6 Ohm to Vout = -2 mV, with PASS_RUN low, the start delay's node at 0 and READY low, and the next point did not converge. The same bisection on the core without the hold, at the same commit, solved every point started. A fresh parse and operating point at 67.8 Ohm landed on the same unstarted state, while its neighbours did not, so neither smaller steps in load (each operating point begins with gmin stepping in this core) nor a DC sweep, at about 0.6 s a point, gave a dependable path. A nodeset on the latch and delay nodes had no effect. The bench now checks PASS_RUN at every point and solves a point that lands unstarted again from a fresh parse, 0.01 % heavier each time, up to three times. At ss_cold three points needed one more solve each. In the same walk READY's latch read 2.03 V, its balance point, at two loads while PASS_RUN stayed high, so the bench does not read READY.

Preset ended at once after a dip in the merged core
---------------------------------------------------

With the switched well, the gate clamp and the detector's start hold merged beside the preset, the dip bench at tt read 1.009 V again: the pass was released with SS at 0 and fb at 1.16 V, so the restart ramped from zero. The preset comparator read correctly, and preset_end, which has no driven path while the preset runs, went from 0 to VIN within the 100 ns step in which hold fell. With a 10 ns step limit the same edge kicked preset_end 0.3 V below ground, as the gate coupling of the reset device predicts, and the preset ran to fb. A keeper that held preset_end low while SS was behind (a stack gated by behind and preset_end_b, and then a single long device gated by behind) resolved the dip at 100 ns, but with either one the whole core's operating point at ss_cold with a 90 Ohm load failed dynamic and true gmin stepping and source stepping, and the transient operating point that ngspice then took left the output at 0. The keeper was withdrawn, and the dip bench runs with a 20 ns step limit, which resolves the edge (dip_vout 1.689, 1.654 and 1.713 V at tt, ss_cold and ff_hot). preset_end still floats through the 11 us preset, so leakage into it at 125 C is not bounded by any run here.

Operating points at 125 C failing every continuation method in the merged core
------------------------------------------------------------------------------

The first CI run of the merged transitions (commit f42a46a) failed 18 of 56 items. Most runs at ff_hot, seven trims at ss_cold and two at tt had operating points for which dynamic and true gmin stepping and source stepping all failed, and ngspice's transient operating point then returned a state with the soft start not started and VOUT at -4.7 V under the fixture's current-source load (function read 393 % at ff_hot). On the ff_hot corner netlist of that run the operating point converged at 25, 85 and 105 C and failed at 125 C, and it converged with any one of the soft-start, buffer or limit cells put back to its state before the merge. Solver options (more gmin and source steps, more iterations, the default solver in place of KLU, a longer transient operating point) and node sets did not help, and resistors of 10 GOhm from single nodes to ground helped one operating point and not the mismatch samples. Over eight mismatch samples at 125 C the operating point failed at seven. With the soft-start cell of commit 5641249 all eight converged, and with the present cell less the device that held good low while disarm was high all eight converged as well. That device closed a second loop around the lockout comparator: good sets the hysteresis device, the hysteresis device moves floor_tap, floor_tap moves disarm through the 0.5/20 floor device, and disarm held good. The floor now joins the lockout after the comparator, released being a NOR of lockout and disarm, and the hysteresis loop holds only the comparator. With it, eight samples at 125 C and eight at -40 C converged with no transient operating point, and regulation and psrr at ff_hot read 0.56 % and 64.6 dB again.

VIN floor of the late-reference run after the floor left the hysteresis loop
-------------------------------------------------------------------------------

With the floor after the comparator, vref_release read 1.18 V at tt and 1.48 V at ss_cold (2.58 V at ff_hot): released pulsed high for about 40 us with VIN near 1.2 to 1.4 V, before the bias block had started, because the unbiased comparator's output rests high on its PMOS leakage and disarm, whose pull-up is a bias mirror unit, rests low. Nothing starts in that window, since the start delay charges from the same bias, and READY did not pulse (vref_late 0 at every corner), but the lockout logic has released. The attempts were the floor holding good low inside the hysteresis loop (2.69, 2.65 and 2.74 V, met, but the whole core's operating point at 125 C failed as above), the floor as a NAND input of the lockout ahead of the hysteresis device (0.53, 0.92 and 0.93 V) and the floor as a NOR input after it (1.18, 1.48 and 2.58 V). A floor that holds with the bias block unbiased needs a pull-up on disarm, or a pull-down on good, that does not come from the bias, and no device here gives a defined current of that size at every corner without a weak stack. vref_release stays on the pending list with its best figure from the NOR form.

Trim operating points that landed before the start
--------------------------------------------------

With the shutdown hold and the limit's pull mirror in the core (commit 57c141e), the trim at ss_cold read a Vout error of 366.72 % at mismatch sample 7, and other samples stopped with no detector trip between 1 and 12 mA. Bisected on sample 7, an operating point at 3.6 V, 20 mA and -40 C failed dynamic and true gmin stepping and source stepping, and ngspice's last resort, a transient of 10 us from zero with the sources at their DC values, returned Vout at -4.78 V with the start delay's node not yet charged: the macro held in its start, which is not a DC state. The fixture's load, an ideal current sink, pulled Vout to -5 to -15 V in iterates that held the pass off. Pins on single soft-start nodes each helped that point, while pins on the bias nodes and solver options (a shunt resistance, the gmin factor, more iterations, node sets) did not or changed the outcome from point to point. The load is now an electronic load that sinks its current down to a clamp diode about 0.7 V below ground, through 1 Ohm, and the six grid points of that sample then converged with dynamic gmin stepping. Over 20 mismatch samples a corner the compliance load alone still left five samples wrong or stopped: two at ff_hot read 117 % from a transient operating point with READY low, two at ss_cold found no trip, and one at tt stopped when the transient operating point's time step collapsed at the clamp diode. The transient operating point now runs for 3 ms with 10 us steps, past READY at every corner, the diode has a 1 Ohm series resistance, and every operating point that the benches read checks that FB is within 2 % of VREF and fails the run with an error if it is not. A first form of that check read READY, and in the CI run of commit 0c6f325 it turned the planted fault of the converter's tenfold resistor from caught into an error: the fault moves READY's fb condition past fb, so the faulted macro regulates at DC with READY low. In the same run the system bench at ss_cold stopped because the first point of its transient, a transient operating point, sat 66 uV from the trimmed core's operating point, against the 20 uV by which it checked that the mismatch draw had repeated; it now allows 0.2 mV, a tenth of the trimmed Vout's spread over mismatch. In the CI run of commit e1fb302 the FB check turned the planted fault of the well switch's exchanged gates into an error in turn: that fault leaves FB 2.2 % above VREF at the trim's first operating point, a DC solution that gmin stepping had reached. The check now applies only to an operating point that ngspice reached by its transient operating point. In a run of the fixture of commit 0c6f325, the 20 samples of each corner then all completed and met their rows; true gmin stepping was still taken at 11 of 887 operating points at tt, 67 of 886 at ss_cold and 21 of 894 at ff_hot, and the transient operating point at 8, 19 and 3 of them, each of which ended started. A sample took 70 to 136 s of one core. The fallbacks themselves are not removed, and the cause inside the continuation has not been found.

vref_release met after the shutdown hold on good
------------------------------------------------

In the CI run of commit e1fb302 vref_release read 2.61 V at tt, 2.55 V at ss_cold and 2.58 V at ff_hot, and the pending row above was removed. The only change to the soft-start cell since the three attempts is the NMOS that holds good low in shutdown (w = 1, l = 0.5, its gate on EN_HV_B). In a trace of the vref_late bench at tt on that tree, with EN_HV_B low, good rested near half of VIN while VIN rose from 0.5 to 1.4 V, and released stayed at 0 until disarm fell at 2.6 V. The off device's leakage against the comparator's PMOS leakage is the likely reason that good no longer rests high before the bias block starts, but the two leakages were not measured apart, so the release below 2.2 V is held by a leakage balance that only this bench's three corners have shown.

CI time with the transitions
----------------------------

The CI run of commit e1fb302 took 29.3 minutes and 204 CPU minutes on 8 cores up to the first configuration's verdict, with the spec stage CPU-bound at 185 CPU minutes, of which the 60 trim samples took about 95 and the trims inside the other benches about 30 more. Profiled at tt, a trim sample spent 53 s in its 22 load staircases and 24 s in its 22 operating points. The trim now reads the detector's codes outward from code 4 only until a code trips beyond 4.8 mA, two or three codes where it read eight, and its coarse search at code 4 covers 3 to 7 mA for the assert and 6 to 2 mA for the release before the whole range. Four samples at tt and four at ss_cold then printed the same codes, errors and trips as before to the last digit, in 59 to 74 s against 83 to 101 s at tt and 65 to 113 s against 85 to 136 s at ss_cold.
