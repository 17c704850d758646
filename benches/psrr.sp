umbrid supply rejection at 10 mA

.include ip/umbrid.sp

* supplies and reference
VSUPPLY vin 0 dc {vdd} ac 1
VREFERENCE vref_source 0 1.2
RREFERENCE vref_source vref 100
VLOGIC vdd18_source 0 {vdd18}
RLOGIC vdd18_source vdd18 1

* nominal codes 16 and 4, set bits tied to VIN

* load and output capacitor
ILOAD vout 0 10m
COUT vout cap_esr 4.7u
RESR cap_esr cap_esl 0.02
LESL cap_esl 0 1n

XDUT vin 0 vout vref vin 0 0 0 0 vin 0 0 vdd18 det umbrid
XDETLOAD det 0 0 vdd18 vdd18 det_b sky130_fd_sc_hd__inv_1

.control
set num_threads=1
op
ac dec 20 10 100meg
meas ac gain_db find vdb(vout) at = 1.8meg
meas ac gain_low_db find vdb(vout) at = 100

* vsg ripple over input ripple
let tracking = mag(1 - v(xdut.xcore.gate) / v(vin))
meas ac gate_tracking_error find tracking at = 1.8meg

let psrr = -gain_db
let psrr_low = -gain_low_db
echo "psrr_db = $&psrr"
echo "psrr_100hz_db = $&psrr_low"
let rejection = -vdb(vout)
wrdata psrr_curve.dat rejection
.endc
.end
