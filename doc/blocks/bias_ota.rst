Bias and error amplifier
========================

The bias block ``umbrid_bias`` gives three 2 uA and three 1 uA sink currents, and the error amplifier ``umbrid_ota`` takes one of them and sets the regulation loop's gain. Both are hand-written SPICE on g5v0d10v5 devices and res_high_po resistors (``ip/umbrid_bias.sp``, ``ip/umbrid_ota.sp``).

Bias block
----------

The core is a beta multiplier whose degenerated device is a PMOS (XP2, eight times XP1) with a 40 kOhm res_high_po of width 0.35 um in its source. The OTA input pair is a PMOS at nearly the same current density, and the OTA's gain resistor is the same resistor type and width, so gm1 follows 1/R and A_ota = gm1·R_L holds over process, supply and temperature. The NMOS mirror of the core and the three sinks are cascoded by devices whose gate (casc) is two diode drops above ground, so that every NMOS of the core and the sinks sees the same drain voltage. The three 1 uA sinks (IBRAIL, IBLIM and IBSS) are half-width copies for the divider's code rail, the current limit and the soft start. The degenerated PMOS is cascoded too (XP2C), with a gate from two small diodes at XP1's density, which keeps XP2's source-drain voltage equal to XP1's at any VIN. The reference current then moves by less than 1.5% from 3.6 to 5.5 V at every corner. Each sink returns its user's current from a diode-connected PMOS on VIN, so its pin sits near VIN - 1.3 V.

The start-up node kick has no static pull-up while EN is high. It rests high on the leakage of a wide off PMOS (XS1) and is coupled to VIN by a MOS capacitor (XS2). While the core is off, kick turns on two injectors. XS4 pulls ref_p down, and XS5 pulls the PMOS cascode's gate down, because that gate has no current of its own in the zero state. Once the core runs, XS3 (a copy of the core's NMOS at one fifth of its current) holds kick at ground and both injectors carry only leakage. An operating point started from the zero state (ref_n at 0 V, ref_p at VIN) converges to the running state at every corner, also with gmin at 1e-15.

In shutdown (EN_HV low) the block clamps ref_p to VIN and ref_n to VSS, and pulls each of its six output lines to VIN, so it and every user of its currents are off. XS1 takes its gate from EN_HV, so it holds kick at VIN in shutdown, and the injectors return to ground through XS6, which EN_HV turns on. A rise of EN at a static VIN therefore finds kick high and starts the core within about 1 us. The shutdown and restart are described with the level shifter in the enable and shutdown note.

Note that after a VIN ramp with EN high, the high state of kick rests on leakage and on gmin in DC. The ramp runs show start-up at both corners of temperature, but the margin against junction leakage on kick in silicon at -40 C has not been analysed.

Error amplifier
---------------

The OTA is a PMOS-input folded cascode. Its tail (24 units) is mirrored in strong inversion from a two-unit diode that draws 2 uA from IBOTA. Each input device (W = 100 um, L = 1 um) carries about 12 uA. NMOS sinks fold the current into NMOS cascodes, and a PMOS low-voltage cascode mirror loads them. R_L (0.82 MOhm of res_high_po) runs from OTA_OUT to VIN and sets the gain. FB drives the device on the mirror's input side, so OTA_OUT rises when FB rises above VREF. A copy of the VREF device, driven by the soft-start ramp SS, sits beside it, so that fb follows the lower of SS and VREF during a start (see the soft-start note). Once SS is well above VREF it is off.

The DC current of R_L would need the input pair to unbalance by that current, an offset of about 13 mV at fb. The output-side sink is three units larger than the other side, which carries about the same current. The sink scales with the bias current and R_L's current with 1/R_L, so the two track over corners and a few millivolts remain (table below). Trim removes the rest.

Because R_L returns to VIN, OTA_OUT and with it the pass gate follow input ripple, as long as no ripple current reaches OTA_OUT and its capacitance returns to VIN. The tail and the two bias sources (XPT, XPB1, XPB2) take their gate from IBOTA through a 0.3 MOhm res_high_po (XRG). With their own 1.5 pF of gate capacitance to VIN it forms a pole near 0.35 MHz. The bias sink's current carries part of the input ripple, and without this filter the 12:1 tail mirror turned it into about 7 uA of tail current per volt of ripple at 1.8 MHz. R_L is placed over an n-well tied to VIN, so its own capacitance (about 90 fF at each end) returns to VIN. A MIM capacitor of about 100 fF from OTA_OUT to VIN was removed, because it lowered the output pole to 0.84 to 1.27 MHz and cost phase margin with a derated output capacitor (see the failure log). Once the code rail was regulated from VREF, the gate tracked the input well enough without it.

Ports
-----

The bias block's port order is VIN VSS EN_HV EN_HV_B IBOTA IBBUF IBDET IBRAIL IBLIM IBSS.

==========  =========  =========================================================
Port        Direction  Function
==========  =========  =========================================================
VIN         supply     Input supply, wells
VSS         ground     Ground
EN_HV       input      Enable at VIN level, high is on
EN_HV_B     input      Complement of EN_HV
IBOTA       sink       2 uA into the bias block, to the OTA
IBBUF       sink       2 uA into the bias block, to the buffer
IBDET       sink       2 uA into the bias block, to the detector
IBRAIL      sink       1 uA into the bias block, to the divider's code rail
IBLIM       sink       1 uA into the bias block, to the current limit
IBSS        sink       1 uA into the bias block, to the soft start
==========  =========  =========================================================

The OTA's port order is VIN VSS VREF SS FB IBOTA OTA_OUT.

==========  =========  =========================================================
Port        Direction  Function
==========  =========  =========================================================
VIN         supply     Input supply, R_L return, wells
VSS         ground     Ground
VREF        input      1.2 V reference, gate only
SS          input      Soft-start ramp, gate only, off once well above VREF
FB          input      Divider tap, non-inverting input, gate only
IBOTA       output     Bias diode, draws 2 uA through the bias sink
OTA_OUT     output     Error output to the buffer, VIN - 2.2 V to VIN - 2.8 V in the loop
==========  =========  =========================================================

Results
-------

All figures are from schematic simulations with junction areas and no wire loads. The benches are ``benches/ota_block.sp`` (the OTA fed by the bias block with SS at VIN, its output held at VIN - 2.4 V by the input, a 60 fF MIM load, 10 kOhm of poly in series with each input) and ``benches/startup.sp`` (the bias block with the OTA on IBOTA and a W = 4 um, L = 2 um diode-connected PMOS on each other sink). The out_low_v and a_low_db runs set VIN to 3.6 V at the corner's process and temperature. The table comes from signoff sim runs of both benches after the gate line filter, XCV and R_L's well were added. The mismatch and crossing figures below come from earlier runs, before those changes, which leave gain, gm1 and offset unchanged at DC.

==================  =========  =========  =========  ========================================
Figure              tt         ss_cold    ff_hot     Target
==================  =========  =========  =========  ========================================
a_ota_db            44.18      44.15      43.99      43 to 45 dB
gm1_us              219        211        225        at least 200 uS
pole_mhz            1.03       0.84       1.27       at least 1.5 MHz (not met, see below)
offset_mv           -0.65      -3.26      3.27       reported, removed by trim
iq_ota_ua           39.4       30.4       53.7       about 38 uA
out_low_v           0.095      0.085      0.113      reported (3.6 V, FB 100 mV below VREF)
a_low_db            43.1       43.5       41.5       gain with OTA_OUT at 0.5 V from 3.6 V
cin_ff              128        124        133        FB input capacitance at 100 kHz
==================  =========  =========  =========  ========================================

At tt over eight mismatch samples a_ota_db was 44.01 to 44.68 dB (sigma 0.24 dB), gm1 216 to 230 uS and offset_mv -2.1 to 0.9 (sigma 1.1 mV). At the crossings a_ota_db was 43.88 dB (tt, 3.6 V), 44.27 dB (tt, 5.5 V), 43.59 dB (ff_hot, 3.6 V) and 44.58 dB (ss_cold, 5.5 V). The OTA draws 38.5 uA at tt and 3.6 V.

The bias block draws 4.5 uA of its own at tt (3.6 uA at ss_cold, 6.1 uA at ff_hot), besides the three sinks. The reference current is 2.06 uA at tt, 1.64 uA at ss_cold and 2.79 uA at ff_hot.

The startup table is from ``signoff sim`` runs of the startup bench at commit 6d8cc56, after the enable was added. That bench now gives each copy of the block a level shifter on its enable and integrates with Gear's method. At ss_cold and 1 us the startup bench of commit cda6c41, before the enable, read bias_ratio 0.9945. The present bench reads 1.0000 there with either integration method. The enable rows are described in the enable and shutdown note.

===================  ================  ================  ================
startup              tt                ss_cold           ff_hot
===================  ================  ================  ================
bias_ratio, 1 us     1.0000            1.0000            1.0000
bias_ratio, 1 ms     1.0000            1.0000            1.0000
settle_us, 1 us      0.54              0.87              0.46
settle_us, 1 ms      0                 0                 0
startup_fraction     8.7e-6            2.2e-6            2.3e-4
enable_ratio         1.0000            1.0000            1.0000
enable_settle_us     0.87              1.09              0.87
===================  ================  ================  ================

startup_fraction is the current of both injectors and of XS3 over the reference current at the end of the run, read from the device models. settle_us is 0 where the sinks were within 5% before VIN reached its final value.

Departures from the plan
------------------------

The OTA draws 39 uA at tt and 5.0 V against the plan's 38 uA. At the current density that keeps gm1 tracking the bias core, the input pair reaches gm/Id of about 18, so gm1 of 200 uS at ss_cold needs about 12 uA a side rather than the plan's lower figure.

With the 100 fF capacitor to VIN the output pole was 0.84 to 1.27 MHz in the block bench, below the plan's 1.5 MHz. Without it the block bench had read 1.75 to 2.69 MHz, lowest at ss_cold because R_L rises with the high resistor corner. The commits of both block runs are not recorded. The capacitor is now removed, and the loop's margins stand in the results tables of the README and the datasheet.

The output-side folding sink cancels most of R_L's offset, so the trim sees a few millivolts where the plan budgeted about 16 mV.

Mirror devices are at least 4 um wide. The model of the narrow g5v0d10v5 PMOS (W = 2 um) gave 2.7 uA of impact-ionisation current on 1.3 uA of channel current at 3.9 V, which tripled a bias branch.
