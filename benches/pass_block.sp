umbrid pass array, replica and limit replica against gate drive

VIN vin 0 {vdd}
VGATE vin gate 1.2
VOUT vout 0 1.8
VSENSE sense 0 0.6
VLIMIT ilim 0 0.6
XDUT vin gate vout sense ilim vin umbrid_pass

.control
set num_threads=1
dc VGATE 0.5 2.2 0.0005
let vsg = v(vin) - v(gate)
let load = i(VOUT)
let gm = deriv(load) / deriv(vsg)
let ratio = i(VOUT) / i(VSENSE)
meas dc vsg_5ma_v find vsg when load = 5e-3
meas dc gm_5ma_s find gm when load = 5e-3
meas dc ratio_5ma find ratio when load = 5e-3
meas dc vsg_20ma_v find vsg when load = 20e-3
meas dc gm_20ma_s find gm when load = 20e-3
meas dc ratio_20ma find ratio when load = 20e-3
let gm5 = gm_5ma_s * 1000
let gm20 = gm_20ma_s * 1000
echo "gm_5ma_ms = $&gm5"
echo "gm_20ma_ms = $&gm20"

* limit ratio where Vout has fallen to the limit's definition
alter VOUT dc = 1.71
dc VGATE 0.5 2.2 0.0005
let limit_load = i(VOUT)
let limit_ratio = i(VOUT) / i(VLIMIT)
meas dc limit_ratio_45ma find limit_ratio when limit_load = 45e-3

* processor time of the analyses, for the README
rusage time
.endc
.end
