# umbrid

umbrid is a trimmed 1.8 V linear regulator hard macro on SKY130, the light-load half of a dual-mode PWM/linear buck converter. It runs from 3.6 to 5.5 V, holds a 4.7 uF output at 1.8 V from 0.1 to 20 mA, and raises PWM_EN for the buck controller when the load grows past about 5 mA. The load is sensed at the pass gate: a replica PMOS shares gate and source with the pass array and carries about 1/100 of its current into a 3-bit trimmed res_high_po resistor, and a hysteretic comparator holds that voltage against a tap of the 1.2 V reference. A 3-bit debounce counter on sky130_fd_sc_hd turns the comparator output into PWM_EN. Two more units of the array form a limit replica, and a limit amplifier holds the pass current near 46 mA when the output is overloaded or shorted. EN, shifted up from VDD18, shuts the macro down, and a soft start brings the output up along an RC ramp after EN rises or VIN returns above an undervoltage lockout. READY rises once the output is up, and until then the counter holds PWM_EN low. The array's well is switched to the higher of VIN and VOUT, so a collapsing supply draws nothing back from the output, a gate clamp bounds the first microseconds of a short, and a dip below the lockout restarts from the output's present level. Every analog device is a g5v0d10v5 transistor or a kit passive.

```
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
```

The enable and the start:

```
              ┌─────────┐ en_hv ┌────────┐ ibss ┌─────────────────────┐ ss        ┌─────┐
 EN ─────────►│ levelup ├───┬──►│  bias  ├─────►│ soft start          ├──────────►│ OTA │
 (VDD18)      └─────────┘   │   └────────┘      │ ramp, lockout,      │ pass_run  ┌────────┐
                            └──────────────────►│ READY detector      ├──────────►│ buffer │
                                     VIN, VREF, │                     │           └────────┘
                                           fb ─►│                     │
                                                └──────────┬──────────┘
                                                           │ READY (VDD18) to the pad and the counter
                                                           │ ready_hv_b (VIN), READY's complement, to the detector's hold
```

## Results

<!-- results: written by make results from one sign-off run's values.csv; edits between these lines are lost -->

Figures of `signoff run signoff/umbrid.toml` and `signoff run signoff/umbrid_pass.toml` at commit 7b3f4fb8622e56a2bcfdc86d08690b6a5923c844. Each cell is the worst figure at that corner over the row's samples and conditions, the one nearest its limit. Extracted array means the pass array simulated from its own extraction and every other block from its schematic with junction areas and estimated wire loads. Extracted means the drawn block alone, simulated from its extraction. No cells means that the bench simulated no SPICE cell. Not run marks a corner at which the row is not aimed.

| Row | Limit | tt | ss_cold | ff_hot | Netlist | Bench | Configuration |
|---|---|---|---|---|---|---|---|
| vout_trimmed | at most 1.5 % | 0.3809 | 0.6392 | 0.8239 | extracted array | trim | umbrid |
| vout_untrimmed | at most 3 % (stretch) | 0.6209 | 0.5461 | 1.248 | extracted array | trim | umbrid |
| detector_assert | 3.5 to 6.5 mA | 4.46 | 4.409 | 4.459 | extracted array | trim | umbrid |
| detector_hysteresis | at least 0.4 mA | 0.96 | 0.8428 | 1.16 | extracted array | trim | umbrid |
| gate_headroom | at least 0.3 V | not run | 1.025 | not run | extracted array | headroom | umbrid |
| psrr | at least 40 dB | 64 | 62.82 | 64.59 | extracted array | psrr | umbrid |
| psrr_stretch | at least 50 dB (stretch) | 64 | 62.82 | 64.59 | extracted array | psrr | umbrid |
| phase_margin | at least 45 deg | 77.41 | 74.38 | 86.86 | extracted array | stability | umbrid |
| ripple_immunity | at most 0 rises | 0 | 0 | 0 | extracted array | system | umbrid |
| switch_clock | 7 to 12 clocks | 9 | 9 | 8 | extracted array | system | umbrid |
| switch_vout | at most 40 mV | 4.215 | 4.555 | 7.509 | extracted array | system | umbrid |
| quiescent | at most 100 uA | 81.57 | not run | not run | extracted array | quiescent | umbrid |
| function_tt | at most 1.5 % | 0.29 | not run | not run | extracted array | regulation | umbrid |
| function | at most 1.5 % | 0.29 | 0.3048 | 0.5604 | extracted array | regulation | umbrid |
| bias_startup | 0.95 to 1.05 ratio | 1 | 1 | 1 | schematic | startup | umbrid |
| bias_settle | at most 20 us | 0.53 | 0.8637 | 0.4679 | schematic | startup | umbrid |
| model_threshold | at most 0.3 mA | 0.02 | 0.02383 | 0.05001 | extracted array | model | umbrid |
| counter_bench | at most 0 failures | 0 | not run | not run | no cells | counter_tb | umbrid |
| counter_reset | at most 0 outputs | 0 | not run | not run | no cells | counter_tb | umbrid |
| counter_setup | at least 0 ns | 3.697 | not run | not run | no cells | counter_flow | umbrid |
| counter_hold | at least 0 ns | 0.241 | not run | not run | no cells | counter_flow | umbrid |
| counter_route | at most 0 violations | 0 | not run | not run | no cells | counter_flow | umbrid |
| start_pwm_en | at most 0 rises | 0 | not run | not run | extracted array | start | umbrid |
| vdd18_first | at most 0 rises | 0 | 0 | 0 | extracted array | powerup | umbrid |
| model_vout | at most 0.2 % | 0.003157 | 0.03619 | 0.06864 | extracted array | model | umbrid |
| psrr_band | at least 45 dB | 55.95 | 51.67 | 61.06 | extracted array | psrr | umbrid |
| line_immunity | at most 0 rises | 0 | 0 | 0 | extracted array | line | umbrid |
| stability_derated | at least 45 deg | 61.49 | 56.14 | 71.6 | extracted array | stability | umbrid |
| code_rail_level | at least 2.8 V | 2.999 | 2.946 | 3.082 | extracted array | psrr | umbrid |
| code_rail_rejection | at least 20 dB | 25.55 | 24.78 | 26.23 | extracted array | psrr | umbrid |
| current_limit | 30 to 68 mA | 45.37 | 41.16 | 51.48 | extracted array | current_limit | umbrid |
| short_current | at most 80 mA | 55.68 | 50.83 | 62.59 | extracted array | short_circuit | umbrid |
| short_recovery | at most 1000 us | 169.5 | 187.5 | 153.2 | extracted array | short_circuit | umbrid |
| short_recovery_overshoot | at most 2 % | 1.117e-10 | 5.079e-12 | 9.115e-11 | extracted array | short_circuit | umbrid |
| limit_quiet | at most 0.5 mV | 0.0122 | 0.01426 | 0.1131 | extracted array | limit_quiet | umbrid |
| short_peak | at most 300 mA | 268 | 216.6 | 238.9 | extracted array | short_circuit | umbrid |
| start_band | at most 1 us | 0 | 0 | 0 | extracted array | start_band | umbrid |
| shutdown_current | at most 1 uA | 0.007695 | 0.001972 | not run | extracted array | shutdown | umbrid |
| shutdown_current_hot | at most 5 uA | not run | not run | 0.1332 | extracted array | shutdown | umbrid |
| shutdown_gate | at most 0.1 V | 3e-06 | 1e-06 | 2.5e-05 | extracted array | shutdown | umbrid |
| enable_startup | 0.95 to 1.05 ratio | 1 | 1 | 1 | schematic | startup | umbrid |
| startup_branch | at most 0.01 ratio | 8.691e-06 | 2.193e-06 | 0.0002319 | schematic | startup | umbrid |
| reverse_current | at most 1 mA | 0.1194 | 0.03806 | 0.2032 | extracted array | reverse_current | umbrid |
| ramp_time | 250 to 700 us | 429.9 | 523.8 | 367.7 | extracted array | softstart | umbrid |
| start_current_light | at most 40 mA | 22.66 | 18.15 | 27.72 | extracted array | softstart | umbrid |
| start_current_heavy | at most 80 mA | 38.22 | 34.6 | 41.92 | extracted array | softstart | umbrid |
| start_overshoot | at most 18 mV | 1.259 | 1.032 | 1.885 | extracted array | softstart | umbrid |
| ready_time | at most 1500 us | 559.3 | 693.2 | 464.7 | extracted array | softstart | umbrid |
| ready_early | at most 0 rises | 0 | 0 | 0 | extracted array | ready_early | umbrid |
| ready_ramp | at least 1.6 V | 1.684 | 1.671 | 1.703 | extracted array | softstart | umbrid |
| ready_fb | at least 97 % | 100 | 100 | 100 | extracted array | softstart | umbrid |
| uvlo_rising | 2.8 to 3.4 V | 3.098 | 3.099 | 3.092 | schematic | uvlo | umbrid |
| uvlo_hysteresis | at least 0.1 V | 0.1998 | 0.1993 | 0.1944 | schematic | uvlo | umbrid |
| brownout | at most 80 mA | 24.11 | 19.92 | 28.6 | extracted array | brownout | umbrid |
| vref_late | at most 0 rises | 0 | 0 | 0 | extracted array | vref_late | umbrid |
| vref_release | at least 2.2 V | 2.606 | 2.549 | 2.584 | extracted array | vref_late | umbrid |
| dip_vout | at least 1.6 V | 1.688 | 1.655 | 1.713 | extracted array | dip | umbrid |
| dip_recovery | at most 200 us | 63.66 | 86.37 | 56.16 | extracted array | dip | umbrid |
| replica_ratio | 70 to 128 | 76.7 | 74.68 | 77.12 | extracted | pass_block | umbrid_pass |

<!-- end of results -->

Corners: tt is 5.0 V and 25 C, ss_cold is 3.6 V and -40 C with high res and cap, ff_hot is 5.5 V and 125 C with low res and cap. The trim always runs at 25 C and 5.0 V at the corner's process, and the whole-circuit benches run at the corner's trimmed Vout code, found inside each bench, and at its trimmed detector code where the detector bears on the row. The mismatch rows use 20 fixed-seed samples a corner. In the same run the drawn pass array passed Magic's and KLayout's DRC with no violation and matched its schematic in LVS, and the nine planted faults were each caught: divider_bottom_transposed by function (5.15 % at ss_cold), ota_gain_resistor_tenfold by phase_margin (5.9 degrees at ss_cold), limit_sense_tenth by current_limit (268 to 371 mA), injector_path_wrong_phase by enable_startup (a ratio of 0.00004 at tt), kick_pullup_wrong_phase by startup_branch (25 to 34), softstart_resistor_tenfold by ramp_time (1600 us, the end of the run, at every corner), counter_sixth_sample and counter_ready_unsynchronised by counter_bench (3422 and 2430 failures), and layout_replica_drain by LVS. start_pwm_en runs at tt in CI, and its runs at ss_cold and ff_hot are in doc/modes.rst. The trimmed yield of the model over 10,000 samples a corner is in doc/model.rst, and the datasheet is doc/datasheet.rst. The crossings of the supply, temperature and passive ranges are run outside CI and recorded in doc/crossings.rst; they were last run before the code rail and the current limit, and have not been run again.

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| VIN | supply | 3.6 to 5.5 V | Input supply and pass source |
| VSS | ground | 0 V | Common ground |
| VOUT | output | 1.8 V | Regulated output, external 4.7 uF with 20 mOhm ESR and 1 nH |
| VREF | input | 1.2 V | Reference, loaded by gates and a 1 MOhm tap |
| TRIM_V[4:0] | input | 0 or VIN | Output voltage code, nominal 16, about 0.39 % of Vout a step |
| TRIM_D[2:0] | input | 0 or VIN | Detector threshold code, nominal 4, about 9 % a step, a higher code trips at a lower load |
| VDD18 | supply | 1.62 to 1.98 V | Rail of the level shift and the counter |
| DET | output | VDD18 | Comparator output after the level shift, also a test pin |
| CLK | input | VDD18 | 1.8 MHz counter clock |
| RST_N | input | VDD18 | Counter reset, active low, asynchronous assert |
| PWM_EN | output | VDD18 | Request to enter PWM mode, high after seven consecutive clocks of DET high, held low while READY is low |
| EN | input | VDD18 | Enable, active high; low is shutdown. Read as low while VDD18 is down. VREF must be settled before EN rises |
| READY | output | VDD18 | Start done, high once the output is up after a start; low in shutdown and below the lockout threshold |

ILIM, the limit replica's drain, and WELL, the array's switched well, are internal to the macro and have no pin.

PWM_EN is a request, not a mode level. Once the buck holds the rail above the regulator's set point, the pass device turns off, the replica senses no current and PWM_EN falls seven clocks later although the load has not changed. The controller must therefore latch the rise of PWM_EN, ignore its fall while the buck supplies the rail, and decide the return to linear mode from its own load measurement. While READY is low the counter holds PWM_EN low and its count clear, whatever DET does.

While EN is low the macro is shut down. The bias block and its start-up are stopped, the error amplifier, the buffer, the detector and the soft start are unbiased, the pass gate is pulled to the switched well (VIN while the output is discharged), the ramp is discharged, and DET and READY are low. VIN then draws only leakage (shutdown_current, shutdown_gate). The level shifter reads EN as low while VDD18 is down, whatever EN did before, so VIN may come up before VDD18 and the macro stays off. An unpowered detector reads as released, so VDD18 may also come up first, with the clock running and RST_N released, while VIN is at 0 (vdd18_first).

When EN rises at a static VIN, the start-up starts the bias again within 20 us (enable_startup). The soft start then holds the ramp and the pass gate for about 12 us at 5 V while the divider's code rail comes up, charges the ramp until it reaches fb, and only then releases the pass. From a discharged output the preset ends at once, and fb follows the ramp from 0 up to VREF in 250 to 700 us (ramp_time). The output capacitor therefore charges at a bounded current (start_current_light, start_current_heavy); at 20 mA the start may run at the current limit, which is normal. READY rises once the ramp is at least 0.4 V past VREF and fb is within 3 % of VREF (ready_time, ready_ramp, ready_fb). The replica reports the charging current as load, and DET can stay high for most of the ramp, but PWM_EN stays low through the start and for 100 clocks after READY (start_pwm_en). The same start follows a VIN ramp with EN high, once VIN passes the lockout's rising threshold (uvlo_rising). Below its falling threshold, one hysteresis lower (uvlo_hysteresis), the ramp is discharged and READY cleared, so a brown-out restarts softly (brownout). The lockout also waits for VIN above a floor of the cell's own, near 2.6 V, and for VREF above a reference-good level, so that a reference that settles after VIN does not release it at a low VIN (vref_release) or pulse READY (vref_late). VREF must still be settled before EN rises, and with EN tied high READY is judged against 1.5 VREF of the moment. In the CI run of commit e1fb302 the lockout released at 2.55 to 2.61 V of VIN over the corners (vref_release).

A dip below the lockout clears READY, and the restart presets the ramp to the output's present level instead of ramping from 0. A 5 us dip to 2.6 V at 20 mA therefore costs about 0.1 V of VOUT for some tens of microseconds (dip_vout, dip_recovery), while READY, and with it PWM_EN, stays low for the whole restart, which the dip bench prints as ready_low_us. A brown-out long enough to empty the output restarts from near 0.

The array's n-well, the wells of the buffer's pull-ups and gate switch, and the well of the limit's gate clamp sit on a node that a cross-coupled PMOS pair switches to the higher of VIN and VOUT, and that is held at VIN while the pass runs. In shutdown and lockout the gate is pulled to that node and the buffer's follower is cut from VSS, so a VIN that collapses to 0 in 10 us draws at most 1 mA back out of the output capacitor (reverse_current). A gate clamp from one pass unit loaded with 3.5 times the limit's replica current bounds the first microseconds of a short, and the limit amplifier pulls the gate as well as the error amplifier's output (short_peak). The detector's comparator is held released while READY is low, so the start's charging current leaves no state in its hysteresis (start_band).

With EN high, at 0.1 mA, 3.6 V and 25 C, the macro draws 78.5 uA from VIN (quiescent, at commit 0df16ce). The quiescent bench splits that current by block with an ammeter in each block's VIN line: 38.5 uA for the error amplifier, 14.2 uA for the buffer, 4.5 uA for the bias block, 4.2 uA for the detector, 4.1 uA for the divider and its code rail, 2.1 uA for the current limit, 5.0 uA for the soft start and 0.5 uA for the level shifter, and 5.5 uA through the pass array beyond the load, which is the divider string on VOUT and the two replicas. The soft start and the level shifter, the cells of the enable and the start, add 5.4 uA.

READY is a start-done flag, not a power-good. It stays high through load steps, the current limit and a short at the output, and falls only when EN falls or VIN drops below the lockout. `make modes` runs the start's variants with the counter outside CI (VIN ramps with EN high, EN at 0.1 mA, the brown-out, EN toggled during a ramp, VIN before VDD18, and the start bench at ss_cold and ff_hot), and the ready_early bench with 1 ms VIN ramps at 0.1 and 20 mA without the counter, and records them in doc/modes.rst.

## Use

The project needs the machine's ngspice 45 (with its shared library), Icarus Verilog 13, Magic, Netgen, KLayout, OpenVAF, the stock OpenROAD flow under FLOW_HOME with its OpenROAD and Yosys, the SKY130 kit under PDK_ROOT, Python 3 and the `signoff` command. `signoff` is a required tool: it judges every locked row, and only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands on the pending list.

    make              # trim at tt, then the whole-circuit run, and a table of the typical results
    make test         # pytest, the pending list, then signoff run on each configuration in signoff/
    make model        # build/model/umbrid.osdi from model/umbrid.va with OpenVAF
    make model-yield  # block testbenches under mismatch, then the trim on the model over 10,000 samples a corner
    make counter-flow # the counter through the stock OpenROAD flow into build/flow
    make counter-png  # doc/umbrid_counter.png from the routed counter
    make layout       # the pass array's GDS from layout/umbrid_pass.tcl
    make layout-extract   # its extraction with parallel units merged, which the sign-off simulates
    make layout-png   # doc/umbrid_pass.png, with KLayout's Python module ($PYTHON_EXE)
    make results      # the results table below and the datasheet's rows from the last sign-off run's values.csv
    make datasheet    # curve testbenches at three corners, then the datasheet's curves from them and the last sign-off run
    make crossings    # every block's shortest bench at the crossings, outside CI, into doc/crossings_figures.rst
    make modes        # the start's variants with the counter co-simulated, outside CI, into doc/modes.rst

`make` runs the trim and the system bench at one corner, and `CORNER=ss_cold make` at another. `.ci/run` installs what the build uses and calls `make test`. The trim procedure and the model's characterisation import numpy, the tests use pytest, and `make datasheet` draws with matplotlib. scipy, named for the trim in the specification, is not imported, so it is not installed.

What is not met or not built yet stands in `signoff/pending`, one row each, and `make test` prints that list before the sign-off runs. It holds the specification's analog test mux (umbrid_testmux), which is not built; its key is the project's own, so signoff's verdict does not count it. The CI run of commit 7b3f4fb on a clean clone with an empty HOME took 24.0 minutes on 8 cores and 157 CPU minutes (user and system time of the whole run, from `/usr/bin/time`), and ended SIGNOFF PASS for both configurations. Its spec stage took 1047 s and its faults 332 s. Run alone at tt, the start bench, which co-simulates the counter through 0.67 ms, took 6.2 minutes of one core, the longest single run. The pass array simulates as four device lines of its own extraction where Magic's flat extraction gives 530.

### Processor time

<!-- processor time: written by make results from one sign-off run's bench logs; edits between these lines are lost -->

Processor seconds of one core (user and system) of each bench in `signoff run signoff/umbrid.toml` and `signoff run signoff/umbrid_pass.toml` at commit 7b3f4fb8622e56a2bcfdc86d08690b6a5923c844, 153.8 minutes in all. A command bench prints its own time and that of its simulator at its end. A deck (marked so) prints ngspice's analysis time, which leaves out loading the netlist. A run of several samples or conditions at one corner is summed. The fault runs of layout_replica_drain ran no bench, only signoff's own layout tools, and are not in the table.

| Bench | Configuration | tt | ss_cold | ff_hot | Total |
|---|---|---|---|---|---|
| trim | umbrid | 1230 (20 runs) | 1510 (20 runs) | 1057 (20 runs) | 3797 |
| model | umbrid | 73 | 206 | 152 | 430 |
| start | umbrid | 425 | not run | not run | 425 |
| short_circuit | umbrid | 132 | 121 | 147 | 401 |
| line | umbrid | 133 | 160 | 104 | 397 |
| softstart | umbrid | 126 | 101 | 129 | 355 |
| ready_early | umbrid | 118 | 106 | 120 | 344 |
| powerup | umbrid | 89 | 79 | 81 | 248 |
| stability | umbrid | 82 (6 runs) | 89 (6 runs) | 66 (6 runs) | 237 |
| start_band | umbrid | 81 | 79 | 76 | 236 |
| system | umbrid | 61 | 73 | 63 | 196 |
| current_limit | umbrid | 66 | 62 | 56 | 185 |
| brownout | umbrid | 59 | 58 | 66 | 183 |
| dip | umbrid | 47 | 55 | 51 | 153 |
| vref_late | umbrid | 50 | 46 | 54 | 150 |
| limit_quiet | umbrid | 48 | 46 | 47 | 141 |
| counter_flow | umbrid | 78 | not run | not run | 78 |
| startup (deck) | umbrid | 16 (2 runs) | 16 (2 runs) | 16 (2 runs) | 48 |
| reverse_current | umbrid | 11 | 16 | 13 | 41 |
| regulation | umbrid | 12 | 14 | 11 | 37 |
| psrr | umbrid | 9 | 8 | 10 | 27 |
| headroom | umbrid | not run | 12 | not run | 12 |
| uvlo (deck) | umbrid | 3 | 3 | 4 | 10 |
| quiescent | umbrid | 10 | not run | not run | 10 |
| shutdown (deck) | umbrid | 1 | 1 | 0 | 2 |
| pass_block (deck) | umbrid_pass | 0 | 0 | 0 | 1 |
| counter_tb | umbrid | 0 | not run | not run | 0 |
| ready_early with fault ready_clear_left_out | umbrid | 107 | 96 | 112 | 314 |
| stability with fault ota_gain_resistor_tenfold | umbrid | 86 (6 runs) | 93 (6 runs) | 71 (6 runs) | 250 |
| softstart with fault softstart_resistor_tenfold | umbrid | 65 | 73 | 62 | 201 |
| current_limit with fault limit_sense_tenth | umbrid | 65 | 57 | 43 | 165 |
| startup with fault kick_pullup_wrong_phase (deck) | umbrid | 19 (2 runs) | 19 (2 runs) | 18 (2 runs) | 55 |
| regulation with fault divider_bottom_transposed | umbrid | 13 | 14 | 13 | 39 |
| reverse_current with fault well_switch_gates_exchanged | umbrid | 10 | 11 | 12 | 33 |
| startup with fault injector_path_wrong_phase (deck) | umbrid | 9 | 8 | 8 | 26 |
| counter_tb with fault counter_ready_unsynchronised | umbrid | 1 | not run | not run | 1 |
| counter_tb with fault counter_sixth_sample | umbrid | 1 | not run | not run | 1 |
| all benches |  |  |  |  | 9229 |

<!-- end of processor time -->

## Contents

| Path | Contents |
|---|---|
| ip/ | One SPICE subcircuit a block, and the analog top umbrid.sp with its wire loads |
| model/ | The Verilog-A model of the macro |
| layout/ | The pass array's Magic Tcl script, its extraction script and the merge of parallel units |
| rtl/ | The counter in SystemVerilog |
| flow/ | The counter's design files for the stock OpenROAD flow and the script that runs it |
| benches/ | ngspice decks and Python command benches, the model bench, the datasheet's curve benches and the counter testbench |
| trim/ | The production trim procedure, its measurements, the model's interface and the block characterisation |
| tools/ | The model yield, the datasheet's curves, the results tables of this README and the datasheet (`make results`), the table of `make modes`, the typical corner's figure table and the GDS PNG script (gds_png.py) |
| tests/ | pytest tests of the measurements, the trim's inputs, the model's fits, the flow reports, the datasheet's readers, the results and modes tables and the crossing collector, their inputs in tests/cases/, and the planted faults in tests/faults/ |
| signoff/ | The sign-off configurations (the whole macro, and the drawn pass array), the copies of the locked limits and the pending list |
| crossings/ | The crossing configuration, kept outside signoff/ so that CI does not run it, and its collector |
| mk/ | Make fragments for the counter, its flow, the model, the layout, the datasheet, the results tables, the crossings and the modes |
| doc/ | The datasheet, the behavioural model, block notes, the design review table and the failure log |
