umbrid_softstart undervoltage lockout on the bias block, VIN swept slowly up and down

* 2.4 V to the corner's supply and back, 1 ms each way
vsupply vin_source 0 pwl(0 2.4 1m {vdd} 2m 2.4)
rsupply vin_source vin 0.1
xbias vin 0 en_hv en_hv_b ibota ibbuf ibdet ibrail iblim ibss umbrid_bias

* other bias users
xpota ibota ibota vin vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2 mult=2
xpbuf ibbuf ibbuf vin vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpdet ibdet ibdet vin vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xprail ibrail ibrail vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xplim iblim iblim vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* reference, feedback at VREF and the logic rail through their source resistance
vref vref_source 0 1.2
rref vref_source vref 100
rfb vref_source fb 10k
vlogic vdd18_source 0 {vdd18}
rlogic vdd18_source vdd18 1

* enabled
renable vin en_hv 1k
renableb en_hv_b 0 1k

xsoftstart vin 0 vdd18 vref fb ibss en_hv en_hv_b ss ready pass_run ready_hv_b umbrid_softstart
xreadyload ready 0 0 vdd18 vdd18 ready_b sky130_fd_sc_hd__inv_1

.save v(vin) v(xsoftstart.good) v(xsoftstart.disarm) v(ss) v(ready) v(xsoftstart.latched)

.control
set num_threads=1
tran 100n 2m 0 1u

* good against half of VIN, where its inverter switches
let margin = v(xsoftstart.good) - 0.5 * v(vin)
meas tran rise_at when margin=0 rise=1
meas tran fall_at when margin=0 fall=1
meas tran uvlo_rising_v find v(vin) at=$&rise_at
meas tran uvlo_falling_v find v(vin) at=$&fall_at
let uvlo_hysteresis_v = uvlo_rising_v - uvlo_falling_v
echo "uvlo_hysteresis_v = $&uvlo_hysteresis_v"

* the ramp held at zero until the rising threshold
meas tran ramp_before_v max v(ss) from=0 to=$&rise_at

* the READY latch on a rail at the end
let latch_end = v(xsoftstart.latched)[length(v(xsoftstart.latched)) - 1]
let rail_end = v(vin)[length(v(vin)) - 1]
let latch_rail_sweep_v = abs(latch_end)
if abs(rail_end - latch_end) lt latch_rail_sweep_v
  let latch_rail_sweep_v = abs(rail_end - latch_end)
end
echo "latch_rail_sweep_v = $&latch_rail_sweep_v"
if latch_rail_sweep_v gt 0.1
  echo "error: READY latch at $&latch_end V of a $&rail_end V rail at the end of the sweep run, between its rails"
  quit 1
end

* supply floor, VIN from 0 to the corner's supply in 1 ms, where disarm falls through half of VIN
let top = vecmax(v(vin))
alter @vsupply[pwl] = [ 0 0 1m $&top 2m $&top ]
tran 100n 1m 0 1u
let armed = v(xsoftstart.disarm) - 0.5 * v(vin)
meas tran floor_at when armed=0 fall=last
meas tran floor_v find v(vin) at=$&floor_at
let latch_end = v(xsoftstart.latched)[length(v(xsoftstart.latched)) - 1]
let rail_end = v(vin)[length(v(vin)) - 1]
let latch_rail_floor_v = abs(latch_end)
if abs(rail_end - latch_end) lt latch_rail_floor_v
  let latch_rail_floor_v = abs(rail_end - latch_end)
end
echo "latch_rail_floor_v = $&latch_rail_floor_v"
if latch_rail_floor_v gt 0.1
  echo "error: READY latch at $&latch_end V of a $&rail_end V rail at the end of the floor run, between its rails"
  quit 1
end

* processor time of the analyses, for the README
rusage time
.endc
.end
