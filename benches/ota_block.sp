umbrid_ota open-loop gain, output pole, offset and swing on the bias block

vin vin 0 {vdd}
vinota vin vin_ota 0
xbias vin 0 vin 0 ibota ibbuf ibdet ibrail iblim ibss umbrid_bias

* other bias users
xpbuf ibbuf ibbuf vin vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpdet ibdet ibdet vin vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xprail ibrail ibrail vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xplim iblim iblim vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpss ibss ibss vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* reference and feedback through 10k of poly each
vref vref_src 0 1.2
xrref vref_src vref 0 sky130_fd_pr__res_high_po w=0.35 l=10
vfb fb_src 0 dc 1.2 ac 1
xrfb fb_src fb 0 sky130_fd_pr__res_high_po w=0.35 l=10

* soft-start input at VIN, where the ramp rests after a start
xota vin_ota 0 vref vin_ota fb ibota out umbrid_ota

* buffer gate, about 60 fF
xcload out 0 sky130_fd_pr__cap_mim_m3_1 w=5.4 l=5.4

.control
set num_threads=1

* input that holds the output at vin - 2.4 V, coarse then fine
dc vfb 1.1 1.3 0.0002
let out_error = v(out) - v(vin) + 2.4
meas dc fb_coarse find v(fb_src) when out_error=0
let lo = fb_coarse - 0.0005
let hi = fb_coarse + 0.0005
dc vfb $&lo $&hi 0.000002
let out_error = v(out) - v(vin) + 2.4
meas dc fb_hold find v(fb_src) when out_error=0

* operating point in the loop
alter vfb dc = $&fb_hold
op
let offset_mv = (v(fb) - v(vref)) * 1000
let iq_ota_ua = i(vinota) * 1e6
let gm1_us = (@m.xota.xprf.msky130_fd_pr__pfet_g5v0d10v5[gm] + @m.xota.xpfb.msky130_fd_pr__pfet_g5v0d10v5[gm]) * 0.5e6
echo "offset_mv = $&offset_mv"
echo "iq_ota_ua = $&iq_ota_ua"
echo "gm1_us = $&gm1_us"

* gain, output pole and input capacitance
ac dec 40 100 100meg
let gain = vdb(out) - vdb(fb_src)
meas ac a_ota_db find gain at=1k
let corner_db = a_ota_db - 3
meas ac pole_hz when gain=$&corner_db fall=1
let pole_mhz = pole_hz / 1e6
echo "pole_mhz = $&pole_mhz"
let fb_imag = imag(i(vfb))
meas ac fb_imag_100k find fb_imag at=100k
let cin_ff = abs(fb_imag_100k) / (2 * 3.14159265 * 100e3) * 1e15
echo "cin_ff = $&cin_ff"

* gain with the output at 0.5 V from 3.6 V
alter vin dc = 3.6
dc vfb 1.1 1.3 0.0002
meas dc fb_half find v(fb_src) when v(out)=0.5
let lo = fb_half - 0.0002
let hi = fb_half + 0.0002
dc vfb $&lo $&hi 0.0004
let a_low = (v(out)[1] - v(out)[0]) / 0.0004
let a_low_db = db(a_low)
echo "a_low_db = $&a_low_db"

* lowest output at 3.6 V with the input 100 mV low
alter vfb dc = 1.1
op
let out_low_v = v(out)
echo "out_low_v = $&out_low_v"
.endc
.end
