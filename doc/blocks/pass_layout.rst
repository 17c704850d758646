Pass array layout
=================

``umbrid_pass`` is the only drawn block. ``layout/umbrid_pass.tcl`` draws it in Magic from the kit's pfet_g5v0d10v5 generator. One unit (W 10 um, L 0.5 um, one finger, gate contacts at both ends, no guard ring of its own) is generated once and placed 530 times on a grid of 10 rows and 53 columns, at a pitch of 2.0 um in x and 12.4 um in y. The script then draws the well, the taps and every strap, and writes ``build/layout/umbrid_pass.gds`` (``make layout``, about 1 s). The block measures 113.0 by 183.6 um (20747 um²).

The array holds three roles of the same unit. 398 pass units drive VOUT, four replica units feed SENSE for the load detector (a ratio of 100), and two limit units feed ILIM, which carries about 1/200 of the pass current into the current limit's sense resistor.

.. image:: ../umbrid_pass.png
   :width: 60%

Ports
-----

===== ====== ==========================================================================
Port  Layer  Place
===== ====== ==========================================================================
VIN   met4   Bus along the top, 48 um high and as wide as the guard ring, from row 8 up
GATE  met2   Spine 1 um wide right of the guard ring, the only feed of the gate grid
VOUT  met4   Bus along the bottom, 48 um high and as wide as the guard ring, from row 1 down
SENSE met4   Spine 1 um wide left of the guard ring, beside the replica rows
ILIM  met4   Spine 1 um wide right of the GATE spine, beside the limit rows
WELL  met1   Bottom side of the n-tap guard ring, 0.6 um wide
===== ====== ==========================================================================

Floorplan
---------

Rows and columns are counted from 0 at the lower left. The outer ring of the grid (rows 0 and 9, columns 0 and 52) and the four corners of the inner 8 by 51 units are dummies, 126 in all, which leaves 404 active units. A dummy has its gate, source and drain strapped to VIN in metal 1, so LVS drops it as a shorted device. Every active unit therefore has a unit on each side, and the edge units see the same poly and diffusion neighbours as the ones inside.

The units share one n-well, which is a net of its own, WELL, so that the buffer can switch it to the higher of VIN and VOUT. It is tapped by an n-tap ring and by five n-tap strips that cross the array between rows 0 and 1, 2 and 3, 4 and 5, 6 and 7, and 8 and 9. The strips keep every p-diffusion within 15 um of a tap (LU.3), which the ring alone cannot do for an array 100 um across. No substrate tap is drawn, because the block has no ground port and a second ground that taps the substrate would be shorted to the first. The VIN bands cross the ring on met2 without a via and are joined by a met2 strap 1 um wide left of the ring, which also ties the dummy row 0 that no VIN stripe reaches.

Matching
--------

The array's centre is at row 4.5, column 26. The replica units sit at rows 4 and 5, columns 25 and 27, and the limit units on the centre column at rows 3 and 6. Each group's centroid is the centre of the array in both axes, and so is the centroid of the 398 pass units, so a linear gradient of threshold or oxide thickness across the array moves all three currents alike and leaves both ratios. A pass unit lies between the two replica units of each row. The limit units are one row outside the replica rows, so no limit unit touches a replica unit on a side, and neither role sits in the dummy ring or at a spare corner. Every unit has the same orientation. Each replica unit has a VOUT stripe on its source side and a VIN stripe on its drain side, and each limit unit the reverse, because the stripes alternate by gap.

Metal
-----

Every current path is sized for 80 mA at 125 C, which is the most that a short from VOUT to ground may draw under the current limit. The kit's technology LEF gives the average current ratings below at a junction temperature of 90 C. A quarter of each is used at 125 C, where Black's law with n = 2 and an activation energy near 0.9 eV gives a factor of about 3.5.

=============== ================= ================
Layer           Rating at 90 C    Used at 125 C
=============== ================= ================
met1, met2      2.8 mA/um         0.7 mA/um
met3, met4      6.8 mA/um         1.7 mA/um
mcon            0.36 mA a cut     0.09 mA a cut
via1            0.29 mA a cut     0.0725 mA a cut
via2, via3      0.48 mA a cut     0.12 mA a cut
=============== ================= ================

At 80 mA each of the 404 active units carries 0.198 mA. The met3 stripes in the gaps between columns alternate VIN (odd gaps) and VOUT (even gaps), 26 of each, 1.7 um wide with 0.3 um between them. A VIN stripe is fed from the top and a VOUT stripe from the bottom, so the current in a stripe grows towards its bus. Where a stripe leaves the last row of its net it collects at most seven rows of its two nearest columns (14 units, 2.77 mA). Past that row it merges into a met3 plate under its bus, so that no stripe runs beside a row of the other net. A met4 bus must carry all 80 mA along its length, because the strap that meets it may take the current off at one end, so it needs 47.1 um and is drawn 48 um high.

The replica and limit drains leave through a stack of met2, via2, met3 and via3 in the middle of their column, which notches the stripes on either side. The stack leans 0.1 um towards the stripe that carries fewer rows at its height, which is the VIN stripe below the array's middle and the VOUT stripe above it. The heavier stripe keeps 1.48 um and the lighter 1.28 um. A centred stack would leave 1.38 um (2.35 mA) on both sides, within 2 % of the 2.31 mA that the VOUT stripe beside the limit unit of row 3 carries as its share of rows 3 to 8.

=========================== ========= ============================ ================ =================
Path                        Layer     Size                         Current at 80 mA Rating at 125 C
=========================== ========= ============================ ================ =================
Source and drain strip      met1      0.30 um                      0.11 mA          0.21 mA
Unit contacts, each side    mcon      27 cuts                      0.198 mA         2.43 mA
Unit to band, each side     via1      12 cuts                      0.198 mA         0.87 mA
VIN and VOUT band           met2      4.0 um                       0.4 mA           2.8 mA
Stripe to band, a crossing  via2      18 cuts (9 beside a limit)   0.4 mA           2.16 (1.08) mA
Stripe                      met3      1.7 um                       2.77 mA          2.89 mA
Stripe beside a drain stack met3      1.48 um, heavier side        2.31 mA          2.52 mA
Stripe beside a drain stack met3      1.28 um, lighter side        1.58 mA          2.18 mA
Plate to bus                via3      1862 cuts, each bus          80 mA            223 mA
VIN and VOUT bus            met4      48 um                        80 mA            81.6 mA
Drain stack                 via2 and  3 cuts each                  0.22 mA          0.36 mA
                            via3
SENSE and ILIM line         met4      1.4 um                       0.8 mA           2.38 mA
=========================== ========= ============================ ================ =================

The strip figure is the current at the end of the via1 run, where the 5.6 um of finger beyond it has collected its share. A limit unit carries up to 0.22 mA, slightly more than a pass unit, because its drain sits lower than VOUT. The LEF gives no rating for licon or li1, which the generator draws over each finger with 29 licon cuts a side. The cut counts are read from the GDS.

The gate grid is a met1 strap above and below each active row, with via1 along its length and a met2 line over it out to the GATE spine. No met3 riser joins the straps inside the array, because 1.7 um stripes leave no room for one beside them, and the limit units sit on the centre column. SENSE leaves to the left and ILIM to the right, each on met4 lines at its own rows, so the two never run side by side and cross the stripes at right angles.

Extraction
----------

Magic's flat extraction, as signoff runs it for LVS, keeps each unit as its own device, so its netlist holds 530 devices, the dummies included. ``make layout-extract`` (5 s) writes the netlist that is simulated instead, ``build/layout/umbrid_pass.spice``, which the ``extracted`` key of the block's configuration names. Magic extracts the flattened GDS with capacitance only and no threshold, and ``layout/merge_units.py`` merges the units whose four terminals are on the same nets, with the same model and size, into one line with ``m`` and the kit's ``mult`` both at the unit count. The kit divides its mismatch draw by the square root of ``mult``, so the merged array draws the mismatch of the whole array, as the schematic does. Magic puts the junction area of a net on one of its devices, so the script sums areas and perimeters over each line's units and gives every unit the mean. The substrate node becomes ground, and every capacitor is kept.

Both extractions below are of the GDS of commit edc1993, before the well became a net of its own. With WELL as its own net the merged extraction holds 21 capacitors and 5410.2 fF, of which 1658 fF is from WELL to the substrate, 424 fF from WELL to VIN and 256 fF from WELL to GATE.

=================================== ============= =================
Figure                              Magic, flat   Project, merged
=================================== ============= =================
Device lines                        530           4
Pass units (VOUT, GATE, VIN, VIN)   398 lines     one line, m=398
Replica units (SENSE, GATE, VIN)    4 lines       one line, m=4
Limit units (ILIM, GATE, VIN)       2 lines       one line, m=2
Dummies (all terminals on VIN)      126 lines     one line, m=126
Capacitors                          15            15
Total capacitance (fF)              4819.2        4819.2
=================================== ============= =================

================ ================
Nets             Capacitance (fF)
================ ================
VIN, VOUT        2193.3
VIN, substrate   1529.2
GATE, VIN        608.2
GATE, VOUT       335.8
VOUT, substrate  42.5
SENSE, VIN       26.6
ILIM, VIN        19.9
SENSE, VOUT      18.5
ILIM, VOUT       15.9
GATE, substrate  14.5
ILIM, substrate  5.8
SENSE, substrate 4.2
SENSE, GATE      2.5
ILIM, GATE       2.2
SENSE, ILIM      0
================ ================

The gate carries 0.96 pF of extracted capacitance. A unit extracted alone gives 0.36 fF from its gate to each of its source and drain and 0.14 fF to its well, which makes 0.35 pF for the 404 active units, and the straps and their met2 lines add the rest. The wide stripes and the plates raise the capacitance from VIN to VOUT to 2.19 pF, which is negligible against the output capacitor.

Results
-------

``signoff run signoff/umbrid_pass.toml`` at commit edc1993 (29 s on two cores) ended SIGNOFF PASS. It found no violation in Magic's full rules or in the kit's KLayout deck. LVS matched three devices and five ports in the schematic's order after dropping the 126 shorted dummies. Magic gives one extraction warning for each dummy, whose source and drain are one net. The planted fault, a replica place typed with its column digits swapped so that it lands on the dummy column and unit (4, 25) is drawn as a pass unit, was caught by LVS (replica W 30 um in the layout against 40 um in the schematic). With the well as its own net (commit 2926283) the same configuration again ended SIGNOFF PASS in both DRC decks and LVS, with six ports matched, the fault caught, and the ratios and figures in the table below unchanged to the digits shown.

The block's own row holds the pass-to-replica current ratio at 5 mA between 70 and 128. The sense resistor codes span 0.70 to 1.28 of R_nom, which is set for the drawn ratio of 100. The trip reaches its target at the code whose share of R_nom equals the ratio over 100, so a ratio outside that span would leave the threshold untrimmable.

The pass_block testbench sweeps the gate with the pass drain at 1.8 V and the replica and limit drains at 0.6 V, then sweeps again with the pass drain at 1.71 V, where the current limit is defined, and reads the pass-to-limit current ratio at 45 mA. The current limit's window is a row of the whole core, so the ratio is printed here without a row of its own. The figures below are from that sign-off run on the merged extraction.

======== ======== ========= ======== ============= ===========================
Corner   Load     Vsg (V)   gm (mS)  Replica ratio Limit ratio (45 mA, 1.71 V)
======== ======== ========= ======== ============= ===========================
tt       5 mA     1.025     60.6     76.70
tt       20 mA    1.177     133.0    84.34
tt       45 mA                                     177.9
ss_cold  5 mA     1.213     66.9     74.68
ss_cold  20 mA    1.355     139.6    82.53
ss_cold  45 mA                                     174.2
ff_hot   5 mA     0.797     51.8     77.12
ff_hot   20 mA    0.968     120.8    84.14
ff_hot   45 mA                                     177.6
======== ======== ========= ======== ============= ===========================

The limit ratio is below the drawn 199 because the limit unit's drain sits near 0.6 V, so its source-drain voltage is 1.1 V higher than the pass device's at 1.71 V. The same effect sets the replica ratio below 100.
