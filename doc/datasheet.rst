umbrid
======

umbrid is a trimmed 1.8 V linear regulator hard macro on SKY130. It is the light-load half of a dual-mode PWM/linear buck converter. It runs from 3.6 to 5.5 V, holds a 4.7 uF output at 1.8 V from 0.1 to 20 mA, and raises PWM_EN for the buck controller when the load grows past about 5 mA. The output voltage and the load threshold are each set by a static trim code.

A folded-cascode error amplifier compares a tap of a 5-bit trimmed res_high_po divider with the 1.2 V reference and drives the gate of the pass array through a PMOS source follower. The load is sensed at the pass gate. A replica of four units shares gate and source with the 398 pass units and carries about 1/100 of the load current into a 3-bit trimmed res_high_po string. A hysteretic comparator holds the filtered string voltage against 0.6 V taken from the reference, and its output, shifted to the VDD18 rail, is DET. A 3-bit debounce counter on sky130_fd_sc_hd turns DET into PWM_EN. EN shuts the macro down, and a soft start brings the output up along an RC ramp after EN rises or VIN returns above an undervoltage lockout. READY rises once the output is up, and until then the counter holds PWM_EN low. The array's well is switched to the higher of VIN and VOUT, so a collapsing supply draws nothing back from the output, a gate clamp bounds the first microseconds of a short, and a dip below the lockout restarts from the output's present level. Every analog device is a g5v0d10v5 transistor or a kit passive.

Block diagram
-------------

::

    VIN ───┬──────────────┬───────────────┬────────────────────────┐
           │              │               │                   ┌────┴─────┐
      ┌────┴───┐ ibota ┌──┴──┐ ota_out ┌──┴─────┐   gate      │ pass     │── VOUT ──┬── 4.7 uF, 20 mOhm, 1 nH
      │  bias  ├──────►│ OTA ├───┬────►│ buffer ├────────────►│ replica  │          │
      └┬─┬──┬─┬┘       └┬───┬┘   │     └────▲───┘             │ limit    │          │
       │ │  │ │     VREF─┘   │    │ ┌─────┐  │                 └─┬──────┬─┘     ┌────┴────┐
       │ │  │ │              │    └─┤limit│◄─┼── ILIM ─────────┘      │         │ divider │◄─ TRIM_V[4:0], VREF
       │ │  │ └── iblim ─────┼─────►└─────┘  │                        │         │code rail│
       │ │  └──── ibrail ────┼───────────────┼────────────────────────┼────────►└────┬────┘
       │ │                   └◄─ fb ─────────┼────────────────────────┼──────────────┘
       │ └─────── ibbuf ─────────────────────┘                        │ sense
       │ ibdet                                                        ▼
       └──────────────────────────────────────────────────────► detector ◄── VREF, TRIM_D[2:0], VDD18
                                                                    │ DET
                                                    CLK, RST_N ──► counter ──► PWM_EN
                                                                    ▲ READY

The enable and the start:

::

                 ┌─────────┐ en_hv ┌────────┐ ibss ┌─────────────────────┐ ss        ┌─────┐
    EN ─────────►│ levelup ├───┬──►│  bias  ├─────►│ soft start          ├──────────►│ OTA │
    (VDD18)      └─────────┘   │   └────────┘      │ ramp, lockout,      │ pass_run  ┌────────┐
                               └──────────────────►│ READY detector      ├──────────►│ buffer │
                                        VIN, VREF, │                     │           └────────┘
                                              fb ─►│                     │
                                                   └──────────┬──────────┘
                                                              │ READY (VDD18) to the pad and the counter
                                                              │ ready_hv_b (VIN), READY's complement, to the detector's hold

Ports
-----

The analog top ``umbrid`` in ``ip/umbrid.sp`` carries the ports from VIN to DET, EN and READY. CLK, RST_N and PWM_EN belong to the counter ``umbrid_counter``, whose inputs DET and READY are the analog top's outputs.

============  =========  ==============  ==========================================================================
Name          Direction  Domain          Description
============  =========  ==============  ==========================================================================
VIN           supply     3.6 to 5.5 V    Input supply and source of the pass array
VSS           ground     0 V             Common ground
VOUT          output     1.8 V           Regulated output, for an external 4.7 uF with 20 mOhm ESR and 1 nH
VREF          input      1.2 V           Reference, loaded by gates and a 1 MOhm tap
TRIM_V[4:0]   input      VIN             Vout code, static levels at 0 or VIN, nominal 16, about 0.39 % of Vout a step, a higher code gives a higher Vout
TRIM_D[2:0]   input      VIN             Detector code, static levels at 0 or VIN, nominal 4, about 9 % a step, a higher code trips at a lower load
VDD18         supply     1.62 to 1.98 V  Rail of the level shift and the counter
DET           output     VDD18           Comparator output after the level shift, high above the trip, also a test pin
CLK           input      VDD18           1.8 MHz counter clock
RST_N         input      VDD18           Counter reset, active low, asynchronous assert
PWM_EN        output     VDD18           Request to enter PWM mode, high after seven consecutive clocks of DET high, held low while READY is low
EN            input      VDD18           Enable, active high; low is shutdown. Read as low while VDD18 is down. VREF must be settled before EN rises
READY         output     VDD18           Start done, high once the output is up after a start; low in shutdown and below the lockout threshold
============  =========  ==============  ==========================================================================

PWM_EN is a request, not a mode level. Once the buck holds the rail above the regulator's set point, the pass array turns off, the replica senses no current and PWM_EN falls seven clocks later although the load has not changed. The controller must latch the rise of PWM_EN, ignore its fall while the buck supplies the rail, and decide the return to linear mode from its own load measurement.

While READY is low the counter holds PWM_EN low and its count clear, whatever DET does. An unpowered or unbiased comparator reads as released, so VDD18 may come up before VIN. With VDD18 up, the clock running, RST_N released and VIN at 0, PWM_EN stays low. The level shifter reads EN as low while VDD18 is down, so VIN may also come up first and the macro stays off.

Operating conditions
--------------------

==========================  ==========  =======  ==========  ================================================
Condition                   Min         Typical  Max         Note
==========================  ==========  =======  ==========  ================================================
VIN                         3.6 V       5.0 V    5.5 V
VDD18                       1.62 V      1.8 V    1.98 V
Temperature                 -40 C       25 C     125 C
VREF                                    1.2 V                From a source of 100 Ohm in the testbenches
Load current                0.1 mA               20 mA
Output capacitor                        4.7 uF               20 mOhm ESR and 1 nH, loop shown from 5 to 100 mOhm
Effective capacitance       2.35 uF     4.7 uF               After DC-bias and temperature derating
CLK                                     1.8 MHz
EN and VREF                                                  VREF settled before EN rises
==========================  ==========  =======  ==========  ================================================

The figures are taken at three corners, which tie each process to one end of the supply, temperature and passive ranges. Combinations that these corners leave out are covered in Corner crossings.

=======  =======  =====  ======  ===========  ======
Corner   Process  VIN    Temp    Res and cap  VDD18
=======  =======  =====  ======  ===========  ======
tt       tt       5.0 V  25 C    typical      1.8 V
ss_cold  ss       3.6 V  -40 C   high         1.62 V
ff_hot   ff       5.5 V  125 C   low          1.98 V
=======  =======  =====  ======  ===========  ======

Electrical characteristics
--------------------------

The table holds each row of the specification with its limit and its worst figure at each corner in the last whole sign-off run. The sampled rows (vout_trimmed, vout_untrimmed, detector_assert and detector_hysteresis) take 20 mismatch samples a corner with fixed seeds, each trimmed at its own process, 25 C and 5.0 V before it is measured at the corner. The other rows run the corner's nominal devices. Whole-circuit rows run the analog core as transistors with the counter co-simulated in Icarus through d_cosim.

.. include:: datasheet_rows.rst

Trim
----

Both codes are found in production at 25 C and 5.0 V, and they then hold over supply and temperature. Vout is read at 1 mA with code 16. The code whose tap ratio gives 1.8 V is computed from the drawn divider, and that code and its two neighbours are measured. The one nearest 1.8 V is kept. The detector's trips are then read from load staircases in 0.02 mA steps, each level held 3 us, one upward from 1 mA and one downward from 12 mA, at code 4 and then at each next code toward the target until a code trips on its far side. The code whose rising trip is nearest 4.8 mA is kept. A staircase that leaves DET between its rails is read again with a 4.1 us hold, and a DET off its rails at both holds fails the trim. A code at the end of its range is reported. The procedure and the reasons for the staircases are described in Pass array, buffer, divider and top, section Trim procedure.

Trimmed yield
~~~~~~~~~~~~~

The trimmed yield comes from the same procedure run on the Verilog-A model over a large mismatch population. The model takes its parameters from block testbenches at the same corner. The table below is generated by ``make model-yield``, not by ``make datasheet``.

.. include:: model_yield_table.rst

Typical curves
--------------

Supply rejection, loop gain, power-up and the detector trips come from the sign-off benches psrr, stability, powerup and model, read from the last whole sign-off run unless a caption names another run. The start from EN comes from the sign-off bench start, which CI runs at tt alone, so ``make datasheet`` runs it at the three corners. Output voltage, the load step, the output noise and the current limit come from the testbenches vout_curves, load_step, noise and limit_curve, which no row reads and which ``make datasheet`` runs through signoff sim at the three corners. The psrr, stability, output voltage, load step, noise and current-limit testbenches first trim the Vout code at 25 C and 5.0 V, as production does, and then run at the corner's supply and temperature with the detector at its nominal code 4. The powerup and start testbenches trim both codes first. Each figure names the run that made it and the netlist it simulated.

.. include:: datasheet_curves.rst

Noise estimate
--------------

The output noise is an estimate from ngspice's ``.noise`` at the operating point with a 10 mA load. ngspice has no periodic noise analysis, and its devices are silent in transient runs, so the estimate leaves out the clocked counter and everything that the buck's switching adds. The reference, the load current and the testbench sources are noiseless, so the figures give the macro's own noise. The 1.2 V reference's noise reaches VOUT with a gain of 1.5 and must be added for a system budget.

Before it reads the output, the noise testbench checks the kit's noise models at the corner. A lone res_high_po is read against 4kTR at the corner's temperature, and the testbench fails unless the two agree within 10 %. The poly resistors therefore make noise in these runs, and the divider's resistors give most of the output noise (see the noise table). A lone nfet_g5v0d10v5 biased as a tap switch (gate on VIN, channel near 1.2 V, no current) is read in the same way. Its channel term comes out negative. The kit gives a fully-on nfet_g5v0d10v5 negative thermal noise at zero drain-source voltage. The five conducting switches of the divider's tap tree lie in the feedback path between the tap and fb, so ``.noise`` counts a negative term for each of them and reads the total low.

The testbench takes each tap switch's channel term from ngspice's output per device and scales it by the lone switch's ratio, so that each switch counts as 4kT times its on-resistance, the thermal noise of a channel at zero drain-source voltage. The series resistances of the switch are in that on-resistance, so the figure is slightly high. The curves and the integral give the corrected noise. The table beside them also gives the integral as ngspice reads it and the switches' terms as read. The testbench fails when any other device gives a negative term above 0.1 % of the total noise power, so no other negative term can move the figures.

Enable, start and lockout
-------------------------

While EN is low the bias block and its start-up are stopped, the error amplifier, the buffer, the detector and the soft start are unbiased, the pass gate is pulled to the switched well (at VIN while the output is discharged) and the ramp is discharged. DET and READY are low, and VIN draws only leakage. The shutdown current and the pass gate in shutdown are the rows shutdown_current, shutdown_current_hot and shutdown_gate of the electrical characteristics, read with the output discharged into 18 kOhm.

When EN rises at a static VIN, the start-up starts the bias again within 20 us (enable_startup). The soft start holds the ramp and the pass gate for about 12 us at 5 V while the divider's code rail comes up, then charges the ramp until it reaches fb, and only then releases the pass. From a discharged output the preset ends at once and the ramp rises from 0. The ramp's current is set by VREF over a res_high_po and charges a MIM capacitor, so the ramp time is an RC product that does not follow the bias current. fb follows the lower of the ramp and VREF, and reaches VREF in 250 to 700 us (ramp_time). The output capacitor therefore charges at a bounded current (start_current_light at 0.1 mA, start_current_heavy at 20 mA), and a start at 20 mA may run at the current limit. READY rises once the ramp is at least 0.4 V past VREF and fb is within 3 % of VREF (ready_time, ready_ramp, ready_fb). The replica reports the charging current as load and DET can stay high for most of the ramp, but the counter holds PWM_EN low until READY (start_pwm_en).

The undervoltage lockout compares a divider of VIN with VREF. It releases only when VIN is also above a floor of the cell's own, a threshold-based level near 2.6 V, and VREF is above a reference-good level, so that a reference that settles after VIN does not pulse READY (vref_late). The release at a low VIN is not yet bounded: before the bias block starts, near 1.2 to 1.4 V of VIN, the lockout logic releases for about 40 us, though nothing starts and READY stays low, and vref_release stands on the pending list. Above its rising threshold (uvlo_rising) the start proceeds as after EN. Below its falling threshold, one hysteresis lower (uvlo_hysteresis), the ramp is discharged and READY cleared. READY is a start-done flag and not a power-good, since it stays high through load steps, the current limit and a short.

A dip below the lockout restarts from the output's present level. fb is released with the lockout, and after the start delay the ramp is preset to fb before the pass runs again, so a 5 us dip to 2.6 V at 20 mA costs about 0.1 V of VOUT for a few tens of microseconds (dip_vout, dip_recovery). READY falls with the lockout and rises again about 150 to 270 us later, and the counter holds PWM_EN low meanwhile. A brown-out long enough to empty the output restarts softly from near 0 (brownout).

The array's n-well, the wells of the buffer's pull-ups and gate switch, and the well of the limit's gate clamp are on a node switched to the higher of VIN and VOUT by a cross-coupled PMOS pair, and held at VIN while the pass runs. In shutdown and lockout the gate is pulled to that node and the buffer's follower is cut off from VSS, so VIN falling to 0 in 10 us draws at most 1 mA back out of the output capacitor (reverse_current).

The detector's comparator is held released while READY is low. The start's charging current, which the replica reports as load, therefore leaves no state in the comparator's hysteresis, and DET is low at READY with the load midway between the trimmed release and assert points (start_band).

The start curve shows a start from EN at a static VIN into 3 mA with the counter co-simulated, from EN's rise until 100 clocks after READY. The power-up curve shows VIN ramped from 0 in 100 us through 0.1 Ohm at a 0.1 mA resistive load, with EN high and VDD18, the clock and RST_N up for 20 clocks before. That run ends 40 clocks after the ramp, soon after the lockout has released and the soft start has begun, so it shows the rail before the start and the first part of the charging current, and VOUT does not reach 97 % within it. ``make modes`` runs the other starts with the counter (VIN ramps of 10 and 100 us with EN high, EN at 0.1 mA, the brown-out, EN toggled low during a ramp, VIN before VDD18, and the start bench at ss_cold and ff_hot) and the ready_early bench with 1 ms VIN ramps at 0.1 and 20 mA outside CI, and doc/modes.rst records them.

Current limit
-------------

Two units of the pass array form a limit replica whose drain current, about 1/199 of the pass current, flows into a 5 kOhm res_high_po. Once that voltage reaches VREF, the limit amplifier holds the pass gate so that the output current stays near the limit, and below the threshold it draws no current from the error amplifier's output. The current-limit curve gives VOUT against load up to a short of 0.1 Ohm at each corner. The load at which VOUT falls to 1.71 V is held between 30 and 68 mA at both ends of the supply range (current_limit), the settled input current into the short at most 80 mA (short_current), and the recovery from the short into 1 mA within 1 ms with at most 2 % overshoot (short_recovery, short_recovery_overshoot). A clamp from one pass unit loaded with 3.5 times the limit's replica current bounds the gate's fall in the first microseconds of a short, before the limit loop acts, and the limit amplifier pulls the gate as well as the error amplifier's output. The peak input current after a 0.1 Ohm short closes at 20 mA, or after EN rises into a short, is at most 300 mA (short_peak).

Layout
------

The pass array, its replica and the limit replica form the only drawn analog block, ``umbrid_pass``, an interleaved common-centroid array of 530 units of which 404 are active. It is drawn in Magic from the kit's device generator and simulated from the project's extraction with parallel units merged (see Pass array layout). The other analog blocks are simulated from their schematics with junction areas and estimated wire loads.

.. image:: umbrid_pass.png
   :width: 50%

The counter is placed and routed by the kit's stock OpenROAD flow.

.. image:: umbrid_counter.png
   :width: 40%
