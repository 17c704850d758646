umbrid input current and pass gate with EN low at a static VIN

.include ip/umbrid.sp

* supplies and reference through their source impedances
VSUPPLY vin_source 0 {vdd}
RSUPPLY vin_source vin 0.1
VREFERENCE vref_source 0 1.2
RREFERENCE vref_source vref 100
VLOGIC vdd18_source 0 {vdd18}
RLOGIC vdd18_source vdd18 1
VENABLE enable_source 0 0
RENABLE enable_source en 1k

* nominal codes 16 and 4, set bits tied to VIN

* 0.1 mA at 1.8 V as a resistor, so that the output rests at 0 V in shutdown
RLOAD vout 0 18k
COUT vout cap_esr 4.7u
RESR cap_esr cap_esl 0.02
LESL cap_esl 0 1n

XDUT vin 0 vout vref vin 0 0 0 0 vin 0 0 vdd18 det en ready umbrid
XREADYLOAD ready 0 0 vdd18 vdd18 ready_b sky130_fd_sc_hd__inv_1
XDETLOAD det 0 0 vdd18 vdd18 det_b sky130_fd_sc_hd__inv_1

.save i(vsupply) v(vin) v(vout) v(det) v(xdut.xcore.gate) v(xdut.xcore.en_hv) v(xdut.xcore.xsoftstart.latched)

.control
set num_threads=1

* The run starts from the operating point with EN low, which is the state at the end of an
* unbounded shutdown with the output discharged. The transient then confirms that state holds,
* and the current is its average over the last 50 us.
option method=gear
tran 100n 100u 0 1u
meas tran supply_avg avg i(vsupply) from=50u to=100u
let shutdown_ua = -1e6 * supply_avg
echo "shutdown_ua = $&shutdown_ua"
meas tran vin_end find v(vin) at=100u
meas tran gate_end find v(xdut.xcore.gate) at=100u
let shutdown_gate_v = vin_end - gate_end
echo "shutdown_gate_v = $&shutdown_gate_v"
meas tran vout_end find v(vout) at=100u
echo "shutdown_vout_v = $&vout_end"
meas tran det_end find v(det) at=100u
echo "shutdown_det_v = $&det_end"
meas tran en_hv_end find v(xdut.xcore.en_hv) at=100u
echo "shutdown_en_hv_v = $&en_hv_end"

* the READY latch on a rail at the end
let latch_end = v(xdut.xcore.xsoftstart.latched)[length(v(xdut.xcore.xsoftstart.latched)) - 1]
let rail_end = v(vin)[length(v(vin)) - 1]
let latch_rail_shutdown_v = abs(latch_end)
if abs(rail_end - latch_end) lt latch_rail_shutdown_v
  let latch_rail_shutdown_v = abs(rail_end - latch_end)
end
echo "latch_rail_shutdown_v = $&latch_rail_shutdown_v"
if latch_rail_shutdown_v gt 0.1
  echo "error: READY latch at $&latch_end V of a $&rail_end V rail at the end of the shutdown run, between its rails"
  quit 1
end

* processor time of the analyses, for the README
rusage time
.endc
.end
