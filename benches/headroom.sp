umbrid pass gate headroom at 20 mA

.include ip/umbrid.sp

* supplies and reference
VSUPPLY vin 0 {vdd}
VREFERENCE vref_source 0 1.2
RREFERENCE vref_source vref 100
VLOGIC vdd18_source 0 {vdd18}
RLOGIC vdd18_source vdd18 1

* nominal codes 16 and 4, set bits tied to VIN

* regulating at 20 mA
ILOAD vout 0 20m
COUT vout cap_esr 4.7u
RESR cap_esr cap_esl 0.02
LESL cap_esl 0 1n
XREGULATING vin 0 vout vout vref vin 0 0 0 0 vin 0 0 vdd18 det umbrid_core
XDETLOAD det 0 0 vdd18 vdd18 det_b sky130_fd_sc_hd__inv_1

* a second core with its divider line held so that fb sits 100 mV below the reference
VSENSELOW sense_low 0 {1.1 * 1.5}
ILOADLOW vout_low 0 20m
COUTLOW vout_low 0 4.7u
XOVERDRIVEN vin 0 vout_low sense_low vref vin 0 0 0 0 vin 0 0 vdd18 det_low umbrid_core
XDETLOADLOW det_low 0 0 vdd18 vdd18 det_low_b sky130_fd_sc_hd__inv_1

.control
set num_threads=1
op
let gate = v(xregulating.gate)
let lowest = v(xoverdriven.gate)
echo "gate_v = $&gate"
echo "gate_lowest_v = $&lowest"
echo "fb_overdriven_v = $&v(xoverdriven.fb)"
let margin = gate - lowest
echo "gate_margin_v = $&margin"
.endc
.end
