Crossings
=========

The three locked corners are tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, 0 C, passives wcs) and ff_hot (ff, 1.32 V,
70 C, passives bcs). The specification's ranges allow five more crossings, and each block's shortest testbench
was run once at each of them, outside CI, with the schematic of every block. The corners are defined in
``signoff/crossings/itapek_crossings.toml``, which holds no rows, and ``make crossings`` runs the benches below
one after the other through ``signoff sim``. The figures here come from those ``signoff sim`` runs on the
revision that adds this page, started by hand five corners at a time.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Supply
     - Temperature
     - Passives
   * - ff_hot_low
     - ff
     - 1.08 V
     - 70 C
     - bcs
   * - ss_hot_low
     - ss
     - 1.08 V
     - 70 C
     - wcs
   * - ss_cold_high
     - ss
     - 1.32 V
     - 0 C
     - wcs
   * - ss_cold_bcs
     - ss
     - 1.08 V
     - 0 C
     - bcs
   * - ff_hot_wcs
     - ff
     - 1.32 V
     - 70 C
     - wcs

Results
-------

Each cell gives the worst printed value, or the range of the printed values, against the row or design target
in the first column.

.. list-table::
   :header-rows: 1

   * - Figure (bench), limit
     - ff_hot_low
     - ss_hot_low
     - ss_cold_high
     - ss_cold_bcs
     - ff_hot_wcs
   * - held error, three cases (function, mV), within ±15
     - -1.88 to 0.48
     - -3.90 to -1.84
     - -3.08 to -0.67
     - -1.22 to 0.84
     - -2.11 to 0.42
   * - charge loop margin, worst of five currents (chargeloop, deg), 45 or more
     - 55.1
     - 66.5
     - 73.3
     - 63.0
     - 67.5
   * - full charge current (chargeloop, uA)
     - 3.36
     - 3.29
     - 3.43
     - 3.37
     - 3.43
   * - buffer phase margin, worst level (loop, deg), 55 or more
     - 66.4
     - 70.8
     - 70.6
     - 67.2
     - 69.8
   * - buffer DC loop gain at 0.6, 0.75 and 0.9 V (loop, dB), 60 or more as a design target
     - 68.5, 67.5, 52.4
     - 69.3, 68.2, 52.2
     - 73.6, 73.8, 72.7
     - 72.1, 70.7, 62.0
     - 68.6, 69.5, 69.3
   * - buffer offset, nominal, worst level (bufferoffset, mV)
     - -0.13
     - -0.09
     - 0.04
     - 0.06
     - 0.05
   * - buffer input gate current at 0.9 V (bufferoffset, pA)
     - 18.1
     - 2.2
     - 1.3
     - 1.8
     - 5.9
   * - tp against the hold (testpin, mV), within ±2
     - -0.64 to -0.31
     - -0.66 to -0.32
     - -0.44 to -0.27
     - -0.49 to -0.28
     - -0.55 to -0.32
   * - hold change across a test-read entry (testpin, mV), within ±0.5
     - -0.13 to -0.09
     - -0.02 to -0.01
     - -0.01 to 0.00
     - -0.02 to -0.01
     - -0.01 to 0.03
   * - idle supply current (supply, uA)
     - 6.93
     - 6.76
     - 6.84
     - 6.71
     - 7.04

Every row holds at every crossing. The buffer's DC loop gain at 0.9 V falls to 52 dB at both crossings with a
hot 1.08 V supply, against the 60 dB that the plan sets as a design target for the follower, and its cause was
not analysed further. The held error and the test-pin reading at those crossings stay within the rows above,
and no locked row covers the gain itself, so the shortfall is recorded here and in the design review (R16)
and no row was added. The buffer's input gate draws 18 pA at ff_hot_low against 5.9 pA at ff_hot.
