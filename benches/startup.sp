umbrid_bias start-up from a VIN ramp and from EN at a static VIN, against its intended operating point

vramp ramp_set 0 {ramp_us}

* logic rail and enables through their source resistance
vlogic vdd18_source 0 {vdd18}
rlogic vdd18_source vdd18 1
venable enable_source 0 {vdd18}
renable enable_source enable 1k
* EN rises 50 us into the run, 20 us before it is read
vwake wake_source 0 pwl(0 0 50u 0 50.01u {vdd18})
rwake wake_source wake 1k

* ramped copy, EN high
vin1 vin1 0 pwl(0 0 {ramp_us*1e-6} {vdd})
xlevel1 vin1 0 vdd18 enable en1 en1_b umbrid_levelup
xbias1 vin1 0 en1 en1_b sink_ota1 sink_buf1 sink_det1 sink_rail1 sink_lim1 sink_ss1 umbrid_bias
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
xlevel2 vin2 0 vdd18 enable en2 en2_b umbrid_levelup
xbias2 vin2 0 en2 en2_b sink_ota2 sink_buf2 sink_det2 sink_rail2 sink_lim2 sink_ss2 umbrid_bias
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

* two copies in shutdown at a static VIN until EN rises
* Copy 3 starts from the running state and copy 4 from the DC shutdown state. Every node that can
* move is clamped or driven within a microsecond of shutdown, so 50 us of hold makes the two agree
* unless a node is left to leakage, which is what delayed the restart by milliseconds.
vin3 vin3 0 {vdd}
xlevel3 vin3 0 vdd18 wake en3 en3_b umbrid_levelup
xbias3 vin3 0 en3 en3_b sink_ota3 sink_buf3 sink_det3 sink_rail3 sink_lim3 sink_ss3 umbrid_bias
vota3 ibota3 sink_ota3 0
vbuf3 ibbuf3 sink_buf3 0
vdet3 ibdet3 sink_det3 0
vrail3 ibrail3 sink_rail3 0
vlim3 iblim3 sink_lim3 0
vss3 ibss3 sink_ss3 0
xota3 vin3 0 vref vin3 fb ibota3 out3 umbrid_ota
xload3 out3 0 sky130_fd_pr__cap_mim_m3_1 w=5.4 l=5.4
xpbuf3 ibbuf3 ibbuf3 vin3 vin3 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpdet3 ibdet3 ibdet3 vin3 vin3 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xprail3 ibrail3 ibrail3 vin3 vin3 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xplim3 iblim3 iblim3 vin3 vin3 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpss3 ibss3 ibss3 vin3 vin3 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ic v(xbias3.kick)=0 v(xbias3.ref_n)=0.9 v(xbias3.ref_p)={vdd-1.1}

vin4 vin4 0 {vdd}
xlevel4 vin4 0 vdd18 wake en4 en4_b umbrid_levelup
xbias4 vin4 0 en4 en4_b sink_ota4 sink_buf4 sink_det4 sink_rail4 sink_lim4 sink_ss4 umbrid_bias
vota4 ibota4 sink_ota4 0
vbuf4 ibbuf4 sink_buf4 0
vdet4 ibdet4 sink_det4 0
vrail4 ibrail4 sink_rail4 0
vlim4 iblim4 sink_lim4 0
vss4 ibss4 sink_ss4 0
xota4 vin4 0 vref vin4 fb ibota4 out4 umbrid_ota
xload4 out4 0 sky130_fd_pr__cap_mim_m3_1 w=5.4 l=5.4
xpbuf4 ibbuf4 ibbuf4 vin4 vin4 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpdet4 ibdet4 ibdet4 vin4 vin4 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xprail4 ibrail4 ibrail4 vin4 vin4 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xplim4 iblim4 iblim4 vin4 vin4 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpss4 ibss4 ibss4 vin4 vin4 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* reference and feedback through their source resistance
vref vref_src 0 1.2
xrref vref_src vref 0 sky130_fd_pr__res_high_po w=0.35 l=10
xrfb vref_src fb 0 sky130_fd_pr__res_high_po w=0.35 l=10

.save v(vin1) v(ramp_set) i(vota1) i(vbuf1) i(vdet1) i(vrail1) i(vlim1) i(vss1) i(vota2) i(vbuf2) i(vdet2) i(vrail2) i(vlim2) i(vss2)
.save i(vota3) i(vbuf3) i(vdet3) i(vrail3) i(vlim3) i(vss3) i(vota4) i(vbuf4) i(vdet4) i(vrail4) i(vlim4) i(vss4)
.save i(vin3) i(vin4) v(xbias3.kick) v(xbias4.kick)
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
* Gear integration, because the trapezoidal rule kept a capacitor current alternating by 0.7 uA
* from step to step after EN's edge, which read as a sink current far from its value
option method=gear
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

* restart on EN, read as bias_ratio is, for both starting states
let enable_at = 50e-6
let enable_read = enable_at + 20e-6
meas tran shutdown_running avg i(vin3) from=40e-6 to=$&enable_at
meas tran shutdown_rest avg i(vin4) from=40e-6 to=$&enable_at
let shutdown_bias_na = -1e9 * shutdown_running
if -1e9 * shutdown_rest gt shutdown_bias_na
  let shutdown_bias_na = -1e9 * shutdown_rest
end
echo "shutdown_bias_na = $&shutdown_bias_na"
meas tran kick_running find v(xbias3.kick) at=$&enable_at
meas tran kick_rest find v(xbias4.kick) at=$&enable_at
echo "kick_before_enable_v = $&kick_running"

foreach copy 3 4
  meas tran wake_ota find i(vota$copy) at=$&enable_read
  meas tran wake_buf find i(vbuf$copy) at=$&enable_read
  meas tran wake_det find i(vdet$copy) at=$&enable_read
  meas tran wake_rail find i(vrail$copy) at=$&enable_read
  meas tran wake_lim find i(vlim$copy) at=$&enable_read
  meas tran wake_ss find i(vss$copy) at=$&enable_read
  let ratio = wake_ota / op1.op_ota
  let smallest = wake_ota
  if wake_buf lt smallest
    let smallest = wake_buf
    let ratio = wake_buf / op1.op_buf
  end
  if wake_det lt smallest
    let smallest = wake_det
    let ratio = wake_det / op1.op_det
  end
  if 2 * wake_rail lt smallest
    let smallest = 2 * wake_rail
    let ratio = wake_rail / op1.op_rail
  end
  if 2 * wake_lim lt smallest
    let smallest = 2 * wake_lim
    let ratio = wake_lim / op1.op_lim
  end
  if 2 * wake_ss lt smallest
    let smallest = 2 * wake_ss
    let ratio = wake_ss / op1.op_ss
  end
  let ratio_$copy = ratio

  * first time after EN at which the reference sink is within 5 % of its final value
  let late = (abs(i(vota$copy) - wake_ota) gt 0.05 * wake_ota) * time
  let wake_us_$copy = (vecmax(late) - enable_at) * 1e6
end
echo "enable_ratio_running = $&ratio_3"
echo "enable_ratio_rest = $&ratio_4"
let enable_ratio = ratio_3
if abs(ratio_4 - 1) gt abs(ratio_3 - 1)
  let enable_ratio = ratio_4
end
echo "enable_ratio = $&enable_ratio"
let enable_settle_us = wake_us_3
if wake_us_4 gt enable_settle_us
  let enable_settle_us = wake_us_4
end
echo "enable_settle_us = $&enable_settle_us"

* processor time of the analyses, for the README
rusage time
.endc
.end
