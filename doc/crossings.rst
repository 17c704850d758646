Corner crossings
================

The three locked corners of umbrid tie each process to one end of the supply and temperature ranges and to the matching end of the passives (ss_cold is ss at 3.6 V and -40 C with high res and cap, ff_hot is ff at 5.5 V and 125 C with low res and cap). The crossings below take combinations of the specification's ranges (VIN from 3.6 to 5.5 V, -40 to 125 C, VDD18 from 1.62 to 1.98 V) that those corners leave out. Each block's shortest testbench and the whole core's supply rejection, stability, headroom and regulation benches are run once at every crossing, outside CI. Every figure here simulates the pass array from its extraction (see the pass array layout note) and the other blocks as schematics with junction areas and estimated wire loads, as CI does. signoff's tables call that netlist the schematic, because most of its blocks are.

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

The system bench runs at every crossing. It trims the crossing's process at 25 C and 5.0 V, then runs the ripple run and both load steps with the counter co-simulated, so it covers the trimmed detector trip, ripple immunity and the switching clock. The trim bench's sampled rows and quiescent current are not run at the crossings, because the former are long and the latter is stated at tt and 25 C alone.

Running
-------

``make crossings`` runs every bench at every crossing with ``signoff sim crossings/umbrid_crossings.toml BENCH --corner CROSSING -j 1``, two runs at a time (``CROSSINGS_JOBS`` sets the number). Each run has its own folder, ``build/crossings/BENCH/CROSSING``, because signoff sim empties its output folder first and two crossings of one bench would otherwise share it. ``crossings/collect.py`` then reads each run's ``spec/values.csv`` and ``spec/table.md`` and writes the figures below. The target fails and leaves the figures as they were when a file is missing or garbled, when a row lacks a value at any of its conditions, or when signoff sim exits with an error that no missed row explains. A missed row does not fail the target. It stands in the verdicts. The whole target took 10.6 minutes on two cores on 2026-12-23.

Figures
-------

.. include:: crossings_figures.rst

Misses
------

The run of 2026-12-23 listed above (``make crossings``, 60 runs, about 15 minutes with four at a time) gave every figure of every bench at every crossing. No block stopped working, and every row of the specification held at every crossing: psrr and its stretch row, phase_margin, gate_headroom, function, bias_startup, bias_settle, ripple_immunity, switch_clock and switch_vout. No case therefore goes to the pending list. Three of the plan's budgets were missed, and each stands as a departure from the plan with the reason below.

The OTA output pole lies between 0.73 and 1.46 MHz at every crossing, against the plan's 1.5 MHz. The 100 fF MIM capacitor from OTA_OUT to VIN that holds OTA_OUT to the supply at 1.8 MHz (see the bias and error amplifier note) adds to R_L's own capacitance, and the pole is lowest at ff_high_rc, where R_L is high. The budget existed to protect the phase margin, and phase_margin holds with at least 64.95 degrees at every crossing (ff_high_rc, 20 mA and 5 mOhm), above the 55 degrees that the plan asks before extraction. gm1 of the input pair falls with temperature and high res, to 171.9 uS at ff_high_rc, against the plan's 200 uS. The constant-gm bias sets gm1 near the inverse of its resistor, and R_L is the same resistor type, so the gain and the loop's crossover move less than gm1 does.

The detector filter attenuates 1.8 MHz by 13.4 to 19.5 dB at five crossings, against the plan's 20 dB (23.3 dB at ff_high_rc). The sections were shortened to about 0.23 and 0.20 us so that DET is high by clock 10 after a load step (see the detector note). The 20 dB was budgeted for a gate tracking error of 0.4. With the divider's code rail filtered, the tracking error is 0.20 to 0.31 at the locked corners, and the system run gave no false rise at any crossing, including ss_low_rc, where the filter is weakest.

The loop's first unity crossing at 20 mA with 20 mOhm is 609 to 674 kHz at the three cold crossings, against the plan's 550 kHz, because gm_pass is highest cold. The same runs give at least 65.19 degrees of phase margin at 20 mA (tt_cold, 5 mOhm), so the budget's purpose is met.
