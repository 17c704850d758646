umbrid divider tap ratios at codes 0, 16 and 31

VIN vin 0 {vdd}
VOUT vout 0 1.8
VCODE4 code4 0 0
VCODE0 code0 0 0
VREFERENCE vref_source 0 1.2
RREFERENCE vref_source vref 100
* code rail bias, as the bias block's sink
IRAIL ibrail 0 1u
XDUT vin 0 vout fb vref ibrail code4 code0 code0 code0 code0 umbrid_divider

.control
set num_threads=1
op
set supply = $&v(vin)
let ratio = v(fb) / 1.8
echo "ratio_code0 = $&ratio"
alter VCODE4 dc = $supply
op
let ratio = v(fb) / 1.8
echo "ratio_code16 = $&ratio"
let current = -i(VOUT) * 1e6
echo "current_ua = $&current"
alter VCODE0 dc = $supply
op
let ratio = v(fb) / 1.8
echo "ratio_code31 = $&ratio"
.endc
.end
