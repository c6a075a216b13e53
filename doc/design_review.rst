Design review
=============

The plan was reviewed before any circuit was drawn by reviewers who had no part in it and saw only the
specification and the plan. Each finding below came with a failing case calculated from the plan's figures,
and the plan was changed before design began. Findings R10 to R22 came from a review of the first cut, which
was simulated, and from a review of the revised plan; cases C1 to C3 of a second review of the plan appear
among them. Findings R23 to R34 came from a review of the built detector, simulated, and R35 to R39 from a
review of the plan as revised after it. R43 came from a review of the released detector, and F1 from the
supply testbench once it read the current in reset. The last column
names the testbench and the figure it prints, from the release run of commit 4b5e52c unless the row names
another run or compares with one. Where no run covers a
finding yet, the row says so; a finding that stands for a row, cell or fault of the specification would also
stand in ``signoff/pending``, which is empty. Findings R40 to R42 and R44 to R57 of the review of the released
detector and of the review of the plan for the driver and the hold current have no row here yet, and no test or
run of the project covers them yet.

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
     - ``droop`` prints ``droop_mv`` at 70 C at every corner and the current of the core's hold port,
       which carries the charge device, the sink, S1 and its well together: +0.71, -0.30 and +3.25 pA into
       the hold at tt, ss_cold and ff_hot after a 300 mV acquisition, core extracted (row droop, 0.47,
       0.25 and 4.08 mV at worst). The earlier -7.4 pA at tt came from an operating point found by source
       stepping (R25).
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
     - ``chargeloop`` prints ``phase_margin_deg`` at 0.1 uA, 1 uA and 50, 80 and 95% of the source's full
       current (row charge_loop, at least 60.8 degrees, core extracted). ``function`` reads the 100 kHz
       burst. ``step100k`` runs to 1 ms with the input present and prints ``creep_mv`` (-0.33 to +0.03 mV).
       The model testbench prints the comparator's gain from its DC sweep: 58.8, 59.3 and 53.2 dB at tt,
       ss_cold and ff_hot, under the 60 dB of the fix since the comparator's revision for R23 (design
       notes).
   * - R4
     - With unequal branch drain voltages the buffer's systematic offset is 2 to 4.5 mV at 0.9 V at
       ss_cold, and tp is read against the hold node.
     - high
     - Equal branch drain voltages and long output channels in the buffer, tp capped at 0.9 V.
     - ``testpin`` reads tp against hold near 0.8 V and after presets to 0.9 V and 0.6 V at every corner,
       ``error_mv``. Row test_pin. ``bufferoffset`` prints the follower's offset at 0.6, 0.75 and 0.9 V
       (nominal 0.04 mV or less at every corner). The model's block simulation ``buffer_dc`` sweeps the
       follower over 0.6 to 0.9 V and the ``model`` testbench prints it as ``term_buffer_mv``.
   * - R5
     - Counting only the input pairs, the error budget missed the loads and mirrors; with them the
       3 sigma error is 15.4 to 17 mV.
     - medium
     - Every matched pair budgeted at 1.5 mV sigma per block, gate areas in the tens of um2, buffer gain of
       at least 60 dB.
     - ``peak10k`` with 5 mismatch samples at each corner, ``error_mv`` (row peak_error, -4.6 mV at
       worst). ``make montecarlo``: 49 of 50 samples at tt ran, mean plus 3 sigma of the worst error
       5.34 mV. ``make model-records`` adds 3 times the sigma of each amplitude's error over those
       samples to the largest model error over 1 to 100 kHz at each corner: 12.76 mV at worst, at
       1 kHz and 50 mV at ff_hot (commit a85f12c).
   * - R6
     - In hold the charge gate sat about 20 mV below vdd while the replica gate sat at its source, so at
       ff_hot the charge device leaked 1.55 times the replica.
     - medium
     - The charge gate sits within 2 mV of the replica gate in hold.
     - ``droop`` prints the charge gate below the replica gate while holding at 70 C: 0.47, 0.27 and
       0.83 mV at tt, ss_cold and ff_hot after a 300 mV acquisition. After a 50 mV one, with the hold 50 mV
       above the stopped input, the comparator's sink is partly on and the gap is 36.6, 50.5 and 21.6 mV,
       so the fix holds only for a hold well above the input.
   * - R7
     - Floating test and preset pins leave the decode unknown, can park the part in preset, and draw 4 to
       7 uA of crossover current each.
     - medium
     - Weak pull-downs on test and preset.
     - ``supply`` leaves test and preset open and prints ``idd_ua`` and both pin levels (row
       supply_current). The ``logic`` testbench leaves test and preset undriven with rst low and high,
       the pull-downs modelled as ``tri0`` nets, and counts unknown outputs (row logic_reset, 0).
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
     - ``testpin`` starts with tp at 0 V and prints ``entry_mv``, the hold's change across the entry
       (see R12). The datasheet is not written yet.
   * - R10
     - Every bench read the amplitude as peak to peak, so the hold never went above 0.75 V.
     - high
     - vin = 0.6 V + A sin(2 pi f t) in every bench, so vin spans 0.3 to 0.9 V at 300 mV.
     - Every testbench. The README's figures were rerun.
   * - R11
     - Thin-oxide gate tunnelling of the comparator's sense device and the buffer's input device takes the
       droop to 7.6 mV at ff_hot.
     - high
     - The sense device is 30 um by 1 um in weak inversion, and the buffer's input device 140 um by 5 um
       in weak inversion.
     - ``droop`` prints each block's current into the hold at 70 C (zero-volt sources at the sense port,
       the core's hold port and the buffer's input): at ff_hot after a 300 mV acquisition the sense gate
       draws 1.0 pA, the buffer's gate 5.7 pA and the total is 3.5 pA. Row droop: 0.47, 0.25 and 4.08 mV at
       worst, the last after a 50 mV acquisition, where the buffer's gate pushes 31.3 pA into the hold.
   * - R12 (C1)
     - Entering test read with tp at 0 V pulls out and g down and the hold loses charge, while the test_pin
       row compares tp with the hold after the loss.
     - high
     - S1's PMOS has its n-well on the hold node, so only its guard-side junction sees g and it is reverse
       biased. The well's own junction to the substrate is not in the kit's MOS model, so the kit's deep n-well
       diode stands in for it on the hold node at the drawn area (R34).
     - ``testpin`` prints ``entry_mv`` with tp at 0 V and at 0.9 V, from just before test rises to 60 us
       after: 0.06 mV at worst over the corners (own row test_read_entry, within ±0.5 mV), and the
       test_pin row compares tp with the hold at the same instant. The planted fault s1_well_on_guard
       puts the well back on g and the row catches it (-3.3 mV at ff_hot).
   * - R13 (C2)
     - The first 100 kHz peak, and a reset released at a crest of a running sine, overshoot and the overshoot
       is held.
     - medium
     - A quarter copy of the charge current feeds the comparator's load diode, so the charge current falls
       off before the hold reaches vin, with the Miller capacitor and the copy sized together.
     - ``function`` prints ``error_mv`` for the 100 kHz burst and for the reset released at a crest: +0.53,
       +2.20 and +1.87 mV at 100 kHz, and +2.95, +4.57 and +2.33 mV at the crest at tt, ss_cold and ff_hot
       with the core extracted (+1.47, +4.05 and +3.01 mV with its schematic). Rows function_typical and
       function.
   * - R14 (C3)
     - The buffer's random offset breaks the 2 mV test-pin limit at 3 sigma while test_pin runs without
       mismatch.
     - medium
     - Input pair of 700 um2 a device, mirrors of 500 um2 a device in weak inversion, 1:1 mirrors.
     - ``bufferoffset``, own row buffer_offset with 30 samples at each corner judged as mean ± 3 sigma:
       -1.16 to 1.31 mV at worst, within ±1.8 mV (sigma 0.37 mV).
   * - R15
     - Charge loop phase margin 37.5 degrees at ss_cold at 1.9 uA.
     - medium
     - The charge-current copy of R13 closes a local loop round the comparator, and the hold clamp has no
       path from the mirror node into first, which removed a latched state at high charge current.
     - ``chargeloop`` up to 95% of the source's full current at every corner: 70.1, 76.6 and 60.8 degrees
       at worst, core extracted (row charge_loop, and the same row of signoff/core.toml).
   * - R16
     - Buffer gain 43 dB at ss_cold near 0.9 V.
     - low
     - Self-cascode output stacks with a 400 um by 1.5 um bottom device.
     - ``loop`` prints the DC loop gain at 0.6, 0.75 and 0.9 V: 62.0 dB at worst at ss_cold, 69.3 dB at
       ff_hot. At the hot crossings with a 1.08 V supply it falls to 52 dB at 0.9 V (doc/crossings.rst),
       with the held error and test-pin rows still met there.
   * - R17
     - g jumps by 135 mV for a few ns at each reset edge.
     - low
     - None.
     - The function testbench's ``reset_mv`` at the crossings stays under 0.7 mV (doc/crossings.rst). The
       jump on g itself was not measured again.
   * - R18
     - While holding, the sense device's drain is pulled down and the device sits in triode with an inverted
       channel.
     - high
     - An NMOS follower from vdd, driven by the comparator's output, holds first a Vgs below vdd while the
       output is high.
     - ``droop`` prints the sense device's Vgs and Vds at 70 C after a 300 mV acquisition: Vds 0.20, 0.09
       and 0.30 V at tt, ss_cold and ff_hot with the wider clamp of the comparator's revision, against 0.02 V
       at ss_cold before. The sense gate draws 0.30 pA there.
   * - R19
     - No value of S5 serves while S3 ties g to out in test read.
     - high
     - S1's well on the hold node (R12), so the entry no longer depends on S5.
     - ``testpin``, own row test_read_entry (see R12).
   * - R20
     - The test-pin budget left nothing for S5 and the read, and five samples cannot show 3 sigma.
     - medium
     - Buffer offset under 0.3 mV plus 3 x 0.45 mV, judged by a 30-sample bench.
     - ``bufferoffset`` (see R14). The tester's 100 MOhm across the follower's output resistance moves tp
       by about -0.5 mV, and test_pin reads -0.55 mV at worst.
   * - R21
     - An input pair sized for the offset draws 8 to 15 pA, and weak-inversion headroom at ss_cold is short.
     - medium
     - Input pair with W/L of 28 and its drain near the gate at 0.9 V, PMOS loads in weak inversion.
     - ``droop``: the buffer's gate draws 5.3 pA at 0.9 V at ff_hot but pushes 32 pA into a hold at 0.65 V,
       where its drain sits 0.54 V above the gate. ``loop`` gain at 0.9 V at ss_cold: 62.0 dB.
   * - R22
     - A held overshoot decays only by droop, settling was taken against out at 1 ms, and chargeloop stopped at
       1.9 uA.
     - medium
     - Settling against out's own level at the end of the record (see R29); chargeloop up to 95% of the full
       current it measures.
     - ``step100k``: 7.83, 7.89 and 7.59 us at tt, ss_cold and ff_hot (row settling). ``chargeloop`` prints
       ``full_charge_ua``: 3.35, 3.42 and 3.48 uA.
   * - R23
     - The hold does not follow an amplitude that rises over many periods, or steps up by a few mV without a
       reset, at 100 kHz: it reads 13 to 14.5 mV under the peak, because the comparator cannot turn the
       charge device on within a short crest overdrive.
     - high
     - A small pull-up, a smaller Miller capacitor, a second-stage sink that follows the vin side of the pair
       and a wider clamp on the first stage cut the charge to move before the charge device conducts
       (design notes, with the calculation).
     - ``envelope`` at 100 kHz and 10 kHz (ramps over 20 periods to 300 and 50 mV, steps of 20 and 3 mV
       without reset), own row envelope within ±8.6 mV: -3.02 to +3.26 mV at 100 kHz and +1.59 to +7.83 mV
       at 10 kHz over the corners, core extracted. The 3 mV design target is missed at 10 kHz at ss_cold
       (+4.77 mV) and ff_hot (+7.83 mV) and by 0.26 mV at 100 kHz at ff_hot; the attempts are in the design
       notes. The model's crest transients describe the envelope cases that ``make model-records`` checks (R31).
   * - R24
     - Below 0.1 uA of charge current the charge loop had 9.4 to 42.7 degrees at 1 and 10 nA.
     - medium
     - The locked row judges from 0.1 uA up (R37), and the loop at 1 to 30 nA is shown harmless.
     - ``chargeloop`` prints ``low_current_margin_deg`` at 1, 3, 10 and 30 nA: 20.6 to 61.3 degrees, core
       extracted. ``chargestep`` closes the loop at those currents and steps vin by 1 mV: the hold
       overshoots by 0.47 mV at worst (ff_hot, 1 and 3 nA), own row charge_low_current within 0.5 mV.
   * - R25
     - Operating points found by source stepping leave about 1 pS to ground on every node of the kit's
       compiled devices, so droop at tt and ss_cold, chargeloop at tt and peak10k at tt read false leakage.
     - high
     - Nodesets on the analog nets of every testbench, gmin of 1e-15 S where diodes sit on the hold and in
       the broken-loop decks, and a check after every run.
     - ``scripts/opcheck.py`` runs after every deck testbench and fails a run whose log shows source
       stepping, and the model testbench checks its own runs the same way. droop now reads 0.47, 0.25 and
       4.08 mV at worst against 2.04, 1.72 and 3.80 mV before.
   * - R26
     - The drawing ran unshielded tracks side by side: gate beside lead (20.2 fF), leak beside s1 (3.9 fF),
       so the crest release read +7.9 mV extracted against -1.0 mV schematic and s1 kicked leak below 0 V.
     - high
     - hold, gate, leak and the comparator's first stage are shielded by quiet tracks, and the drawing
       script fails when any other net comes within 0.8 um of them.
     - ``function`` crest release extracted against schematic in the clean-clone run of commit aec6d96: +2.95
       against +1.47, +4.57 against +4.05 and +2.33 against +3.01 mV at tt, ss_cold and ff_hot. ``droop``
       prints ``leak_min_v`` through each reset release: 0.023 V at worst (tt). signoff/core.toml passes DRC
       and LVS.
   * - R27
     - No row bounded the reset level, so the undriven lockout (hold at 0.741 V in reset) was not caught.
     - medium
     - An own row for the reset level, with the lockout fault aimed at it.
     - ``function`` prints ``reset_mv`` (see R38), own row reset_level within ±2 mV: 0.003, 0.066 and
       0.001 mV. The planted fault lockout_undriven fails the row.
   * - R28
     - The interlocks depend on gate delays under skewed pin changes.
     - high
     - Each forbidden pair has an arbiter: a switch claims its grants from its request until it has opened
       again, and starts only when every grant is clear. Each mode is decoded by one gate.
     - ``logic`` changes one, two and three pins with skews of 0 to 12 ns in every order, counts an unknown
       output as closed and drives rst unknown: 0 failures, overlaps, glitches and unknown outputs for
       the RTL, its synthesis and the routed netlist (rows logic_bench, logic_reset, own rows logic_overlaps
       and logic_glitches). The planted fault s3_skips_s1 shows only under skew and fails logic_overlaps.
   * - R29
     - Settling against a second detector hides a fault or a tail that both share.
     - medium
     - Settling against out's own level at the end of the record, with no figure unless out ends within
       15 mV of the input's peak; the second detector is a printed cross-check.
     - ``step100k`` (row settling, 7.62 to 7.93 us), ``tests/test_settling.py`` with a shared creep and a
       dead detector.
   * - R30
     - The flow times the state detectors with twelve pins cut.
     - medium
     - The routed netlist timed as it is, with 40 loop arcs cut by set_disable_timing and the loop check
       kept.
     - ``flow``: slack 0.552 ns slow and 0.200 ns fast (hold, rst to s2); longest paths 4.60 and 1.91 ns,
       from preset or test through S3's and S1's arbiter to S4's driver.
   * - R31
     - The model misses the comparator's large-signal delay and compares unlike things.
     - medium
     - Crest transients on the real hold node give the loop's large-signal response, the noiseless model
       is compared with the noiseless transient, and droop, hold capacitance, noise band and injection
       are each read from a simulation at the corner.
     - ``model`` (row model_agreement: -0.023, -0.039 and -0.016 mV in the release
       run of commit 4b5e52c). ``make model-records`` on commit b69a9d9 set the model beside 42
       whole-circuit runs (1 to 100 kHz, 50 to 300 mV, two envelope cases, three corners): within 2 mV at
       every point, worst -0.73 mV.
   * - R32
     - The part covers about 39,000 um2.
     - medium
     - Later revision of the buffer and the macro.
     - Not covered yet: left to a later revision, as the fix says; no row of the specification bounds the
       area. The control's die is now 32.6 um by 31.2 um (1,018 um2, against 9,025), and the drawn core is
       6752 um2 (signoff/core.toml).
   * - R33
     - The sense device has 0.02 to 0.03 V across it while holding, the buffer's pair and cascode have little
       headroom, and two bias legs drive nothing.
     - low
     - The wider clamp raises the sense device's drain, 10 mV short of 0.1 V at ss_cold, and the unused legs
       are removed. The buffer's headroom at 1.08 V stands, with its cost recorded in the design notes.
     - ``droop`` prints the sense device's Vds (0.09 V at ss_cold, see R18). ``loop`` prints the buffer's
       pair and cascode margins at 0.9 V in: at 1.08 V the pair sits 5 to 18 mV below its saturation
       voltage at every corner. ``supply``: 6.86 uA at tt before the legs were removed and 6.26 uA after,
       with the second cut of the comparator.
   * - R34
     - S1's n-well on the hold has a junction to the substrate that no model carries.
     - low
     - The kit's deep n-well diode stands in for it on the hold, at the drawn 68.4 um2.
     - Every whole-circuit testbench and the model's hold-current deck (0.62 pA at 0.9 V and 70 C).
   * - R35
     - An envelope row at ±15 mV would pass the unchanged design.
     - high
     - The row's limit is 15 - 6.4 = 8.6 mV on nominal runs, with 3 mV as the dynamic term.
     - Own row envelope (see R23).
   * - R36
     - The charge the comparator must move is 26 to 39 times what its pair gives, and each way to close that
       gap has a limit.
     - high
     - The chosen revision is calculated against the factor and its limits before the drawing.
     - Design notes ("Comparator response to a small overdrive"). ``supply`` prints ``idd_running_ua`` with
       a 300 mV, 100 kHz input: 5.58 uA at tt against 6.73 uA idle.
   * - R37
     - 45 degrees from 1 nA conflicts with a faster comparator.
     - high
     - The locked row judges from 0.1 uA up; below it the margins are printed and a transient shows the
       hold's excursion.
     - ``chargeloop`` and ``chargestep`` (see R24).
   * - R38
     - The reset level was read at an undefined instant.
     - high
     - reset_mv is the hold against vcm 1 us before rst falls in the crest-release reset, with out beside
       it.
     - ``function`` prints ``reset_mv`` and ``reset_out_mv`` (0.04, 0.14 and 0.02 mV); row reset_level.
   * - R39
     - The interlock rule named no pairs and could not be met as written.
     - high
     - The five pairs listed, skews in ns, rst unknown handled.
     - ``logic`` (see R28). The largest skew, 12 ns, covers the 4.6 ns longest routed path at the slow
       corner, an opening driver and the 5 ns pin edge.
   * - R43
     - A 50 mV crest release at ss, 1.32 V, 0 C held +31.5 mV.
     - high
     - First stage held at its hold level through reset, and a 16 um source.
     - ``function``, crest releases at both supplies: +0.10 to +4.84 mV (commit 58e2d4f).
   * - F1
     - In reset the circuit drew 9.49 uA at tt: the first-stage hold sink fought the load mirror.
     - high
     - A switch on s1b turns the loads off; the sink is one tail current.
     - ``supply``, ``idd_ua`` in reset: 6.18 uA (commit 58e2d4f).

Of the smaller findings of the review of the built detector, ``scripts/settling.py`` and ``scripts/inl.py``
reject NaN and infinite samples, with tests; the noise-bias test checks a known answer worked out in its
comments; the control-netlist test fails when the kit is missing; ``model/decks/hold_current.sp`` joins g to
out through S3 from the switches' netlist; the droop plot keeps the sign and marks which hold each point is;
the test-read plot has a panel of the hold minus its target in mV; the layout plot has a scale bar and block
names; the planted faults are counted as six; and the README, the datasheet, this review and the crossings
record name the run that made each figure.
