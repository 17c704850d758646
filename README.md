# umbrid

umbrid is a trimmed 1.8 V linear regulator hard macro on SKY130, the light-load half of a dual-mode PWM/linear buck converter. It runs from 3.6 to 5.5 V, holds a 4.7 uF output at 1.8 V from 0.1 to 20 mA, and raises PWM_EN for the buck controller when the load grows past about 5 mA. The load is sensed at the pass gate: a replica PMOS shares gate and source with the pass array and carries about 1/100 of its current into a 3-bit trimmed res_high_po resistor, and a hysteretic comparator holds that voltage against a tap of the 1.2 V reference. A 3-bit debounce counter on sky130_fd_sc_hd turns the comparator output into PWM_EN. Two more units of the array form a limit replica, and a limit amplifier holds the pass current near 46 mA when the output is overloaded or shorted. Every analog device is a g5v0d10v5 transistor or a kit passive.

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
```

## Results

<!-- results: written by make results from one sign-off run's values.csv; edits between these lines are lost -->

Every figure below comes from the CI sign-off run of 2026-12-23 (`bash .ci/run` with CI=true in a clean clone, which runs `signoff run` on both configurations). The pass array is simulated from its own extraction (layout/umbrid_pass.tcl, merged by `make layout-extract`, capacitance only), and every other block from its schematic with junction areas and estimated wire loads. signoff's tables call that whole-core netlist the schematic, because most of its blocks are. Rows marked extracted array are the rows that the specification states on an extracted layout, and they are measured with the drawn array in place. The mismatch figures come from 20 fixed-seed samples a corner. The model rows compare the Verilog-A model with that same netlist. The run ended SIGNOFF PASS for umbrid and for umbrid_pass, with nothing on the pending list.

| Row | Limit | tt | ss_cold | ff_hot | Run |
|---|---|---|---|---|---|
| vout_trimmed, worst of 20 samples (%) | at most 1.5 | 0.34 | 0.65 | 0.79 | trim bench, extracted array, mismatch |
| vout_untrimmed, worst of 20 samples (%), stretch | at most 3 | 0.67 | 0.59 | 1.31 | trim bench, extracted array, mismatch |
| detector_assert, range over 20 samples at 3.6 and 5.5 V (mA) | 3.5 to 6.5 | 4.44 to 5.05 | 4.37 to 4.99 | 4.49 to 5.08 | trim bench, extracted array, mismatch |
| detector_hysteresis, lowest of 20 samples (mA) | at least 0.4 | 1.02 | 0.87 | 1.18 | trim bench, extracted array, mismatch |
| gate_headroom (V) | at least 0.3 | | 1.03 | | headroom bench, extracted array |
| psrr at 1.8 MHz and 10 mA (dB) | at least 40 (50 stretch) | 65.7 | 66.3 | 64.8 | psrr bench, extracted array |
| gate tracking error at 1.8 MHz, printed (budget 0.4) | | 0.24 | 0.20 | 0.31 | psrr bench, extracted array |
| phase_margin, worst of 0.1 and 20 mA by 5, 20, 100 mOhm (deg) | at least 45 | 68.1 | 62.2 | 77.7 | stability bench, extracted array |
| ripple_immunity, PWM_EN rises in 100 clocks (rises) | at most 0 | 0 | 0 | 0 | system bench, transistors, extracted array and counter |
| switch_clock, step before an edge and after one (clocks) | 7 to 12 | 10, 9 | 10, 9 | 10, 9 | system bench |
| DET after each step, printed (us) | | 0.86, 0.84 | 0.90, 0.89 | 0.86, 0.85 | system bench |
| lowest SENSE in the ripple run, printed (V) | | 0.45 | 0.52 | 0.40 | system bench |
| switch_vout (mV) | at most 40 | 4.3 | 4.7 | 7.7 | system bench |
| vdd18_first, PWM_EN rises in 20 clocks at VIN = 0 (rises) | at most 0 | 0 | 0 | 0 | powerup bench, transistors, extracted array and counter |
| peak input current of the 100 us VIN ramp, printed (mA) | | 455 | 289 | 441 | powerup bench (PWM_EN rose once in each) |
| quiescent at 0.1 mA and 3.6 V (uA) | at most 100 | 65.9 | | | quiescent bench, extracted array |
| function, Vout error from 0.1 to 20 mA (%) | at most 1.5 | 0.29 | 0.30 | 0.56 | regulation bench, extracted array |
| bias_startup, 1 us and 1 ms ramps (ratio) | 0.95 to 1.05 | 1.000 | 0.999 | 1.000 | startup bench, schematic |
| bias_settle, worst ramp (us) | at most 20 | 0.35 | 0.68 | 0.31 | startup bench, schematic |
| counter_bench and counter_reset (failures, outputs) | 0 and 0 | 0 and 0 | | | counter testbench, RTL in Icarus |
| replica_ratio, pass to replica current at 5 mA (umbrid_pass row) | 70 to 128 | 77.05 | 75.03 | 77.49 | pass_block bench, extracted array (umbrid_pass configuration) |
| model_threshold, worst of the eight codes at 25 C and 5.0 V and at the corner (mA) | at most 0.3 | 0.02 | 0.02 | 0.045 | model bench, model against the schematic with the extracted array |
| model_vout, worst of five codes and three loads (%), project row | at most 0.2 | 0.003 | 0.036 | 0.068 | model bench |
| counter_setup and counter_hold, worse of the slow and fast Liberty corners with a 5 % derate (ns) | at least 0 | 3.696 and 0.236 | | | counter_flow bench, routed by the stock flow |
| counter_route (violations) | at most 0 | 0 | | | counter_flow bench |

<!-- end of results -->

Corners: tt is 5.0 V and 25 C, ss_cold is 3.6 V and -40 C with high res and cap, ff_hot is 5.5 V and 125 C with low res and cap. The trim always runs at 25 C and 5.0 V at the corner's process. The drawn pass array passed Magic's and KLayout's DRC with no violation and matched its schematic in LVS in the same run. The four planted faults were each caught in that run: divider_bottom_transposed by function (5.15 % at ss_cold), ota_gain_resistor_tenfold by phase_margin (6.1 degrees at ss_cold), counter_sixth_sample by counter_bench (4300 failures) and layout_replica_drain by LVS. The trimmed yield of the model over 10,000 samples a corner is in doc/model.rst, and the datasheet is doc/datasheet.rst. The crossings of the supply, temperature and passive ranges are run outside CI and recorded in doc/crossings.rst.

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| VIN | supply | 3.6 to 5.5 V | Input supply, pass source and wells |
| VSS | ground | 0 V | Common ground |
| VOUT | output | 1.8 V | Regulated output, external 4.7 uF with 20 mOhm ESR and 1 nH |
| VREF | input | 1.2 V | Reference, loaded by gates and a 1 MOhm tap |
| TRIM_V[4:0] | input | 0 or VIN | Output voltage code, nominal 16, about 0.39 % of Vout a step |
| TRIM_D[2:0] | input | 0 or VIN | Detector threshold code, nominal 4, about 9 % a step, a higher code trips at a lower load |
| VDD18 | supply | 1.62 to 1.98 V | Rail of the level shift and the counter |
| DET | output | VDD18 | Comparator output after the level shift, also a test pin |
| CLK | input | VDD18 | 1.8 MHz counter clock |
| RST_N | input | VDD18 | Counter reset, active low, asynchronous assert |
| PWM_EN | output | VDD18 | Request to enter PWM mode, high after seven consecutive clocks of DET high |

ILIM, the limit replica's drain, is internal to the macro and has no pin.

PWM_EN is a request, not a mode level. Once the buck holds the rail above the regulator's set point, the pass device turns off, the replica senses no current and PWM_EN falls seven clocks later although the load has not changed. The controller must therefore latch the rise of PWM_EN, ignore its fall while the buck supplies the rail, and decide the return to linear mode from its own load measurement.

PWM_EN can also rise at power-up. With VDD18 up, the clock running and RST_N released, an unpowered detector reads as released, so PWM_EN stays low while VIN is at 0 (vdd18_first). When VIN then ramps, the pass array charges the 4.7 uF output capacitor at up to the current limit once the bias runs, the replica reports that current as load, and PWM_EN can rise once. The powerup bench ramps VIN from 0 in 100 us after 20 clocks with VIN at 0, at a 0.1 mA resistive load, and the datasheet's power-up table gives its peak input current and how often PWM_EN rose, from the sign-off run that its caption names. The macro has no soft start, so the controller should ignore PWM_EN until VOUT is in regulation.

## Use

The project needs the machine's ngspice 45 (with its shared library), Icarus Verilog 13, Magic, Netgen, KLayout, OpenVAF, the stock OpenROAD flow under FLOW_HOME with its OpenROAD and Yosys, the SKY130 kit under PDK_ROOT, Python 3 and the `signoff` command. `signoff` is a required tool: it judges every locked row, and only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands on the pending list.

    make              # trim at tt, then the whole-circuit run, and a table of the typical results
    make test         # pytest, then signoff run on each configuration in signoff/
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

`make` runs the trim and the system bench at one corner. On 2026-12-23 the system bench at tt took 141 s alone, where it took 10.5 minutes before its trim ran without the clock. `CORNER=ss_cold make` runs the same at another corner. `.ci/run` installs what the build uses and calls `make test`. The trim procedure and the model's characterisation import numpy, the tests use pytest, and `make datasheet` draws with matplotlib. scipy, named for the trim in the specification, is not imported, so it is not installed.

What is not met or not built yet stands in `signoff/pending`, one row each, and `make test` prints it through signoff. Nothing stands there now. The last CI run of 2026-12-23 took 15 minutes on 8 cores and 101 CPU minutes (user time of the whole run), and every figure in its values.csv equals that of the run before it on the same day, which took 19 minutes. From the run folders' timestamps the 60 trim samples took about 79 CPU minutes (22 transients in 52 samples, at most 26), the three model runs about 6 and the three powerup and the three system runs about 4 each. The pass array simulates as three device lines of its own extraction where Magic's flat extraction gives 530, and the whole core holds 121 transistor lines.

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
| tools/ | The model yield, the datasheet's curves, the results tables of this README and the datasheet (`make results`), the typical corner's figure table and the GDS PNG script (gds_png.py) |
| tests/ | pytest tests of the measurements, the trim's inputs, the model's fits, the flow reports, the datasheet's readers, the results tables and the crossing collector, their inputs in tests/cases/, and the planted faults in tests/faults/ |
| signoff/ | The sign-off configurations (the whole macro, and the drawn pass array), the copies of the locked limits and the pending list |
| crossings/ | The crossing configuration, kept outside signoff/ so that CI does not run it, and its collector |
| mk/ | Make fragments for the counter, its flow, the model, the layout, the datasheet, the results tables and the crossings |
| doc/ | The datasheet, the behavioural model, block notes, the design review table and the failure log |
