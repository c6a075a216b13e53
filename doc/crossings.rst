Crossings
=========

The three locked corners are tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, 0 C, passives wcs) and ff_hot (ff, 1.32 V,
70 C, passives bcs). The specification's ranges allow five more crossings, and each block's shortest testbench
was run once at each of them, outside CI, with the core extracted from its drawing as in the signoff runs. The
corners are defined in ``signoff/crossings/itapek_crossings.toml``, which holds no rows, and ``make crossings``
runs the benches below through ``signoff sim``, eight runs at a time. The figures here come from ``make
crossings`` on commit 58e2d4f (the comparator's loads switched off and its first stage held by a sink of one
tail current through a reset), run with CROSSINGS_JOBS=4. The crossings' file gives each crossing its other end
of the supply as vdd_alt. The function testbench releases its resets at crests at both ends of the supply, so
each crossing also runs the crest releases of the crossing on the other side of the supply range.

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
   * - held error, six cases (function, mV), within ±15
     - 0.95 to 4.84
     - 1.23 to 8.22
     - 0.10 to 2.69
     - -0.66 to 3.05
     - 0.21 to 3.45
   * - hold against vcm at the end of a reset, both supplies (function, mV), within ±2
     - 0.001
     - 0.005
     - 0.064
     - 0.057
     - 0.001
   * - charge loop margin, 0.1 uA to the full current (chargeloop, deg), 45 or more
     - 60.9
     - 69.3
     - 77.1
     - 67.3
     - 70.2
   * - charge loop margin at 1 to 30 nA, printed (chargeloop, deg)
     - 24.7
     - 27.0
     - 21.6
     - 20.9
     - 25.8
   * - full charge current (chargeloop, uA)
     - 2.61
     - 2.55
     - 2.68
     - 2.60
     - 2.67
   * - buffer phase margin, worst level (loop, deg), 55 or more
     - 66.4
     - 70.8
     - 70.6
     - 67.3
     - 69.9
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
     - 18.0
     - 2.2
     - 1.3
     - 1.8
     - 5.8
   * - tp against the hold (testpin, mV), within ±2
     - -0.65 to -0.34
     - -0.67 to -0.33
     - -0.45 to -0.27
     - -0.49 to -0.28
     - -0.56 to -0.34
   * - hold change across a test-read entry (testpin, mV), within ±0.5
     - -0.12 to -0.07
     - -0.02
     - -0.01
     - -0.02
     - 0.01 to 0.05
   * - idle supply current (supply, uA)
     - 6.76
     - 6.70
     - 6.93
     - 6.74
     - 6.96
   * - supply current with a 300 mV, 100 kHz input (supply, uA)
     - 5.81
     - 5.56
     - 5.57
     - 5.50
     - 5.93
   * - supply current in reset with a 300 mV, 100 kHz input (supply, uA)
     - 6.42
     - 6.12
     - 6.17
     - 6.05
     - 6.56

All 30 runs ran, and none found its operating point by source stepping.

Every figure holds its row. The worst held error is the reset released at a crest of a 300 mV sine at
ss_hot_low, +8.22 mV (the hold at 0.90913 V for a crest of 0.90091 V), against ±15 mV. At ss_cold_high, where
an earlier circuit held +13.95 mV on the 300 mV release and +31.5 mV on a 50 mV one, the six cases read +0.10
to +2.69 mV. In reset the supply current stays at 6.05 to 6.56 uA, under the idle figure at every crossing. The
buffer's DC loop gain at 0.9 V falls to 52 dB at both crossings with a hot 1.08 V supply, against the 60 dB
design target of the follower. The held error and the test-pin reading at those crossings stay within their
rows, and no locked row covers the gain itself, so the shortfall is recorded here and in the design review
(R16). The buffer's input gate draws 18 pA at ff_hot_low against 5.8 pA at ff_hot_wcs.
