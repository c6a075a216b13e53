Design review
=============

The plan was reviewed before any circuit was drawn by reviewers who had no part in it and saw only the
specification and the plan. Each finding below came with a failing case worked by hand, and the plan was
changed before design began. Findings R10 to R22 came from a review of the first cut, which was simulated, and
from a review of the revised plan; cases C1 to C3 of a second review of the plan appear among them. The last column names the testbench and the figure it prints. Where no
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
     - ``testpin`` reads tp against hold near 0.8 V and after presets to 0.9 V and 0.6 V at every corner,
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
   * - R10
     - Every bench read the amplitude as peak to peak, so the hold never went above 0.75 V.
     - high
     - vin = 0.6 V + A sin(2 pi f t) in every bench, so vin spans 0.3 to 0.9 V at 300 mV.
     - Every testbench. The README's figures were rerun.
   * - R11
     - Thin-oxide gate tunnelling of the comparator's sense device and the buffer's input device takes the
       droop to 7.6 mV at ff_hot.
     - high
     - Every lv gate on the hold node in weak inversion, or the node sensed another way. Not done yet.
     - ``droop`` prints each contributor at 70 C: sense gate 21.9 pA and buffer gate 47.3 pA at ff_hot,
       ``droop_mv`` 7.57. Row droop stands in ``signoff/pending``.
   * - R12 (C1)
     - Entering test read with tp at 0 V pulls out and g down and the hold loses charge, while the test_pin
       row compares tp with the hold after the loss.
     - high
     - A circuit that leaves the hold untouched for tp from 0 to 0.9 V. Not done yet.
     - ``testpin`` prints ``entry_mv``: -9.9 mV at tt, -1.3 mV at ss_cold, -38.6 mV at ff_hot from 0.8 V.
       Listed as test_read_entry in ``signoff/pending``.
   * - R13 (C2)
     - The first 100 kHz peak, and a reset released at a crest of a running sine, overshoot and the overshoot
       is held.
     - medium
     - A copy of a quarter of the charge current is fed into the comparator's load diode, so the charge
       current falls off before the hold reaches vin. The 3 mV target is not met at every corner yet.
     - ``function`` adds the reset released at a crest and prints its ``error_mv``: +6.1, +0.3 and +8.8 mV at
       tt, ss_cold and ff_hot (35.1 mV at tt without the copy). Rows function_typical and function.
   * - R14 (C3)
     - The buffer's random offset breaks the 2 mV test-pin limit at 3 sigma while test_pin runs without
       mismatch.
     - medium
     - Larger buffer devices. Not done yet.
     - None yet. The bufferoffset testbench and its row are not built.
   * - R15
     - Charge loop phase margin 37.5 degrees at ss_cold at 1.9 uA.
     - medium
     - The charge-current copy of R13 also closes a local loop round the comparator's second stage.
     - ``chargeloop``: 71.8, 78.6 and 60.1 degrees at tt, ss_cold and ff_hot up to 1.9 uA (row charge_loop).
       The source's full current is not stepped yet (R22).
   * - R16
     - Buffer gain 43 dB at ss_cold near 0.9 V.
     - low
     - Gain of at least 60 dB over 0.6 to 0.9 V. Not done yet.
     - ``loop`` prints the DC loop gain at 0.6, 0.75 and 0.9 V: 59.4, 57.4 and 43.4 dB at ss_cold, 56.8 dB at
       tt at 0.9 V.
   * - R17
     - g jumps by 135 mV for a few ns at each reset edge.
     - low
     - None at tt.
     - None yet. The crossing runs are not done.
   * - R18
     - While holding, the sense device's drain is pulled down and the device sits in triode with an inverted
       channel.
     - high
     - Keep the sense device's Vds at least 0.1 V while holding. Not done yet.
     - ``droop`` prints ``sense_vgs_v`` and ``sense_vds_v`` at 70 C: Vds 0.06 V at tt, 0.02 V at ss_cold and
       0.19 V at ff_hot with the hold near 0.9 V.
   * - R19
     - No value of S5 serves while S3 ties g to out in test read.
     - high
     - The hold's change across the entry is the requirement. Not done yet.
     - ``testpin`` prints ``entry_mv`` (see R12). No row holds it yet.
   * - R20
     - The test-pin budget left nothing for S5 and the read, and five samples cannot show 3 sigma.
     - medium
     - Buffer offset under 0.3 mV plus 3 x 0.45 mV, judged by a 30-sample bench. Not done yet.
     - None yet. The bufferoffset testbench and its row are not built.
   * - R21
     - An input pair sized for the offset draws 8 to 15 pA, and weak-inversion headroom at ss_cold is short.
     - medium
     - Droop target of 25 pA, PMOS loads in weak inversion. Not done yet.
     - ``droop`` contributors and the ``loop`` gain at 0.9 V at ss_cold, as in R11 and R16.
   * - R22
     - A held overshoot decays only by droop, settling was taken against out at 1 ms, and chargeloop stopped at
       1.9 uA.
     - medium
     - Settling against a second instance, chargeloop up to the full current. Not done yet.
     - ``step100k`` still settles against out at 1 ms (603 to 713 us, row settling in ``signoff/pending``).
