Soft start, undervoltage lockout and READY
==========================================

``umbrid_softstart`` (``ip/umbrid_softstart.sp``) brings the output up along a ramp after EN rises or after VIN returns, holds the ramp discharged while EN is low or VIN is below the lockout threshold, and raises READY once the output is up. After a dip below the lockout the ramp restarts from the output's present level rather than from zero. The ramp (SS) drives a third input device of the error amplifier, beside the VREF device, so that fb follows the lower of SS and VREF. Every device is a g5v0d10v5 transistor or a kit passive, except the output inverter, which is a sky130_fd_sc_hd cell on VDD18.

Ports
-----

The port order is VIN VSS VDD18 VREF FB IBSS EN_HV EN_HV_B SS READY PASS_RUN READY_HV_B.

===========  =========  =======================================================================================
Port         Direction  Function
===========  =========  =======================================================================================
VIN          supply     Input supply, wells, lockout divider
VSS          ground     Ground
VDD18        supply     Rail of READY's level shift
VREF         input      1.2 V reference, gates only
FB           input      Divider tap, two gates and the device that holds it at 0 through the start delay
IBSS         output     Bias diode, draws 1 uA through the bias block's IBSS sink
EN_HV        input      Enable at VIN level, high is on
EN_HV_B      input      Complement of EN_HV
SS           output     Ramp, to the error amplifier's soft-start input
READY        output     High at VDD18 once the output is up after a start
PASS_RUN     output     High once the start delay and the preset have ended, releases the buffer's gate pull-up
READY_HV_B   output     Complement of READY at VIN level, for the detector's hold
===========  =========  =======================================================================================

In the macro, EN_HV and EN_HV_B come from EN through the level shifter ``umbrid_levelup``, which reads EN as low while VDD18 is down (see Enable, level shifter and shutdown).

Design
------

A small amplifier holds the node string_ref at VREF through an NMOS follower, so that 1 uA flows in the 1.2 MOhm of res_high_po below string_ref. The same current flows in 0.45 MOhm above it, which puts string_top at 1.65 V. A tap 3 % of the way down gives string_low at 1.164 V, 97 % of VREF. The follower's drain current comes from a PMOS diode of twenty units, and one more unit (XPRAMP) charges the 18 pF ramp capacitor with 50 nA. The ramp's slope is therefore VREF over twenty times R times C, and the time from 0 to VREF is 20·R·C, about 400 us at tt. It depends on the resistor and capacitor corners and the mirror ratio, and not on the bias current, which spreads from 1.65 to 3.04 uA over the corners. The amplifier and the four comparators are PMOS pairs with NMOS diode loads whose currents are mirrored to a push-pull output, each with a 0.25 uA tail mirrored from IBSS. The amplifier's output pole, set by 0.5 pF on the follower's gate, is its dominant pole, because the follower keeps string_top at tens of kOhm.

Once the ramp passes VREF, the SS input device turns off and the error amplifier is as it was. SS keeps rising until XPRAMP runs out of headroom near VIN. The SS device is a copy of the VREF device (W 100 um, L 1 um), so both carry half of that side's current where SS crosses VREF. It adds only its off-state capacitance to the tail and to the folding node.

The lockout compares VIN divided by 4.6 MOhm of res_high_po with VREF. While VIN is low, an NMOS shorts the bottom 0.2 MOhm of the divider, so the divider releases at 3.1 V and locks out again at 2.9 V. A PMOS switch on EN_HV_B disconnects the divider while EN is low.

Because the comparator reads a ratio to VREF, a late or absent reference would release it at a low VIN. Two conditions of the cell's own therefore stand beside it. A tap of the same divider (floor_tap, 0.492 of VIN while locked out) drives an NMOS of W 0.5 um and L 20 um, and VREF drives a wide NMOS below it. Together they pull the node disarm down against one 0.25 uA mirror unit once floor_tap is past about 1.2 to 1.4 V and VREF is past about 0.7 to 0.95 V. The long device sits near its zero-temperature point at that current, and the supply floor read 2.60 V at tt and ss_cold and 2.66 V at ff_hot (uvlo bench), below the lockout's 2.9 V, and the VREF-relative thresholds are unchanged wherever the reference is present. While disarm is high the lockout holds, since the lockout node is a NAND of the comparator's output good and the complement of disarm, and released, its inverse, drives the discharge gate. The floor first held good low through a full-size NMOS, inside the comparator's hysteresis loop, and the whole core's operating point at 125 C then failed every continuation method (see the failure log). A PMOS on EN_HV pulls disarm high while EN is low, so that the lockout has a defined state in shutdown. Nothing in the lockout then depends on VREF to hold it locked, and no node hangs on a stack of weak devices. Below about 1.5 V of VIN the bias block has not started, nothing drives good up, and it stays at ground.

The discharge node is high while good is low or EN_HV is low. It clears both READY comparators and holds fb at 0 through an NMOS on the tap, since the tap has no path to ground while the code rail is down. Its inverse, run, releases fb and starts the start delay, 0.25 uA into 1.2 pF up to half of VIN (about 12 us at 5 V). Until the delay has ended, hold is high and keeps SS at 0 through the ramp's discharge device (W 2 um, L 1 um), which still sinks 1.5 uA at ss_cold with its gate at 1 V. The delay covers the bias block's start and the code rail's rise at a start from EN, and it lets fb settle to the output's present level before the preset reads it. At a start from EN, fb swung to about -0.1 V some 5 us after EN, as the error amplifier's bias came up, and was back near 0 V within about 10 us.

When hold falls, the preset begins. A 2 uA source of eight mirror units charges SS at about 0.1 V/us until a comparator finds SS at fb, and only then does PASS_RUN release the buffer. After a dip or a brown-out, SS is set to the output's present level within about 11 us, and the output follows the ramp up from there instead of waiting for a ramp from zero. A start from EN or from a power-up finds fb near 0 and ends the preset at once. The comparator is a one-unit copy of the others with its SS device a fifth narrower than its fb device, so that equal inputs read as reached. The preset thus stops a few millivolts short of fb, and short of the error amplifier's balance, which lies about 22 mV of fb past SS at tt because the amplifier's SS device is 1.5 times its partner. The output's target at the release is therefore a few tens of millivolts below its present level, and the ramp closes that gap within about 10 us. The preset must not stop past the balance. While the pass is held the amplifier has no loop, its output then sits at its rail, and at the release the pass conducts fully until the loop recovers, 0.4 to 0.5 A for about 1 us in the first versions. The preset's end is a latch that hold resets, set and kept through a full-size PMOS that hold opens. The comparator stays biased at all times (0.25 uA), and both choices keep every node defined at an operating point (see the failure log).

READY is the output of a NAND latch. It is held cleared while the start is held, that is while run is low and through the start delay and the preset, by release, a copy of PASS_RUN. It is set when the ramp is past string_top (SS at least 0.45 V past VREF) and fb is past string_low (97 % of VREF) while release is high, and only once that condition has held for a few microseconds: while it holds, 0.25 uA charges about 0.5 pF, and set_b falls when that node passes half of VIN, after 3.6 us at 3.6 V and 5.5 us at 5.5 V. A glitch of either comparator therefore cannot set it. The latch is skewed to reset, with its reset-side devices twice as wide and its opposing feedback devices long, so that a disturbance from the balance point resolves to reset. release comes from its own inverter, whose pull-up is a 0.25 uA mirror unit into 0.13 pF, so that it rises over about 2.5 us and falls at once. Released by an edge of a few nanoseconds, the latch flipped in runs with a 100 ns step limit. A load step after READY rises does not clear it. The ramp comparator's SS device is twice as wide as its other input, so that it reads as not past while both inputs sit near 0 V just after a start, before the string is up. The latch's output drives a g5v0d10v5 inverter on VDD18 and a sky130_fd_sc_hd inverter, the same level shift as the detector's, so READY is low while VIN is down.

While EN is low, a device on EN_HV_B holds the follower's gate at VSS. The string and the ramp source then draw nothing, and once the bias block stops in shutdown the cell draws only leakage.

Sizes
-----

=========================  =================================  ============================================================
Device                     Size                               Reason
=========================  =================================  ============================================================
XPBIAS                     1/8, four units                    1 uA from IBSS, so that each one-unit tail carries 0.25 uA
XRTOP, XRMIDDLE, XRBOTTOM  res_high_po w 0.35, l 451.6,       0.45, 0.036 and 1.164 MOhm with each device's 0.9 kOhm of
                           35.28, 1169.6                      ends, 1 uA from VREF
XNFOLLOW                   10/1                               Low gate voltage, holds the string down to 3.1 V at ss_cold
XCCONVERT                  MIM 16 by 16 um                    About 0.5 pF, the amplifier's dominant pole
XPSOURCE, XPRAMP           1/8, twenty units and one          50 nA of ramp current
XCRAMP                     MIM 95 by 95 um                    About 18 pF, ramp near 400 us at tt
XNDISCHARGE                2/1                                1.5 uA at 1 V of gate at ss_cold, 0.1 nA of leakage at ff_hot
XRUTOP, XRUFLOOR,          res_high_po w 0.35, l 2241.7,      Lockout at 3.1 V rising and 2.9 V falling, floor_tap at
XRUBOTTOM, XRUHYSTERESIS   463.3, 1708.6, 200.2               0.492 of VIN while locked out
XNFLOOR                    0.5/20                             0.25 uA near the zero-temperature point, a floor of 2.60
                                                              to 2.66 V over the corners
XNREFGOOD                  4/1                                Reference good at about 0.7 to 0.95 V of VREF
XPLOCKARM, XNLOCKARM       1/0.5                              The floor's input of the lockout NAND
XCDELAY                    MIM 24 by 24 um                    About 1.2 pF, a start delay near 12 us at 5 V
XPPRESET                   2/2, eight mirror units            2 uA, SS preset at about 0.1 V/us
XPPA, XPPB                 0.8/1 against 1/1                  Equal inputs read as reached, so the preset stops short
XPENDSOURCE                1/0.5, gate on hold                The preset's end set and kept at full strength
XPSF, XCSF                 1/8 mirror unit, MIM 16 by 16 um   0.25 uA into 0.5 pF, READY's set must hold 3.6 to 5.5 us
XNQ1, XNQ2, XPQB2          2/0.5                              Reset side twice as strong as the set side
XPQ2, XNQB1                1/2                                Weak feedback against reset
XPRELEASESOURCE,           1/8 mirror unit, MIM 8 by 8 um     0.25 uA into 0.13 pF, the latch's reset released over
XCRELEASE                                                     about 2.5 us
XPRA                       8/1 against 4/1                    Reads as not past while SS and string_top are both near 0 V
XPRUN, XNRUN               1/4                                Slow edge of run into the latch
=========================  =================================  ============================================================

Measured figures
----------------

The rows of this block (ramp_time, start_current_light, start_current_heavy, start_overshoot, ready_time, ready_ramp, ready_fb, uvlo_rising, uvlo_hysteresis, brownout, vref_late, vref_release, dip_vout, dip_recovery and start_pwm_en) are given at each corner in the README's results table and the datasheet's electrical characteristics, both generated from one sign-off run that they name. The softstart, brownout, dip and vref_late benches trim the Vout code at 25 C and 5.0 V and then run at the corner's temperature and supply, without the clock and the counter. The uvlo bench runs the bias block and the soft-start block alone. The start bench trims both codes and runs the counter co-simulated.

The softstart bench holds EN low at the operating point, raises it at 10 us through 1 kOhm and runs 1.6 ms, once with 18 kOhm and once with 90 Ohm of load (0.1 and 20 mA at 1.8 V). Resistive loads are used because a current sink would pull VOUT below ground while the pass device is off. The settled values come from an operating point with EN high. ramp_us runs from EN's rise until fb first comes within 1 % of its settled value. A ramp or READY that has not risen by the end of the run is printed as the time to the end, a lower bound, with a note. Overshoot reads slightly negative because VOUT approaches its settled value from below and never passes it. The uvlo bench sweeps VIN from 2.4 V to the corner's supply in 1 ms and back in 1 ms, and reads good where it crosses half of VIN. The brownout bench runs at 3 mA (600 Ohm) and takes VIN from the corner's supply to 1 V in 10 us at 20 us, holds it for 1 ms and returns it in 10 us. peak_ma is the highest VIN current after the return begins. The softstart, brownout and dip benches print ss_less_fb_mv, SS less fb where PASS_RUN rises through half of VIN, for each restart. The uvlo bench also ramps VIN from 0 to the corner's supply in 1 ms and prints floor_v, the VIN at which disarm last falls through half of VIN.

The dip bench runs at 20 mA (90 Ohm) and takes VIN from the corner's supply to 2.6 V in 1 us at 20 us, holds it for 5 us and returns it in 1 us. It limits its time step to 20 ns, because the preset's end node has no driven path while the preset runs and a 100 ns step flipped it at hold's fall, ending the preset with SS at 0 (see the failure log). dip_vout_v is the lowest VOUT after the dip begins, dip_recovery_us the time from the dip's end until VOUT stays within 1 % of its value before the dip, and ready_low_us the time for which READY is low. READY, and with it PWM_EN, is low through the restart by design, since the ramp must pass string_top again. The vref_late bench ramps VIN from 0 to the corner's supply in 1 ms with EN high from the start, at 3 mA (600 Ohm), while VREF rises as 1.2 V (1 - exp(-t / 0.5 ms)), made by a decaying sink on the fixture's 100 Ohm reference resistor, and runs 2.2 ms. The lockout releases where released rises through half of VIN, and vref_release_v is the VIN there. vref_late counts READY's rises before that moment and those at which VOUT is more than 3 % from 1.5 times the VREF of the moment, and a run in which READY never rises fails.

A bench run took 79 to 103 s of one core for softstart, 51 to 54 s for brownout and 2 to 3 s for uvlo (commit 37e9822). With the preset, by the run folders' file times with other runs beside them, a run took 17 to 21 s of one core for dip and 35 to 45 s for vref_late at the three corners, and 112 to 130 s for softstart. A first timed run of the start bench took 8.0 minutes of one core at ss_cold, before the core fixture solved with KLU. In the ``make modes`` run of commit 0df16ce, with five runs beside it, it took 6.5 minutes at ss_cold and 5.1 minutes at ff_hot (by the run folders' file times), of which the run with the counter from EN's rise to 100 clocks after READY took 5.1 and 3.5 minutes. Three such runs would add about 17 CPU minutes and three jobs of several minutes to CI, so CI runs start_pwm_en at tt, and ``make modes`` runs it at ss_cold and ff_hot.

Both transient benches use Gear's method. With the trapezoidal rule and a 100 ns step limit, the READY latch flipped for one time step at EN's rise in the first runs (see the failure log).

Effect on the other rows
------------------------

At 0.1 mA, 3.6 V and tt the quiescent bench gives 78.28 uA, against 73.07 uA with the soft-start block and its two EN inverters left out of the same core (commit 37e9822). Of the 5.2 uA, 1 uA is the bias diode, 1 uA the string, 0.8 uA the lockout divider, 1 uA the four tails and about 1 uA the comparators' output branches. The stand-in EN inverter drew 0.25 uA through its weak pull-up at 3.6 V (1.9 uA at 5.5 V), which the level shifter removed. In the CI run of commit 0df16ce, with the level shifter, the lockout's wider output legs and the filtered READY latch, the quiescent bench gave 78.51 uA, of which the soft start drew 4.96 uA and the level shifter 0.49 uA (the bench's split by block). With the supply floor, the reference-good level and the preset, the bench gave 78.99 uA at tt and 3.6 V, of which the soft start drew 5.44 uA, against 78.51 and 4.96 uA for the same bench on the design before them, run side by side. Of the 0.48 uA, 0.25 uA is the preset comparator's tail and most of the rest the branch that pulls disarm down. The lockout's output legs are back to one unit each, since the sink that they had to outweigh is gone.

Against the same core with the OTA's SS device removed, the worst phase margin moved from 72.51 to 72.35 degrees at ss_cold and from 75.54 to 75.31 degrees at tt, the derated-capacitor margin from 57.99 to 57.93 degrees at ss_cold, and PSRR at 1.8 MHz from 62.91 to 62.84 dB at ss_cold and from 64.27 to 64.15 dB at tt (stability and psrr benches, commit ac12bc1). With the block in place at commit ac12bc1, every other row that the block can move was met at the corners run: phase_margin, stability_derated, psrr, psrr_band, code_rail_level and code_rail_rejection at tt, ss_cold and ff_hot, function at all three, the trim rows at ss_cold with two mismatch samples, the model rows at all three, bias_startup and bias_settle at tt and ss_cold, switch_clock, ripple_immunity and switch_vout at ss_cold and ff_hot, line_immunity at ss_cold, current_limit and limit_quiet at tt, the short-circuit rows and gate_headroom at ss_cold. The change after that commit moved only the ramp comparator's tap and the discharge device, which these rows do not reach, and they were not run again. In all of them SS rests near VIN, where the SS device is off.

Planted fault
-------------

``tests/faults/softstart_resistor_tenfold.patch`` types the length of XRBOTTOM as 11696 for 1169.6. The string then carries about 0.1 uA and the ramp a tenth of its current. Applied to a copy at commit 566d59a, the softstart bench read ramp_us as its lower bound of 1600 us at tt, ss_cold and ff_hot (fb had not reached VREF by the end of the run), and the ramp_time row missed at every corner (schematic). ready_time missed as well.
