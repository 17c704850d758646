detector block testbench

VIN vin 0 {vdd}
VDD18 vdd18 0 {vdd18}
VREF vref 0 1.2

* bias stand-in, 20 uA into a 10:1 nmos mirror, on its own supply so it can be switched off
VBIAS vbias 0 {vdd}
XRB vbias nref 0 sky130_fd_pr__res_high_po w=0.35 l={((vdd-0.9)/20e-6-960)/994}
XMNR nref nref 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=10 mult=10
XMNB4 ib4 nref 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNB0 ib0 nref 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNB7 ib7 nref 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* sense current, pmos mirror from VIN with a 10 ns edge
ISET pset 0 dc 30u ac 1 pwl(0 30u 2u 30u 2.01u 80u)
XMPD pset pset vin vin sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=20 mult=20
XMPS4 src4 pset vin vin sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=20 mult=20
XMPS0 src0 pset vin vin sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=20 mult=20
XMPS7 src7 pset vin vin sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=20 mult=20
VA4 src4 sense4 0
VA0 src0 sense0 0
VA7 src7 sense7 0

* READY's complement, low as after a start
VHOLD hold 0 0

* code 4, with its own supply ammeters
VIN4 vin vin4 0
VREF4 vref vref4 0
XD4 vin4 0 vdd18 sense4 vref4 ib4 vin 0 0 hold det4 umbrid_detector
CW4 det4 0 5f

* codes 0 and 7
XD0 vin 0 vdd18 sense0 vref ib0 0 0 0 hold det0 umbrid_detector
XD7 vin 0 vdd18 sense7 vref ib7 vin vin vin hold det7 umbrid_detector
CW0 det0 0 5f
CW7 det7 0 5f

.control
set num_threads=1

op
let halfvec = v(vdd18)/2
set half = $&halfvec
let vinvec = v(vin)
set vin = $&vinvec

* VIN at 0 with VDD18 up
alter VIN dc = 0
alter VBIAS dc = 0
op
let det_vin0 = max(max(v(det4), v(det0)), v(det7))
echo "det_vin0 = $&det_vin0"
alter VIN dc = $vin

* bias sink off, sense far above the trip
alter ISET dc = 100u
op
let det_unbiased = max(max(v(det4), v(det0)), v(det7))
echo "det_unbiased = $&det_unbiased"
alter VBIAS dc = $vin

* held through a start, sense far above the trip
alter VHOLD dc = $vin
op
let det_start_held = max(max(v(det4), v(det0)), v(det7))
echo "det_start_held = $&det_start_held"
alter VHOLD dc = 0

* idle current at 0.1 mA load
alter ISET dc = 1u
op
let iq_det_ua = (i(VIN4) + i(VREF4) + i(VA4))*1e6
echo "iq_det_ua = $&iq_det_ua"

* ripple filter, sense current to comparator input
alter ISET dc = 30u
op
let gain30vec = i(VA4)/30u
set gain30 = $&gain30vec
ac lin 1 10 10
let gain = mag(v(xd4.filt2))/mag(v(sense4))
set gainlow = $&gain
ac lin 1 1.8e6 1.8e6
let gain = mag(v(xd4.filt2))/mag(v(sense4))
let filter_atten_db = -20*log10(gain/$gainlow)
echo "filter_atten_db = $&filter_atten_db"
alter ISET dc = 80u
op
let gain80vec = i(VA4)/80u
set gain80 = $&gain80vec

* assert held up to 20 mA, one sweep up past the trips
dc ISET 10u 260u 1u
let isense_max_ua = vecmax(i(VA7))*1e6
let held4 = vecmin(v(det4) + 10*(i(VA4) lt 100u))
let held0 = vecmin(v(det0) + 10*(i(VA0) lt 100u))
let held7 = vecmin(v(det7) + 10*(i(VA7) lt 100u))
let det_held_v = min(min(held4, held0), held7)
echo "isense_max_ua = $&isense_max_ua"
echo "det_held_v = $&det_held_v"

* trips on a ramp of 0.1 uA/us up and back down
* ngspice's dc sweep dropped the comparator's state near each trip, so a slow ramp is used instead and reads late by about 0.1 uA
alter @ISET[pwl] = [ 0 12u 10u 12u 860u 97u 1710u 12u ]
tran 100n 1710u
meas tran a4 find i(VA4) when v(det4)=$half rise=1
meas tran a0 find i(VA0) when v(det0)=$half rise=1
meas tran a7 find i(VA7) when v(det7)=$half rise=1
meas tran r4 find i(VA4) when v(det4)=$half fall=1
meas tran r0 find i(VA0) when v(det0)=$half fall=1
meas tran r7 find i(VA7) when v(det7)=$half fall=1
let assert_ma = a4*1e5
let release_ma = r4*1e5
let hysteresis_ma = (a4 - r4)*1e5
let assert_code0_ma = a0*1e5
let release_code0_ma = r0*1e5
let hysteresis_code0_ma = (a0 - r0)*1e5
let assert_code7_ma = a7*1e5
let release_code7_ma = r7*1e5
let hysteresis_code7_ma = (a7 - r7)*1e5
echo "assert_ma = $&assert_ma"
echo "release_ma = $&release_ma"
echo "hysteresis_ma = $&hysteresis_ma"
echo "assert_code0_ma = $&assert_code0_ma"
echo "release_code0_ma = $&release_code0_ma"
echo "hysteresis_code0_ma = $&hysteresis_code0_ma"
echo "assert_code7_ma = $&assert_code7_ma"
echo "release_code7_ma = $&release_code7_ma"
echo "hysteresis_code7_ma = $&hysteresis_code7_ma"

* step delay, 3 to 8 mA at SENSE
let ilow = 30u/$gain30
let ihigh = 80u/$gain80
alter @ISET[pwl] = [ 0 $&ilow 2u $&ilow 2.01u $&ihigh ]
tran 2n 5u
meas tran tdet when v(det4)=$half rise=1
let det_delay_us = (tdet - 2.005u)*1e6
echo "det_delay_us = $&det_delay_us"
.endc
.end
