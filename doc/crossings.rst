Corner crossings
================

The three locked corners of umbrid tie each process to one end of the supply and temperature ranges and to the matching end of the passives (ss_cold is ss at 3.6 V and -40 C with high res and cap, ff_hot is ff at 5.5 V and 125 C with low res and cap). The crossings below take combinations of the specification's ranges (VIN from 3.6 to 5.5 V, -40 to 125 C, VDD18 from 1.62 to 1.98 V) that those corners leave out. Each block's shortest testbench and the whole core's supply rejection, stability, headroom and regulation benches are run once at every crossing, outside CI. Every figure here is a schematic simulation with junction areas and estimated wire loads. No layout has been extracted, so the rows that the specification states on an extracted layout are held to the schematic, as in CI.

Crossings
---------

===========  =======  =====  =====  ===========  ======  ===================================================
Crossing     Process  VIN    Temp   Res and cap  VDD18   Case
===========  =======  =====  =====  ===========  ======  ===================================================
ss_cold_3v6  ss       3.6 V  -40 C  typical      1.62 V  Slow and cold at low supply, with typical passives
ff_hot_3v6   ff       3.6 V  125 C  typical      1.62 V  Fast and hot at low supply, both rails low
tt_cold      tt       5.0 V  -40 C  typical      1.8 V   Cold end alone
tt_hot       tt       5.0 V  125 C  typical      1.8 V   Hot end alone
ss_low_rc    ss       3.6 V  -40 C  low          1.62 V  Slow transistors against fast passives
ff_high_rc   ff       5.5 V  125 C  high         1.98 V  Fast transistors against slow passives
===========  =======  =====  =====  ===========  ======  ===================================================

The two passive crossings keep the supply and temperature at which their process is harder on the blocks. Slow transistors are placed at -40 C and 3.6 V, because there the pass gate and the buffer have the least headroom, the OTA and the comparator the least overdrive, the bias start-up the highest thresholds and the level shift the least drive from VDD18. Fast transistors are placed at 125 C and 5.5 V, because leakage on the start-up node and in the mirrors is largest when hot, the gm of the pass device and of the OTA input pair is lowest when hot, and 5.5 V gives every device its highest Vds. The fast process at 3.6 V is covered by ff_hot_3v6.

Rows
----

The configuration ``crossings/umbrid_crossings.toml`` lies outside ``signoff/``, so CI never runs it and the locked corners stay as they are. Its whole-core rows are the specification's rows at their locked limits: psrr and its stretch row, phase_margin at 0.1 and 20 mA with 5, 20 and 100 mOhm of ESR, gate_headroom, function, bias_startup and bias_settle with 1 us and 1 ms ramps. Its block rows hold the budgets of the plan (Umbrid architecture, sections Regulation loop, Supply rejection and ripple, and Detector and counter) or limits derived from them, and each row gives its reason in the configuration. None of them is looser than a limit of the specification.

Note that ``signoff sim --corner`` judges every row at the crossing that it names, so gate_headroom is held at all six crossings, although the specification states it at ss, -40 C and 3.6 V alone (ss_cold_3v6 and ss_low_rc). The UGF rows of the plan are judged with the nominal 20 mOhm capacitor, because the plan's crossover budget assumes it. With 100 mOhm the ESR zero near 340 kHz moves the first unity crossing at 20 mA to 1.25 to 2.81 MHz in the stability runs below, and that case is judged by phase_margin.

The trim, system and quiescent benches are not run at the crossings. The trim and system runs are long, and quiescent current is stated at tt and 25 C alone. The trimmed output error, the trimmed detector trips and the switching clock are therefore not covered here.

Running
-------

``make crossings`` runs every bench at every crossing with ``signoff sim crossings/umbrid_crossings.toml BENCH --corner CROSSING -j 1``, two runs at a time (``CROSSINGS_JOBS`` sets the number). Each run has its own folder, ``build/crossings/BENCH/CROSSING``, because signoff sim empties its output folder first and two crossings of one bench would otherwise share it. ``crossings/collect.py`` then reads each run's ``spec/values.csv`` and ``spec/table.md`` and writes the figures below. The target fails and leaves the figures as they were when a file is missing or garbled, when a row lacks a value at any of its conditions, or when signoff sim exits with an error that no missed row explains. A missed row does not fail the target. It stands in the verdicts. The whole target took 10.6 minutes on two cores on 2026-12-23.

Figures
-------

.. include:: crossings_figures.rst

Misses
------

Every bench ran and gave all of its figures at every crossing. No block stopped working, and every row of the specification held at every crossing (psrr, phase_margin, gate_headroom, function, bias_startup, bias_settle). The runs of 2026-12-23 listed above missed these rows and budgets.

========  ===========  ===================  ==========  ================
Block     Crossing     Row                  Figure      Limit
========  ===========  ===================  ==========  ================
OTA       ss_cold_3v6  ota_pole             1.087 MHz   at least 1.5 MHz
OTA       ff_hot_3v6   ota_pole             0.934 MHz   at least 1.5 MHz
OTA       tt_cold      ota_pole             1.062 MHz   at least 1.5 MHz
OTA       tt_hot       ota_pole             0.965 MHz   at least 1.5 MHz
OTA       ss_low_rc    ota_pole             1.456 MHz   at least 1.5 MHz
OTA       ff_high_rc   ota_pole             0.730 MHz   at least 1.5 MHz
OTA       ff_hot_3v6   ota_gm1              188.4 uS    at least 200 uS
OTA       tt_hot       ota_gm1              197.6 uS    at least 200 uS
OTA       ff_high_rc   ota_gm1              171.9 uS    at least 200 uS
Detector  ss_low_rc    detector_filter      18.64 dB    at least 20 dB
Detector  ss_low_rc    detector_delay       0.868 us    at most 0.8 us
Loop      ss_cold_3v6  loop_crossover_20ma  609.3 kHz   at most 550 kHz
Loop      tt_cold      loop_crossover_20ma  674.2 kHz   at most 550 kHz
Loop      ss_low_rc    loop_crossover_20ma  620.1 kHz   at most 550 kHz
Core      ss_cold_3v6  psrr_stretch         49.78 dB    at least 50 dB
Core      tt_cold      psrr_stretch         48.48 dB    at least 50 dB
Core      ss_low_rc    psrr_stretch         47.84 dB    at least 50 dB
========  ===========  ===================  ==========  ================

The OTA output pole misses at every crossing. The OTA netlist that was run carries a 100 fF MIM capacitor (XCV) from OTA_OUT to VIN, beside the testbench's 60 fF load and R_L's own capacitance. The pole is lowest at ff_high_rc, where R_L is high. The loop still holds phase_margin at every crossing, with 65.6 degrees at ff_high_rc and 20 mA with 5 mOhm as the worst case.

gm1 of the OTA input pair falls with temperature (237.0 uS at tt_cold, 197.6 uS at tt_hot) and is lowest hot with high res (171.9 uS at ff_high_rc). The constant-gm bias sets gm1 near the inverse of its resistor, and R_L is the same resistor type, so the OTA gain stays within 43 to 45 dB at every crossing while gm1 misses.

The detector filter and step delay both miss at ss_low_rc. The filter is weaker cold than hot (23.3 dB at tt_cold, 24.9 dB at tt_hot), so low res and cap hurt most when cold, a case that the locked ff_hot corner does not reach. The delay is read at the untrimmed code 4, which asserts at 6.76 mA there against 5.62 mA at tt (umbrid_detector, Measured figures), so the filter output travels further than it would to a trimmed trip near 4.8 mA. A longer filter would restore the attenuation but lengthen the delay, so the two misses must be weighed together against the 1.8 us detection budget of the whole circuit.

The loop's first unity crossing at 20 mA exceeds the plan's 550 kHz at the three cold crossings and stays below 500 kHz hot. At those cold crossings the phase margin at 20 mA is still at least 65.9 degrees (tt_cold, 5 mOhm). The locked corners have not been judged against this budget.

The PSRR stretch row (50 dB) is missed at the three cold crossings and met hot. The binding 40 dB row holds everywhere, with 47.84 dB at ss_low_rc as the lowest.
