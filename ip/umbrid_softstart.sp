.subckt umbrid_softstart VIN VSS VDD18 VREF FB IBSS EN_HV EN_HV_B SS READY PASS_RUN READY_HV_B

* bias
* 1 uA from the bias sink into four units, so that every tail below carries 0.25 uA
XPBIAS IBSS IBSS VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 mult=4

* reference to current
* the amplifier holds string_ref at VREF through the follower, so 1 uA flows in 1.2 MOhm below it
XPCT convert_tail IBSS VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPCA convert_left VREF convert_tail convert_tail sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPCB convert_right string_ref convert_tail convert_tail sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNCA convert_left convert_left VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNCB convert_right convert_right VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNCAO drive convert_left VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNCBO convert_mirror convert_right VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPCM convert_mirror convert_mirror VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPCO drive convert_mirror VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* about 0.5 pF sets the dominant pole; the follower keeps string_top at tens of kOhm
XCCONVERT drive VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16
* wide for a low gate voltage, so the converter holds down to the lockout at ss_cold
XNFOLLOW source_diode drive string_top VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* mirror diode, twenty units of the ramp source
XPSOURCE source_diode source_diode VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=20 mult=20
* follower off in shutdown, so that the string and the ramp draw nothing
XNSHUT drive EN_HV_B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* string, 1.65 V, 1.2 V and 1.164 V
* the top tap sits 50 mV above VREF + 0.4 V, the margin of READY's ramp condition
* lengths take in the 0.9 kOhm of each device's ends
XRTOP string_top string_ref VSS sky130_fd_pr__res_high_po w=0.35 l=451.6
XRMIDDLE string_ref string_low VSS sky130_fd_pr__res_high_po w=0.35 l=35.28
XRBOTTOM string_low VSS VSS sky130_fd_pr__res_high_po w=0.35 l=1169.6

* ramp
* one unit of the source gives 50 nA into about 18 pF, so the ramp time is twenty times R times C
XPRAMP SS source_diode VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCRAMP SS VSS sky130_fd_pr__cap_mim_m3_1 w=95 l=95
* 1.5 uA with its gate at 1 V at ss_cold, so a brown-out to 1 V still clears the ramp, and 0.1 nA
* of leakage at ff_hot against the ramp's 50 nA
XNDISCHARGE SS hold VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* undervoltage lockout divider
* rises at 3.1 V and falls at 2.9 V; the bottom 0.2 MOhm is shorted during lockout
* floor_tap at 0.492 of VIN during lockout, for the supply floor
XPDIVIDER divider_top EN_HV_B VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRUTOP divider_top floor_tap VSS sky130_fd_pr__res_high_po w=0.35 l=2241.7
XRUFLOOR floor_tap sense_uvlo VSS sky130_fd_pr__res_high_po w=0.35 l=463.3
XRUBOTTOM sense_uvlo uvlo_hysteresis VSS sky130_fd_pr__res_high_po w=0.35 l=1708.6
XRUHYSTERESIS uvlo_hysteresis VSS VSS sky130_fd_pr__res_high_po w=0.35 l=200.2
XNHYSTERESIS uvlo_hysteresis lockout VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* undervoltage comparator, good high above the threshold
XPUT uvlo_tail IBSS VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPUA uvlo_left sense_uvlo uvlo_tail uvlo_tail sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPUB uvlo_right VREF uvlo_tail uvlo_tail sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNUA uvlo_left uvlo_left VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNUB uvlo_right uvlo_right VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNUAO good uvlo_left VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNUBO uvlo_mirror uvlo_right VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPUM uvlo_mirror uvlo_mirror VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPUO good uvlo_mirror VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* supply floor and reference good
* disarm falls once floor_tap and VREF both pass a threshold of their own, and locks out until then
XPDISARM disarm IBSS VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* long and narrow, so that 0.25 uA sits near the zero-temperature point; the floor reads 2.60 to
* 2.66 V over the corners
XNFLOOR disarm floor_tap arm_stack VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* reference good at about one threshold of VREF
XNREFGOOD arm_stack VREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPDISEN disarm EN_HV VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* good held low in shutdown, where the comparator is unbiased and its output would float between
* the rails and draw through the lockout inverter
XNGOODOFF good EN_HV_B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ramp comparator, ramp_up high once SS is past 1.65 V
XPRT ramp_tail IBSS VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* the ramp side twice as wide reads as not past while both inputs sit near 0 after a start
XPRA ramp_left SS ramp_tail ramp_tail sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPRB ramp_right string_top ramp_tail ramp_tail sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNRA ramp_left ramp_left VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNRB ramp_right ramp_right VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNRAO ramp_up ramp_left VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNRBO ramp_mirror ramp_right VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPRM ramp_mirror ramp_mirror VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPRO ramp_up ramp_mirror VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNRCLEAR ramp_up discharge VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* feedback comparator, fb_up high once FB is past 97 % of VREF
XPFT fb_tail IBSS VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPFA fb_left FB fb_tail fb_tail sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPFB fb_right string_low fb_tail fb_tail sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNFA fb_left fb_left VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNFB fb_right fb_right VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNFAO fb_up fb_left VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNFBO fb_mirror fb_right VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPFM fb_mirror fb_mirror VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPFO fb_up fb_mirror VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNFCLEAR fb_up discharge VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* lockout, discharge and run
* released once the comparator reads high and the floor and the reference are good
* The floor joins the comparator's output here rather than holding good low, which put it inside
* the hysteresis loop, and the whole core's operating point at 125 C then failed every continuation
* method.
XPLOCK lockout good VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNLOCK lockout good VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPRELEASEA released_stack disarm VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPRELEASEB released lockout released_stack VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNRELEASEA released lockout VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNRELEASEB released disarm VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPDGOOD discharge released VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDEN discharge EN_HV VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNDGOOD discharge released discharge_stack VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNDEN discharge_stack EN_HV VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* l = 4 slows the edge of run, which reaches the READY latch through hold; at l = 0.5 its picosecond
* edge flipped the latch for one time step in simulation
XPRUN run discharge VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNRUN run discharge VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* start delay
* The code rail takes a few microseconds to come up after the bias starts, and at a start from EN
* fb swung 0.1 V below ground about 5 us after EN as the error amplifier's bias came up. The pass
* is therefore held for about 12 us at 5 V (0.25 uA into 1.2 pF up to half of VIN) after run rises,
* long enough for fb to settle before the preset reads it.
XPDELAY delay IBSS VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCDELAY delay VSS sky130_fd_pr__cap_mim_m3_1 w=24 l=24
XNDELAY delay discharge VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* long devices, since the input ramps slowly through the threshold
XPDI delay_b delay VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNDI delay_b delay VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDO delayed delay_b VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNDO delayed delay_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* hold while not running or within the delay
XPH1 hold run VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPH2 hold delayed VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNH1 hold run hold_stack VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNH2 hold_stack delayed VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* fb has no path to ground while the code rail is down, so it is held at 0 in lockout. It is
* released with run, so that it has settled when the preset reads it at the end of the delay.
* l = 2 keeps the off device's leakage into the tap node to a fraction of a nanoampere
XNFBHOLD FB discharge VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* preset phase
* Once hold falls, SS is charged until it reaches fb, and only then is the pass released. SS must
* stop short of the ota's balance (SS about 22 mV past fb at tt): the ota has no loop while the pass
* is held, so a lead finds its output at the rail, and the pass drew 0.4 A at the release.
* eight units, 0.1 V/us, a full preset in about 11 us
* preset_end floats while the preset runs, so its switch sits next to the source, whose node does
* not move; below the hold switch, hold's fall kicked preset_end up and ended the preset at ff_hot
XPPRESET preset_source IBSS VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPPRESETEND preset_switch preset_end preset_source VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPPRESETHOLD SS hold preset_switch VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* preset comparator, behind high while SS is short of fb
* Biased at all times: with its tail switched off, its nodes hung on unbiased devices and every
* operating point of the core failed dynamic gmin stepping.
XPPT preset_tail IBSS VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* a fifth narrower, so that equal inputs read as reached and a start from zero ends the preset at once
XPPA preset_left SS preset_tail preset_tail sky130_fd_pr__pfet_g5v0d10v5 w=0.8 l=1 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18
XPPB preset_right FB preset_tail preset_tail sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNPA preset_left preset_left VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNPB preset_right preset_right VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNPBO behind preset_right VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNPAO preset_mirror preset_left VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPPM preset_mirror preset_mirror VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPPO behind preset_mirror VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* end of the preset, set once SS reaches fb and kept until hold rises
* Set and kept through a full-size device that hold opens, so that hold alone resets it. With a
* 0.25 uA source in place of it, every operating point of the core failed dynamic gmin stepping.
XPENDSOURCE end_source hold VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPENDSET preset_end behind end_source VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPENDKEEP preset_end preset_end_b end_source VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNENDRESET preset_end hold VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPENDI preset_end_b preset_end VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNENDI preset_end_b preset_end VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PASS_RUN to the buffer once the preset has ended
XPRUNOUT PASS_RUN preset_end_b VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNRUNOUT PASS_RUN preset_end_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* the latch's own copy of PASS_RUN, rising at 0.25 uA into about 0.13 pF (1.3 us to half of 5 V) and
* falling at once; an edge of a few nanoseconds here flipped the latch in runs with a 100 ns step limit
XPRELEASESOURCE release_source IBSS VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPRELEASE release preset_end_b release_source VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNRELEASE release preset_end_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCRELEASE release VSS sky130_fd_pr__cap_mim_m3_1 w=8 l=8

* ready latch
* Cleared while the start is held, not only while run is low, and set only by a condition that has
* held for a few microseconds. With its reset on run alone, the latch was seen to set at the end of
* the start delay at ff_hot, long before the output was up.
* set condition, both comparators past while the pass runs
* the inputs that switch sit at the foot of each stack, so that their edges cannot share charge onto the held node
XPS1 set_raw_b ramp_up VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPS2 set_raw_b fb_up VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPS3 set_raw_b release VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNS1 set_raw_b ramp_up set_stack1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNS2 set_stack1 fb_up set_stack2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNS3 set_stack2 release VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* set filter, 0.25 uA into about 0.5 pF up to half of VIN: 3.6 us at 3.6 V, 5.5 us at 5.5 V
XPSF set_filter IBSS VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCSF set_filter VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XNSF set_filter set_raw_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* long devices, since the filter ramps slowly through the threshold
XPSI set_b set_filter VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNSI set_b set_filter VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* NAND latch, set by set_b and reset by release low
* skewed to reset: latched pulls down and latched_b pulls up at twice the width, and the opposing
* feedback devices are long, so that a disturbance from the balance point resolves to reset
XPQ1 latched set_b VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPQ2 latched latched_b VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNQ1 latched latched_b latched_stack VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNQ2 latched_stack set_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPQB1 latched_b release VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPQB2 latched_b latched VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNQB1 latched_b latched latched_b_stack VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNQB2 latched_b_stack release VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* READY's complement on VIN, high while READY is low, for the detector's hold
* minimum devices, a small load on the latch node beside the level shifter's
XPRHB READY_HV_B latched VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNRHB READY_HV_B latched VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* level shift to VDD18
* pmos twice the nmos for a threshold near mid-rail
XPLS ready_b latched VDD18 VDD18 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNLS ready_b latched VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XINV ready_b VSS VSS VDD18 VDD18 READY sky130_fd_sc_hd__inv_1
.ends
