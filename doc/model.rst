Behavioural model
=================

``model/umbrid.va`` is a Verilog-A model of the macro with the same fourteen pins as ``umbrid``. It gives Vout against the Vout code, load, supply and temperature, and the detector's assert and release loads against the detector code. It is compiled by OpenVAF (``make model`` writes ``build/model/umbrid.osdi``) and is loaded in ngspice with ``pre_osdi`` or the ``osdi`` command. Its instance name starts with N.

OpenVAF handles continuous time only, so the model uses no ``cross``, ``timer``, ``transition``, ``idtmod`` or ``absdelay``. The comparator is a latch built from an internal node with ``ddt`` and positive feedback, which keeps its state between load levels.

Equations
---------

Every parameter that depends on the operating point is a value at 25 C and 5.0 V with a slope in temperature and a slope in supply (``_tc`` per kelvin and ``_vc`` per volt). A code bit is set when its pin is above half of VIN, as the trim store drives it.

Regulation:

.. code-block:: text

   Vsg(I)  = pass_vt + 2 pass_slope Ut ln(exp(sqrt(I / pass_ispec)) - 1)
   Vout    = (V(VREF) + drive_offset - (Vsg(I) - drive_headroom) / drive_gain) / ratio(code)

``ratio(code)`` is FB over VOUT at each of the 32 codes, and ``drive_offset`` is FB less VREF that holds the pass gate ``drive_headroom`` below VIN. The offset therefore includes the systematic part from the gain resistor's current, and ``drive_gain`` is the gain from FB to the gate through the buffer. The load I is the current from VIN to VOUT, so a supply source sees the load current. The model draws no quiescent current and has no dropout region, so it holds only from 3.6 to 5.5 V.

Detector:

.. code-block:: text

   I_replica = I / replica_units * (1 + replica_lambda (I / 5 mA)^-replica_exponent (Vout - V_SENSE))
   V_SENSE   = I_replica * sense_7
   V_tap     = I_replica * sense(code)

V_SENSE and I_replica are solved together by six fixed-point steps. The replica's drain sits at SENSE while the pass device's drain sits at VOUT, and the difference moves the ratio by about 24 % between the trips of code 7 and code 0, so the lambda term cannot be left out. V_tap passes through a first-order filter (``filter_tau``, the two sections' sum) into the latch. The latch asserts when the filtered tap exceeds ``assert_share`` times VREF and releases below ``release_share`` times VREF. DET is VDD18 when asserted and 0 when released. The filter and latch time constants are the blocks' design values and are not fitted, so the model's step response is indicative only.

Parameters
----------

The model bench ``model`` and the spread bench ``model_blocks`` run the same block testbenches (``trim/characterise.py``) through the corner's header and netlist. Each block is simulated alone at 25 C and 5.0 V (where the trim runs) and at the corner's temperature at 3.6 V and 5.5 V (where the rows are judged). The whole-core trips that the model is compared with are never used.

.. list-table::
   :header-rows: 1
   :widths: 22 40 38

   * - Parameters
     - Testbench
     - Reading
   * - ratio_00 to ratio_31, ratio_tc, ratio_vc
     - divider alone, VOUT at 1.8 V, each code
     - V(FB) / V(VOUT)
   * - pass_vt, pass_slope, pass_ispec
     - pass array, gate swept, VOUT 1.8 V, SENSE 0.6 V
     - Vsg at 0.1 to 20 mA, fitted to the EKV form
   * - replica_units, replica_lambda, replica_exponent
     - the same sweep with SENSE at 0.6 and 1.4 V
     - pass over replica current at 3, 5 and 8 mA
   * - drive_offset, drive_gain, drive_headroom
     - bias, OTA and buffer, FB bracketed and found by false position (Illinois form)
     - FB less VREF that holds the gate at Vsg(1 mA) and Vsg(20 mA) below VIN
   * - sense_0 to sense_7, sense_tc
     - detector on the bias block, a current into SENSE
     - selected tap voltage over the current, tap near 0.62 V
   * - assert_share, release_share
     - the same detector at code 4, SENSE current ramped at 1 mV/us of tap voltage up and down
     - filtered tap voltage at each DET edge, over VREF

``model`` writes ``parameters.json`` and ``umbrid_model.mod`` (the ``.model`` card for the corner) into its run folder.

Agreement with the transistors
------------------------------

The model bench drives the transistors (``trim.core.Core``) and the model (``trim.model.ModelCore``) through the same trim interface, at 25 C and 5.0 V and at the corner's own temperature and supply. It reads both trips at all eight detector codes with the trim's own staircase search and Vout at codes 0, 8, 16, 24 and 31 and loads of 0.1, 1 and 20 mA. It prints ``threshold_error_ma``, the largest difference in assert load over the codes and both conditions, for the row model_threshold (0.3 mA), and ``vout_difference_pct`` for the project's row model_vout. That row's limit of 0.2 % is half of one Vout code step, so a trim on the model picks the transistors' code or its neighbour. It also writes ``trips.csv`` and ``vout.csv`` for the datasheet.

In the CI sign-off run of 2026-12-23, whose commit is not recorded, the model agreed with the transistors as follows (model against the schematic with the extracted pass array).

=======  ====================  ==================  ====================  ===============================
Corner   threshold_error_ma    release error (mA)  vout_difference_pct   Assert at code 4, both (mA)
=======  ====================  ==================  ====================  ===============================
tt       0.020                 0.028               0.003                 4.54
ss_cold  0.020                 0.030               0.036                 3.92
ff_hot   0.045                 0.047               0.068                 5.18
=======  ====================  ==================  ====================  ===============================

The trips are read in steps of 0.02 mA, so an error of 0.02 mA is one step.

Trimmed yield
-------------

The model bench runs without mismatch, so its parameters carry no spread. ``make model-yield``, outside CI, first runs ``model_blocks`` with ``signoff sim --samples 40`` at each corner, which gives 40 mismatch draws of every block parameter. ``tools/model_yield.py`` then draws 10,000 parameter sets a corner. Each block's parameters are drawn as its sample mean plus a normal combination of its samples' deviations, which keeps the covariance inside a block (the 32 tap ratios move together), and the blocks are drawn independently. Each set is put into the model with ``altermod`` and taken through the production trim at 25 C and 5.0 V, then judged as the trim testbench judges the transistors: Vout over 3.6, 5.0 and 5.5 V and 0.1, 1 and 20 mA at the corner's temperature, and both trips at 3.6 and 5.5 V. A run that fails a measurement counts against every row. The model's spreads are compared with the trim testbench's 20 transistor samples a corner from the last whole sign-off run.

.. include:: model_yield_table.rst

No sample of the 10,000 at any corner missed a trimmed row, so at 95 % confidence fewer than 0.03 % of parts fail one at each corner, by the model. The model's spreads of the trimmed Vout error, the assert load and the hysteresis lie within the scatter of the transistors' 20 samples (a standard deviation from 20 samples is uncertain by about 16 %), and its means agree within 0.12 mA and 0.03 %. Its worst figures reach further than the transistors' because it draws 500 times as many parts. The run took 24 minutes with the target's four jobs (``MODEL_JOBS``), about 0.3 s of CPU a sample with the trim and the judging, after 7 minutes for the 120 block samples.
