umbrid quiescent current at 0.1 mA

.include ip/umbrid.sp

* supplies and reference
VSUPPLY vin 0 {vdd}
VREFERENCE vref_source 0 1.2
RREFERENCE vref_source vref 100
VLOGIC vdd18_source 0 {vdd18}
RLOGIC vdd18_source vdd18 1

* nominal codes 16 and 4, set bits tied to VIN

* load and output capacitor
ILOAD vout 0 0.1m
COUT vout cap_esr 4.7u
RESR cap_esr cap_esl 0.02
LESL cap_esl 0 1n

XDUT vin 0 vout vref vin 0 0 0 0 vin 0 0 vdd18 det umbrid
XDETLOAD det 0 0 vdd18 vdd18 det_b sky130_fd_sc_hd__inv_1

.control
set num_threads=1
save i(VSUPPLY) v(vout)
tran 100n 60u
meas tran supply_a avg i(VSUPPLY) from = 40u to = 60u
meas tran vout_v avg v(vout) from = 40u to = 60u
let quiescent = (-supply_a - 0.1m) * 1e6
echo "iq_ua = $&quiescent"
.endc
.end
