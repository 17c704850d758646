Counter
=======

The counter ``umbrid_counter`` turns the detector output DET into the mode request PWM_EN, and holds that request low until the soft start reports the output up on READY. It is synthesisable SystemVerilog (``rtl/umbrid_counter.sv``) for sky130_fd_sc_hd on the 1.8 V rail VDD18, and it is co-simulated in ngspice through d_cosim and Icarus Verilog.

Design
------

DET is asynchronous to CLK, so one synchroniser flop samples it on every falling edge of CLK. A 3-bit debounce counter then acts on every rising edge. It counts consecutive samples that differ from PWM_EN and clears on any sample that agrees with it. On the seventh differing sample it toggles PWM_EN and clears. Assertion and release therefore take the same number of clocks.

Sampling on the falling edge gives the detector half a period more before the load-step deadline than a rising-edge synchroniser, at no cost in the earliest switching clock. A metastable sample has half a period (278 ns at 1.8 MHz) to resolve before the counter uses it. The synchroniser output reaches the counter on a half-cycle path, which timing analysis must see as such.

READY is asynchronous too and has a synchroniser flop of its own, on the same falling edge and the same reset as DET's. While the synchronised READY is low, every rising edge clears the count and drives PWM_EN low, whatever DET does. PWM_EN is held low, not toggled, so a READY that falls while PWM_EN is high takes it low at the next rising edge. When READY rises the count starts from zero, and charging current that the detector reads as load before READY cannot shorten the seven samples that follow. READY goes through its own flop and never straight to the counter, because a READY change between a falling and a rising edge would then act one clock early and could reach the count and PWM_EN flops in different states.

Synthesis with ``yosys -p 'read_slang rtl/umbrid_counter.sv; synth -top umbrid_counter'`` gives six flops with asynchronous reset (two on the falling edge) and 16 generic gates.

Ports
-----

========  =========  ======  ==================================================================
Port      Direction  Domain  Function
========  =========  ======  ==================================================================
clk       input      VDD18   1.8 MHz counter clock
rst_n     input      VDD18   Reset, active low, asynchronous
det       input      VDD18   Detector output, asynchronous to clk
ready     input      VDD18   Output up after a start, active high, asynchronous to clk
pwm_en    output     VDD18   Mode request, high after seven clocks of DET high with READY high
========  =========  ======  ==================================================================

Registers
---------

==========  =====  ===========  =================================================
Register    Width  Clock edge   Contents
==========  =====  ===========  =================================================
det_sync    1      falling      DET as last sampled
ready_sync  1      falling      READY as last sampled
count       3      rising       Consecutive samples that differ from pwm_en, 0 to 6
pwm_en      1      rising       Output
==========  =====  ===========  =================================================

Timing
------

Clock 1 is the first rising edge of CLK after a load step, and T is the clock period. The sample taken at the falling edge before clock k is counted at clock k. If DET rises after the falling edge before clock k-1 and no later than the falling edge before clock k, PWM_EN rises at clock k+6.

DET cannot be high before the step, so the earliest usable sample is the one taken at the falling edge before clock 1, and PWM_EN never rises before clock 7. The last sample counted at clock 6 is taken at clock 1 + 4.5 T. The step lies at most one period before clock 1, so a DET that is high within 4.5 periods of the step raises PWM_EN no later than clock 12. The worst case is a step that lands just before a rising edge, which leaves exactly 4.5 periods (2.50 us).

A DET that rises 20 ns before a rising edge is first sampled at the falling edge after it, so PWM_EN rises at the seventh edge after that one, which is clock 8 when that edge is clock 1. A DET pulse that misses every falling edge is never seen, and a single low sample in a run of high samples restarts the count.

READY is sampled in the same way. If READY rises after the falling edge before clock k-1 and no later than the falling edge before clock k, while DET is high, PWM_EN rises at clock k+6. If READY falls in that window, PWM_EN is low from clock k. One low READY sample in a run restarts the count in the same way as one low DET sample.

Reset
-----

RST_N low clears det_sync, ready_sync, count and pwm_en at once, with no clock. The release is not synchronised, so RST_N must rise away from both clock edges. DET and READY may be unknown while RST_N is low, because both synchronisers are held in reset. After the release PWM_EN stays low until READY has been sampled high.

Testbench
---------

``benches/counter_tb.sv`` runs the counter at 1.8 MHz against its own cycle-level reference model and compares pwm_en with it at every clock edge once the first reset is applied. It reports ``failures = N`` (mismatches and directed checks that missed) and ``unknown_outputs = N`` (pwm_en at X or Z at any edge after the first reset). DET and READY are X from time zero until they are set low during the first reset, so the reset test runs with READY low.

The READY part comes first. With READY low it drives DET high for 20 clocks, toggles it every clock for 40, gives it ten runs of eight high and eight low samples and 20 glitches across falling edges, and applies a second reset with DET high, and PWM_EN must not rise in any of it. READY then rises with DET high, a quarter period after a rising edge and, later, three quarters of a period after one, and falls with PWM_EN high and four samples into a release count. Finally one low READY sample breaks a count four samples in.

The DET part that follows runs with READY high. It contains the step cases of the timing section, runs of exactly six and seven samples in both directions, glitches shorter than a period that miss or hit a falling edge, a run broken by one sample, a reset in the middle of a run and a reset with pwm_en high. The random part is 4000 segments of 1 to 10 clocks with DET glitches, READY glitches and occasional resets, from seed 1187. READY is low in about one segment in eight. The random part counts as a failure if it produces fewer than 50 rises or 50 falls.

``benches/counter_tb.py`` compiles the bench with ``iverilog -g2012`` (Icarus 13), runs it and prints both figures. It exits non-zero when the compile or the run fails or a figure line is missing. With ``--strict`` it also exits non-zero when either figure is not zero.

Copies of the counter with one slip each gave the figures below (Icarus 13.0, bench and counter of commit ddd05718e30b with the one change applied).

=====================================================  ========  ===============
Slip                                                   failures  unknown_outputs
=====================================================  ========  ===============
Toggles on the sixth sample                            3422      0
DET synchroniser on the rising edge                    6738      0
READY read straight from its port                      2430      0
READY synchroniser on the rising edge                  2476      0
READY hold clears the count but not PWM_EN             8056      0
READY hold clears PWM_EN but not the count             1153      0
READY ignored                                          10071     0
Reset leaves PWM_EN alone                              320       6
=====================================================  ========  ===============

A copy whose READY synchroniser keeps its state through a reset passed, because DET's synchroniser is cleared by the same reset and a clear DET sample already clears the count. It differs from the design only in a way that no output shows.

Co-simulation
-------------

``benches/counter_cosim.sp`` places the counter between kit cells. CLK comes from a 1.8 MHz pulse source with 5 ns edges through a sky130_fd_sc_hd__buf_1, and RST_N likewise. DET comes from a PWL source through two sky130_fd_sc_hd__inv_1, and READY is held high from a DC source through two more. An adc_bridge feeds the d_cosim instance, a dac_bridge drives PWM_EN, and PWM_EN drives a sky130_fd_sc_hd__inv_1 into 50 fF.

=====================  ============================================================
Element                Setting
=====================  ============================================================
adc_bridge             Threshold at VDD18/2, 10 ps delay
d_cosim                0.4 ns output delay, for a reset flop's clock-to-output
dac_bridge             0 to VDD18, 100 ps edges, 1 fF input load
=====================  ============================================================

The counter's lines in the deck form one group, so the whole-circuit benches can take them over unchanged. In those benches READY passes through its own pair of sky130_fd_sc_hd__inv_1, as DET does. The analog core has no READY output yet, so the whole-circuit fixture holds the ``ready`` net high from VDD18 through 1 kOhm, and the counter then acts as it did before READY was added. d_cosim loads ``build/counter/umbrid_counter.vvp``, built by ``make counter``. ngspice lowers the case of ``sim_args``, so the deck links that file into its run folder under a lower-case name before the transient.

Results
-------

Every figure below comes from runs at commit ddd05718e30b. The testbench and flow figures come from ``signoff sim signoff/umbrid.toml counter_tb counter_flow --corner tt`` (Icarus 13.0 and the stock OpenROAD flow), and the co-simulation figures from ``signoff sim signoff/umbrid.toml counter_cosim --corner CORNER`` at each corner in turn (ngspice 45, schematic kit cells). No row reads the counter_cosim bench, so the sign-off run leaves it out. It must be run one corner at a time, because signoff refuses a list of corners for a deck that does not use ``{vdd}``, and the counter has no VIN.

==========================  =========  ========  ========  ===============
Figure                      tt         ss_cold   ff_hot    Source
==========================  =========  ========  ========  ===============
failures                    0                              testbench
unknown_outputs             0                              testbench
rise_clock                  8          8         8         co-simulation
det_lead_ns                 20.07      20.02     20.10     co-simulation
clock_to_pwm_ns             0.705      0.696     0.711     co-simulation
pwm_out_delay_ns            0.190      0.235     0.168     co-simulation
==========================  =========  ========  ========  ===============

The directed step cases of the testbench gave these rise clocks.

==================================================  ==========
Case                                                Rise clock
==================================================  ==========
Step 1 ns after an edge, DET at once                7
Step 20 ns before an edge, DET at once              8
Step 1 ns before an edge, DET 4.5 T later           12
Step 1 ns after an edge, DET 4.5 T later            12
Step 1 ns before an edge, DET 4.5 T + 2 ns later    13
==================================================  ==========

The READY cases gave these edges, counted from the last rising edge before READY changed.

=====================================================================  =======================
Case                                                                   Edge
=====================================================================  =======================
READY rises a quarter period after an edge, DET high                   7 (PWM_EN rises)
READY falls with PWM_EN high, four samples into a release count        1 (PWM_EN falls)
READY rises three quarters of a period after an edge, DET high         8 (PWM_EN rises)
One low READY sample four samples into a count                         7 (PWM_EN rises)
=====================================================================  =======================

The last case counts from the rising edge at which the low sample cleared the count. The random part produced 494 rises and 494 falls. A copy of the deck edited so that DET rose 10 ns after a rising edge gave rise_clock 7 at tt, which confirms the falling-edge sample through the bridges. That case is not in the configured deck, and the commit of its run is not recorded.

Placement and routing
---------------------

The counter is taken through the kit's stock OpenROAD flow on sky130hd by ``flow/run.sh`` (``make counter-flow``), with the design files in ``flow/``. Yosys reads the SystemVerilog through its slang front end. The die is 50 um square with a 40 um core, because a 30 um core left the stock met5 straps no room (PDN-0185). The flow repairs timing at the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty corners together with a hold margin of 0.1 ns, and the SDC is read again after clock tree synthesis so that the port delays count from the built tree. The kit has no fast view above 1.95 V, the nearest to the 1.98 V top of VDD18.

``flow/constraint.sdc`` holds the 1.8 MHz clock with a 5 % early and late derate on cells and nets. RST_N must be released between an eighth and three eighths of a period after a rising edge. DET and READY are asynchronous and each reaches only its own synchroniser, so each is bounded by a 5 ns maximum delay instead of timed to an edge. PWM_EN is given half a period.

The flow's finish report gives only the setup slack over both corners, so the script times the final database at each corner in its own OpenROAD session with that corner's Liberty and the extracted parasitics, and writes ``6_corner_slack.rpt``. The command bench ``counter_flow`` runs the script in its own folder and prints the worse setup and hold slack of the two corners and the routing violations of ``5_route_drc.rpt``, checked against the router's last count, for the rows counter_setup, counter_hold and counter_route. A missing or unreadable line fails the bench.

At commit ddd05718e30b the flow took 55 s on two cores within the ``counter_flow`` bench, routed with no violation, and gave these slacks on the routed netlist with its extracted parasitics.

======  ================  ===============
Corner  Setup slack (ns)  Hold slack (ns)
======  ================  ===============
slow    3.697             0.857
fast    4.581             0.241
======  ================  ===============

The rows take the worse corner of each, 3.697 ns of setup slack and 0.241 ns of hold slack. The worst setup path is the 5 ns bound from READY to its synchroniser at the slow corner (0.93 ns of delay), with DET's bound 0.01 ns behind it.

.. image:: ../umbrid_counter.png
   :width: 40%
