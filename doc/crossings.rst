Crossings
=========

The three locked corners are tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, 0 C, passives wcs) and ff_hot (ff, 1.32 V,
70 C, passives bcs). The specification's ranges allow five more crossings, and each block's shortest testbench
was run once at each of them, outside CI, with the core extracted from its drawing as in the signoff runs. The
corners are defined in ``signoff/crossings/itapek_crossings.toml``, which holds no rows, and ``make
crossings`` runs the benches below through ``signoff sim``, eight runs at a time. The figures here come from
``make crossings`` on commit b69a9d9 (the revised comparator, the control netlist with its arbiters, and a
breakpoint every 0.25 ns for 30 ns at each pin edge).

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
     - 2.79 to 5.80
     - 2.44 to 9.21
     - 0.19 to 13.95
     - 1.70 to 4.42
     - 0.61 to 4.22
   * - hold against vcm at the end of a reset (function, mV), within ±2
     - 0.001
     - 0.004
     - 0.027
     - 0.057
     - 0.001
   * - charge loop margin, 0.1 uA to the full current (chargeloop, deg), 45 or more
     - 60.5
     - 69.2
     - 77.1
     - 67.1
     - 70.1
   * - charge loop margin at 1 to 30 nA, printed (chargeloop, deg)
     - 24.6
     - 27.0
     - 21.6
     - 20.9
     - 25.8
   * - full charge current (chargeloop, uA)
     - 3.41
     - 3.32
     - 3.49
     - 3.42
     - 3.48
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
     - -0.66 to -0.33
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
     - 6.90
     - 6.74
     - 6.93
   * - supply current with a 300 mV, 100 kHz input (supply, uA)
     - 5.81
     - 5.55
     - 5.57
     - 5.49
     - 5.93

All 30 runs ran, and none found its operating point by source stepping. In the run of commit 91a8862, before
the pin edges were paced, the function testbench at ss_cold_bcs and the testpin testbench at ss_cold_high had
stopped with a time step too small at the deep n-well diode that stands in for S1's well junction (design notes,
"Time step at the pin edges"); both ran here.

Every figure holds its row. The worst is the held error of the reset released at a crest at ss_cold_high: the
hold ends at 0.91613 V for a crest of 0.90218 V, +13.95 mV against ±15 mV, with 1.05 mV of margin, where the
same case reads +4.62 mV at ss_cold in the release run of commit 4b5e52c. Its cause was not analysed, and it
is a finding for the next revision of the comparator. The buffer's DC loop gain at 0.9 V falls to 52 dB at
both crossings with a hot 1.08 V supply, against the 60 dB design target of the follower. The held error and
the test-pin reading at those crossings stay within their rows, and no locked row covers the gain itself, so
the shortfall is recorded here and in the design review (R16). The buffer's input gate draws 18 pA at
ff_hot_low against 5.8 pA at ff_hot_wcs.
