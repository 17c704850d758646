Pass array layout
=================

``umbrid_pass`` is the only drawn block. ``layout/umbrid_pass.tcl`` draws it in Magic from the kit's pfet_g5v0d10v5 generator. One unit (W 10 um, L 0.5 um, one finger, gate contacts at both ends, no guard ring of its own) is generated once and placed 530 times on a grid of 10 rows and 53 columns, at a pitch of 2.0 um in x and 12.4 um in y. The script then draws the well, the taps and every strap, and writes ``build/layout/umbrid_pass.gds`` (``make layout``, under 2 s). The block measures 111.4 by 156.6 um (17445 um²).

.. image:: ../umbrid_pass.png
   :width: 60%

Ports
-----

===== ====== =====================================================================
Port  Layer  Place
===== ====== =====================================================================
VIN   met4   Bus along the top, 15 um high and as wide as the block
GATE  met2   Spine 1 um wide right of the guard ring, the only feed of the gate grid
VOUT  met4   Bus along the bottom, 15 um high and as wide as the block
SENSE met4   Spine 1 um wide left of the guard ring, beside the replica rows
===== ====== =====================================================================

Floorplan
---------

Rows and columns are counted from 0 at the lower left. The outer ring of the grid (rows 0 and 9, columns 0 and 52) and the four corners of the inner 8 by 51 units are dummies, 126 in all, which leaves the 404 active units. A dummy has its gate, source and drain strapped to VIN in metal 1, so LVS drops it as a shorted device. Every active unit therefore has a unit on each side, and the edge units see the same poly and diffusion neighbours as the ones inside.

The units share one n-well. It is tied to VIN by an n-tap ring and by five n-tap strips that cross the array between rows 0 and 1, 2 and 3, 4 and 5, 6 and 7, and 8 and 9. The strips keep every p-diffusion within 15 um of a tap (LU.3), which the ring alone cannot do for an array 100 um across. No substrate tap is drawn, because the block has no ground port and a second ground that taps the substrate would be shorted to the first.

Matching
--------

The replica units sit at rows 4 and 5, columns 25 and 27. Their centroid is the centre of the array (row 4.5, column 26) in both axes, and so is the centroid of the 400 pass units, so a linear gradient of threshold or oxide thickness across the array moves both currents alike and leaves the ratio. A pass unit lies between the two replica units of each row, and the n-tap strip between rows 4 and 5 passes between the two replica rows. Every unit has the same orientation, and each replica unit has the same metal around it (a VOUT stripe on its source side and a VIN stripe on its drain side).

Metal
-----

The kit's technology LEF gives an average current density of 6.8 mA/um on met3 and met4 and 2.8 mA/um on met1 and met2, at a junction temperature of 90 C. A quarter of these values is used at 125 C, where Black's law with n = 2 and an activation energy near 0.9 eV gives a factor of about 3.5. A bus then needs 11.8 um for 20 mA and is drawn 15 um wide, and a stripe needs 0.45 um.

====================== ====== ========== ======= =============================================
Wire                   Layer  Width (um) Count   Use
====================== ====== ========== ======= =============================================
Source and drain strip met1   0.30       2/unit  50 uA a unit at 20 mA
VIN band               met2   4.0        10      Upper half of each row, via1 on the sources
VOUT band              met2   4.0        8       Lower half of each active row, via1 on drains
VIN stripe             met3   0.9        26      Odd gaps between columns, 0.77 mA each
VOUT stripe            met3   0.9        26      Even gaps between columns, 0.77 mA each
VIN and VOUT bus       met4   15         1 each  20 mA
Gate strap             met1   0.4        16      Above and below each active row, met2 on top
Gate riser             met3   0.4        3       Columns 8, 26 and 44
SENSE line             met4   1.0        2       One on each replica row
====================== ====== ========== ======= =============================================

The VOUT band is opened around each replica drain, where a met2 island takes the drain up through met3 to the SENSE line. SENSE leaves to the left and crosses the VOUT stripes at right angles, while VOUT leaves at the bottom, so no SENSE wire runs beside a VOUT wire. The gate grid is fed only from the GATE spine. A met2 line runs from each strap to the spine, and the risers join all sixteen straps.

Extraction
----------

signoff extracts the block flat and keeps each unit as its own device, so its netlist holds 530 devices, the dummies included. ``make layout-extract`` (9 s) writes the netlist that is simulated instead, ``build/layout/umbrid_pass.spice``, which the ``extracted`` key of the block's configuration names. Magic extracts the flattened GDS with capacitance only and no threshold, and ``layout/merge_units.py`` merges the units whose four terminals are on the same nets, with the same model and size, into one line with ``m`` and the kit's ``mult`` both at the unit count. The kit divides its mismatch draw by the square root of ``mult``, so the merged array draws the mismatch of the whole array, as the schematic does. Magic puts the junction area of a net on one of its devices, so the script sums areas and perimeters over each line's units and gives every unit the mean. The substrate node becomes ground, and every capacitor is kept.

Both extractions below are of the same GDS, made on 2026-12-23. The flat one is Magic's extraction as ``signoff extract signoff/umbrid_pass.toml umbrid_pass`` runs it to match the layout, and the merged one is from ``make layout-extract``.

=================================== ============= =================
Figure                              Magic, flat   Project, merged
=================================== ============= =================
Device lines                        530           3
Pass units (VOUT, GATE, VIN, VIN)   400 lines     one line, m=400
Replica units (SENSE, GATE, VIN)    4 lines       one line, m=4
Dummies (all terminals on VIN)      126 lines     one line, m=126
Capacitors                          10            10
Total capacitance (fF)              4358.5        4358.5
=================================== ============= =================

================ ================
Nets             Capacitance (fF)
================ ================
VIN, VOUT        1876.0
VIN, substrate   1448.0
GATE, VIN        620.5
GATE, VOUT       342.2
SENSE, VIN       22.5
SENSE, VOUT      14.3
GATE, substrate  14.2
VOUT, substrate  13.4
SENSE, substrate 4.2
SENSE, GATE      3.3
================ ================

The gate carries 0.98 pF of extracted capacitance. A unit extracted alone gives 0.36 fF from its gate to each of its source and drain and 0.14 fF to its well, which makes 0.35 pF for the 404 active units, and the straps, their met2 lines and the risers add the rest. Each riser adds about 25 fF, mostly to the met3 stripes beside it, so only three are drawn.

A whole-core trim at tt (``signoff sim`` of the trim bench with no mismatch samples) took 89 s with the merged extraction in place of the schematic array and 92 s on the schematic, run one after the other on 2026-12-23, and gave the same codes and trips.

Results
-------

The sign-off run of 2026-12-23, ``signoff run signoff/umbrid_pass.toml`` (38 s), ended SIGNOFF PASS. It found no violation in Magic's full rules or in the kit's KLayout deck. LVS matched two devices and four ports in the schematic's order after dropping the 126 shorted dummies. Magic gives one extraction warning for each dummy, whose source and drain are one net. The planted fault, a replica place typed with its column digits swapped so that one replica drain lands on the VOUT band, was caught by LVS (replica W 30 um in the layout against 40 um in the schematic).

The block's own row holds the pass-to-replica current ratio at 5 mA between 70 and 128. The sense resistor codes span 0.70 to 1.28 of R_nom, which is set for the drawn ratio of 100. The trip reaches its target at the code whose share of R_nom equals the ratio over 100, so a ratio outside that span would leave the threshold untrimmable.

The pass_block testbench sweeps the gate with the pass drain at 1.8 V and the replica drain at 0.6 V. The figures below are from ``signoff sim signoff/umbrid_pass.toml pass_block`` at each corner on 2026-12-23, on the merged extraction.

======== ======== ========= ======== =============
Corner   Load     Vsg (V)   gm (mS)  Current ratio
======== ======== ========= ======== =============
tt       5 mA     1.025     60.7     77.05
tt       20 mA    1.176     133.4    84.73
ss_cold  5 mA     1.213     67.0     75.03
ss_cold  20 mA    1.355     140.0    82.92
ff_hot   5 mA     0.796     51.9     77.49
ff_hot   20 mA    0.968     121.1    84.54
======== ======== ========= ======== =============

The same bench on the schematic (``--schematic``) gives the same figures, because the sweep is DC and the extraction adds only capacitance.
