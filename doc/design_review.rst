Design review
=============

The plan was reviewed before any circuit was drawn by reviewers who had no part in it and saw only the
specification and the plan. Each finding below came with a failing case worked by hand, and the plan was
changed before design began. The last column names the testbench and the figure it prints. Where no
run covers a finding yet, the row says so, and the item stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - An lv NMOS mirror for the replica current leaks 0.2 to 2 nA at Vgs = 0, which is 20 to 200 mV of
       droop in 1 ms against 5 mV, and cannot copy a replica current of a few pA.
     - high
     - The mirror is sg13_hv NMOS, and the replica drain is held near the hold voltage by an hv cascode.
     - ``droop`` prints ``droop_mv`` at 70 C at every corner with ``replica_pa`` and ``sink_pa``: 3.33 and
       3.67 pA at ff_hot after a 300 mV acquisition, so the sink copies the replica. Row droop, which
       misses at ff_hot (7.57 mV) for another cause and stands in ``signoff/pending``.
   * - R2
     - Reset at ss_cold from 0.9 V through an hv PMOS whose well is at vdd leaves the hold at 0.63 to
       0.74 V after 100 us, so the next 50 mV reading is 40 to 90 mV high.
     - high
     - The hv PMOS of S1, S2 and S4 sit in an n-well tied to g.
     - ``function`` resets from a 300 mV burst, with the input still on, down to a 50 mV burst at every
       corner and prints ``error_mv`` and ``reset_mv``. ``testpin`` presets downward as well as upward and
       prints ``down_preset_mv``. Rows function and test_pin.
   * - R3
     - A comparator gain of 40 to 70 turns the 0.4 V spread of the charge device's turn-on gate level
       into 6 to 13 mV of offset, and an uncompensated loop at higher gain overshoots the first
       100 kHz peak.
     - high
     - Comparator gain of at least 60 dB near the trip, a PMOS source that bounds the charge current, and
       a compensated charge loop with at least 45 degrees of margin.
     - ``chargeloop`` prints ``phase_margin_deg`` at 0.1 uA, 1 uA and 1.9 uA of charge current (row
       charge_loop, at least 60.1 degrees). ``function`` reads the 100 kHz burst. ``step100k`` runs to 1 ms with the input
       present and prints ``creep_mv``.
   * - R4
     - With unequal branch drain voltages the buffer's systematic offset is 2 to 4.5 mV at 0.9 V at
       ss_cold, and tp is read against the hold node.
     - high
     - Equal branch drain voltages and long output channels in the buffer, tp capped at 0.9 V.
     - ``testpin`` reads tp against hold near 0.7 V and after presets to 0.9 V and 0.6 V at every corner,
       ``error_mv``. Row test_pin. The model's block simulation of the buffer offset is not built yet.
   * - R5
     - Counting only the input pairs, the error budget missed the loads and mirrors; with them the
       3 sigma error is 15.4 to 17 mV.
     - medium
     - Every matched pair budgeted at 1.5 mV sigma per block, gate areas in the tens of um2, buffer gain of
       at least 60 dB.
     - ``peak10k`` with 5 mismatch samples at each corner, ``error_mv`` (row peak_error). The 50-sample
       make target and the model's budget are not built yet.
   * - R6
     - In hold the charge gate sat about 20 mV below vdd while the replica gate sat at its source, so at
       ff_hot the charge device leaked 1.55 times the replica.
     - medium
     - The charge gate sits within 2 mV of the replica gate in hold.
     - ``droop`` prints ``gate_gap_mv``, the charge gate below the replica gate while holding at 70 C:
       2.9 to 4.2 mV over the corners, so the 2 mV of the fix is not met yet. The uncancelled current
       (``charge_pa`` less ``sink_pa``) is 0.1 pA at ff_hot. Row droop stands in ``signoff/pending``.
   * - R7
     - Floating test and preset pins leave the decode unknown, can park the part in preset, and draw 4 to
       7 uA of crossover current each.
     - medium
     - Weak pull-downs on test and preset.
     - ``supply`` leaves test and preset open and prints ``idd_ua`` and both pin levels (row
       supply_current). The logic bench case with the pins undriven is not built yet.
   * - R8
     - The CPU estimate left out several runs.
     - low
     - Every run counted, peak10k shortened to 3 periods per amplitude.
     - The CI wall time and the slowest testbench are recorded in the README.
   * - R9
     - Entering test read with tp at 0 V dumps 50 pF onto out and g, which costs the hold 1 to 2 mV at
       ff_hot.
     - low
     - Measured, and the precharge is stated in the datasheet.
     - ``testpin`` starts with tp at 0 V, prints ``error_mv`` for the first read and ``entry_mv``, the
       hold's change across the entry: -9.9 mV at tt and -38.6 mV at ff_hot from 0.8 V, far above the
       estimate. No row holds it yet and it stands in ``signoff/pending``. The datasheet is not written
       yet.
