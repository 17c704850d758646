umbrid_bias start-up from a VIN ramp against its intended operating point

vramp ramp_set 0 {ramp_us}

* ramped copy
vin1 vin1 0 pwl(0 0 {ramp_us*1e-6} {vdd})
xbias1 vin1 0 sink_ota1 sink_buf1 sink_det1 sink_rail1 sink_lim1 sink_ss1 umbrid_bias
vota1 ibota1 sink_ota1 0
vbuf1 ibbuf1 sink_buf1 0
vdet1 ibdet1 sink_det1 0
vrail1 ibrail1 sink_rail1 0
vlim1 iblim1 sink_lim1 0
vss1 ibss1 sink_ss1 0
xota1 vin1 0 vref vin1 fb ibota1 out1 umbrid_ota
xload1 out1 0 sky130_fd_pr__cap_mim_m3_1 w=5.4 l=5.4
xpbuf1 ibbuf1 ibbuf1 vin1 vin1 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpdet1 ibdet1 ibdet1 vin1 vin1 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xprail1 ibrail1 ibrail1 vin1 vin1 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xplim1 iblim1 iblim1 vin1 vin1 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpss1 ibss1 ibss1 vin1 vin1 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* copy held at the intended operating point
vin2 vin2 0 {vdd}
xbias2 vin2 0 sink_ota2 sink_buf2 sink_det2 sink_rail2 sink_lim2 sink_ss2 umbrid_bias
vota2 ibota2 sink_ota2 0
vbuf2 ibbuf2 sink_buf2 0
vdet2 ibdet2 sink_det2 0
vrail2 ibrail2 sink_rail2 0
vlim2 iblim2 sink_lim2 0
vss2 ibss2 sink_ss2 0
xota2 vin2 0 vref vin2 fb ibota2 out2 umbrid_ota
xload2 out2 0 sky130_fd_pr__cap_mim_m3_1 w=5.4 l=5.4
xpbuf2 ibbuf2 ibbuf2 vin2 vin2 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpdet2 ibdet2 ibdet2 vin2 vin2 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xprail2 ibrail2 ibrail2 vin2 vin2 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xplim2 iblim2 iblim2 vin2 vin2 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpss2 ibss2 ibss2 vin2 vin2 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.nodeset v(xbias2.ref_n)=0.9 v(xbias2.ref_p)={vdd-1.1} v(xbias2.kick)=0

* reference and feedback through their source resistance
vref vref_src 0 1.2
xrref vref_src vref 0 sky130_fd_pr__res_high_po w=0.35 l=10
xrfb vref_src fb 0 sky130_fd_pr__res_high_po w=0.35 l=10

.save v(vin1) v(ramp_set) i(vota1) i(vbuf1) i(vdet1) i(vrail1) i(vlim1) i(vss1) i(vota2) i(vbuf2) i(vdet2) i(vrail2) i(vlim2) i(vss2)
.save @m.xbias1.xn2.msky130_fd_pr__nfet_g5v0d10v5[id]
.save @m.xbias1.xs3.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xbias1.xs3.msky130_fd_pr__nfet_g5v0d10v5[isub]
.save @m.xbias1.xs4.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xbias1.xs4.msky130_fd_pr__nfet_g5v0d10v5[isub]
.save @m.xbias1.xs5.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xbias1.xs5.msky130_fd_pr__nfet_g5v0d10v5[isub]

.control
set num_threads=1

* intended operating point
op
let op_ota = i(vota2)
let op_buf = i(vbuf2)
let op_det = i(vdet2)
let op_rail = i(vrail2)
let op_lim = i(vlim2)
let op_ss = i(vss2)
let ramp = v(ramp_set)
let tstop = (ramp + 100) * 1e-6
let tmax = ramp * 1e-6 / 50
if tmax gt 0.2e-6
  let tmax = 0.2e-6
end
tran $&tmax $&tstop 0 $&tmax

* sink currents at the end of the ramp run
let ramp_s = v(ramp_set)[0] * 1e-6
let tstop = ramp_s + 100e-6
meas tran end_ota find i(vota1) at=$&tstop
meas tran end_buf find i(vbuf1) at=$&tstop
meas tran end_det find i(vdet1) at=$&tstop
meas tran end_rail find i(vrail1) at=$&tstop
meas tran end_lim find i(vlim1) at=$&tstop
meas tran end_ss find i(vss1) at=$&tstop
* the half-size outputs are compared at twice their current
let bias_ratio = end_ota / op1.op_ota
let smallest = end_ota
if end_buf lt smallest
  let smallest = end_buf
  let bias_ratio = end_buf / op1.op_buf
end
if end_det lt smallest
  let smallest = end_det
  let bias_ratio = end_det / op1.op_det
end
if 2 * end_rail lt smallest
  let smallest = 2 * end_rail
  let bias_ratio = end_rail / op1.op_rail
end
if 2 * end_lim lt smallest
  let smallest = 2 * end_lim
  let bias_ratio = end_lim / op1.op_lim
end
if 2 * end_ss lt smallest
  let smallest = 2 * end_ss
  let bias_ratio = end_ss / op1.op_ss
end
echo "bias_ratio = $&bias_ratio"

* last time any sink is outside 5% of its final value
let out_ota = (abs(i(vota1) - end_ota) gt 0.05 * end_ota) * time
let out_buf = (abs(i(vbuf1) - end_buf) gt 0.05 * end_buf) * time
let out_det = (abs(i(vdet1) - end_det) gt 0.05 * end_det) * time
let out_rail = (abs(i(vrail1) - end_rail) gt 0.05 * end_rail) * time
let out_lim = (abs(i(vlim1) - end_lim) gt 0.05 * end_lim) * time
let out_ss = (abs(i(vss1) - end_ss) gt 0.05 * end_ss) * time
let t_out = vecmax(out_ota)
if vecmax(out_buf) gt t_out
  let t_out = vecmax(out_buf)
end
if vecmax(out_det) gt t_out
  let t_out = vecmax(out_det)
end
if vecmax(out_rail) gt t_out
  let t_out = vecmax(out_rail)
end
if vecmax(out_lim) gt t_out
  let t_out = vecmax(out_lim)
end
if vecmax(out_ss) gt t_out
  let t_out = vecmax(out_ss)
end
let settle_us = (t_out - ramp_s) * 1e6
if settle_us lt 0
  let settle_us = 0
end
echo "settle_us = $&settle_us"

* start-up injectors and their sense branch against the reference
let i_inj = abs(@m.xbias1.xs4.msky130_fd_pr__nfet_g5v0d10v5[id] + @m.xbias1.xs4.msky130_fd_pr__nfet_g5v0d10v5[isub])
let i_inj = i_inj + abs(@m.xbias1.xs5.msky130_fd_pr__nfet_g5v0d10v5[id] + @m.xbias1.xs5.msky130_fd_pr__nfet_g5v0d10v5[isub])
let i_sense = abs(@m.xbias1.xs3.msky130_fd_pr__nfet_g5v0d10v5[id] + @m.xbias1.xs3.msky130_fd_pr__nfet_g5v0d10v5[isub])
let i_ref = abs(@m.xbias1.xn2.msky130_fd_pr__nfet_g5v0d10v5[id])
let i_startup = i_inj + i_sense
meas tran startup_end find i_startup at=$&tstop
meas tran iref_end find i_ref at=$&tstop
let startup_fraction = startup_end / iref_end
let iref_ua = iref_end * 1e6
echo "startup_fraction = $&startup_fraction"
echo "iref_ua = $&iref_ua"
.endc
.end
