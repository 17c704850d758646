umbrid with the buck holding the rail above the set point

.include ip/umbrid.sp

* supplies and reference
VSUPPLY vin 0 {vdd}
VREFERENCE vref_source 0 1.2
RREFERENCE vref_source vref 100
VLOGIC vdd18_source 0 {vdd18}
RLOGIC vdd18_source vdd18 1
VENABLE enable_source 0 {vdd18}
RENABLE enable_source en 1k

* nominal codes 16 and 4, set bits tied to VIN

* 8 mA load, carried by the buck 10 mV above the set point through its output impedance
ILOAD vout 0 8m
VBUCK buck 0 1.81
RBUCK buck vout 0.1
COUT vout cap_esr 4.7u
RESR cap_esr cap_esl 0.02
LESL cap_esl 0 1n

XDUT vin 0 vout vref vin 0 0 0 0 vin 0 0 vdd18 det en ready umbrid
XDETLOAD det 0 0 vdd18 vdd18 det_b sky130_fd_sc_hd__inv_1
XREADYLOAD ready 0 0 vdd18 vdd18 ready_b sky130_fd_sc_hd__inv_1

.control
set num_threads=1
op
let pass = (v(xdut.xcore.drain) - v(vout)) / 0.05 * 1000
let buck = (v(buck) - v(vout)) / 0.1 * 1000
echo "pass_ma = $&pass"
echo "buck_ma = $&buck"
echo "det_v = $&v(det)"
.endc
.end
