Crossings
=========

The three locked corners are tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, 0 C, passives wcs) and ff_hot (ff, 1.32 V,
70 C, passives bcs). The specification's ranges allow five more crossings, and each block's shortest testbench
was run once at each of them, outside CI, with the core extracted from its drawing as in the signoff runs. The corners are defined in
``signoff/crossings/itapek_crossings.toml``, which holds no rows, and ``make crossings`` runs the benches below
one after the other through ``signoff sim``. The figures here come from one ``signoff sim`` of those
benches at the five crossings on commit 91a8862 (the revised comparator and the control netlist with its
arbiters), three runs at a time.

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
     - 2.79 to 5.78
     - 2.44 to 9.21
     - 0.20 to 14.09
     - run failed
     - 0.59 to 4.25
   * - hold against vcm at the end of a reset (function, mV), within ±2
     - 0.001
     - 0.004
     - 0.027
     - run failed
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
     - run failed after two readings of -0.39
     - -0.49 to -0.28
     - -0.56 to -0.34
   * - hold change across a test-read entry (testpin, mV), within ±0.5
     - -0.12 to -0.07
     - -0.02 to -0.02
     - run failed
     - -0.02 to -0.01
     - 0.01 to 0.05
   * - idle supply current (supply, uA)
     - 6.76
     - 6.70
     - 6.91
     - 6.74
     - 6.93
   * - supply current with a 300 mV, 100 kHz input (supply, uA)
     - 5.81
     - 5.55
     - 5.57
     - 5.49
     - 5.93

Two runs failed. The function testbench at ss_cold_bcs stopped at 225 us and the testpin testbench at
ss_cold_high at 2 ms, both with a time step too small at the kit's deep n-well diode that stands in for S1's
well junction on the hold, at 0 C. The same testbenches ran at ss_cold (also 0 C) in every signoff run. The
failures are recorded here and were not mended; a run at those crossings gives no figure for the rows they
carry.

Every figure that was printed holds its row. The worst is the held error of the reset released at a crest at
ss_cold_high, +14.09 mV against ±15 mV, with 1.1 mV of margin; at ss_cold the same case reads +4.57 mV. Its
cause was not analysed, and it is a finding for the next revision of the comparator. The buffer's
DC loop gain at 0.9 V falls to 52 dB at both crossings with a hot 1.08 V supply, against the 60 dB design
target of the follower. The held error and the test-pin reading at those crossings stay within their rows, and
no locked row covers the gain itself, so the shortfall is recorded here and in the design review (R16). The
buffer's input gate draws 18 pA at ff_hot_low against 5.8 pA at ff_hot_wcs.
