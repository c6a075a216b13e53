Itapek peak detector
====================

Itapek is a low-leakage peak detector for a battery-free RFID sensor tag on IHP SG13G2. It turns a sine of
50 to 300 mV amplitude at 1 to 100 kHz on a 600 mV common mode into a held DC level for the tag's ADC, over a
1.08 to 1.32 V supply and 0 to 70 C. The amplitude is the sine's peak, so at 300 mV vin swings from 0.3 to
0.9 V and the held level is 0.9 V. A test mode lets the production tester read the held level on a pin and
preset it through the same pin.

A continuous-time comparator gates an sg13_hv PMOS charge device onto a 10 pF hold capacitor, and the
comparator's inverting input senses the hold, so the hold charges up to the input's crest and then stops. A
quarter copy of the charge current in the comparator's load diode turns comparator and charge device into a
transconductor, so the current tapers off as the hold nears the input. The comparator's second stage has a
small pull-up and a sink that follows the current of the pair's vin side, so the sink is off while holding and
the charge gate starts towards turn-on as vin nears the hold. The hold then follows an amplitude that rises
over many periods, or steps up by a few mV without a reset, at 100 kHz. While S1 is closed the lockout holds the
charge gate at vdd and the comparator's first stage at its hold level, so a reset released at any phase of the
input starts like a crest in normal operation, and the charge-current source, which saturates at 4.3 uA, keeps
the first burst near the loop's own current. An off replica of the charge device
cancels its leakage through an hv NMOS mirror. A current-mirror OTA buffers the hold into the 2 pF ADC load.
No error is trimmed.

Block diagram
-------------

::

                +------------+  gate   +------------------+  hold   +--------+
      vin ----->| comparator |-------->| charge device,   |----+--->| buffer |---+---> out (2 pF)
      sense --->|            |         | replica, mirror  |    |    +----^---+   |
                +------------+         +------------------+  10 pF       +-------+
                                                              |  S1 (hv)         |
                                                              +---o/o--+ g       |
                                                                       +--S3----- out
                                                                       +--S2----- vcm
                                                                       +--S4----- tp --S5-- out

      sense is tied to hold
      iref --> bias --> every block          rst test preset --> control --> S1 to S5

S1 joins the hold to the guard node g, which S3 ties to the buffer output while holding, so S1 sees only the
buffer's offset across it. S2, S4 and S5 reach g or out from vcm and tp.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Range
     - Notes
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V
     -
   * - vin
     - input
     - 0.6 V + A sin(2 pi f t), A = 50 to 300 mV, f = 1 to 100 kHz
     - characterised through 10 kOhm
   * - vcm
     - input
     - 0.6 V
     - the reset level, characterised through 1 kOhm
   * - iref
     - input
     - 0.5 uA into the pin
     - bias reference
   * - rst, test, preset
     - input
     - CMOS levels of vdd
     - test and preset have pull-downs of 11 to 45 nA, so undriven pins give normal mode
   * - out
     - output
     - 0.6 to 0.9 V
     - into the ADC's 2 pF
   * - tp
     - inout
     - 0 to 0.9 V; 0.6 to 0.9 V when forced for preset
     - tester: 100 MOhm and 50 pF, forced through 50 Ohm

Modes
-----

.. list-table::
   :header-rows: 1

   * - rst
     - test
     - preset
     - Closed
     - Mode
   * - 1
     - x
     - x
     - S1, S2
     - reset: the hold is brought to vcm and the charge device is locked out
   * - 0
     - 0
     - x
     - S3
     - normal: the hold follows the input's crest and out holds it
   * - 0
     - 1
     - 0
     - S3, S5
     - test read: the buffer drives tp
   * - 0
     - 1
     - 1
     - S1, S4
     - preset: the tester's level on tp reaches the hold; the charge device is locked out

Reset dominates, so test and preset may be unknown while rst is high. The control logic is break-before-make
for the pairs S1 and S3, S2 and S3, S3 and S4, S2 and S4, and S4 and S5, as far as the logic bench shows (see
Control logic). The logic has no clock.

Timing
~~~~~~

.. list-table::
   :header-rows: 1

   * - Step
     - Requirement
   * - reset
     - rst high for at least 100 us. With a 300 mV input running, out stands +0.04,
       +0.13 and +0.02 mV from vcm 1 us before rst falls, at tt, ss_cold and
       ff_hot, and +0.04, +0.08 and +0.02 mV at the other end of the supply.
   * - acquire
     - rst low with the input present, at any phase of it. The first crest is held, and after a step from 50 to
       300 mV at 100 kHz out settles within 2 mV of its final level in 7.94 us or less.
   * - read by the ADC
     - any time after the crest. The hold droops by less than 5 mV in 1 ms at 70 C.
   * - test read
     - test high with preset low. Entering it moves the hold by less than 0.5 mV for any tp level from 0 to
       0.9 V, so the tester needs no precharge. tp is read after 250 us, when the buffer has charged the
       tester's 50 pF.
   * - preset
     - test and preset high for 1 ms, with tp forced at 0.6 to 0.9 V through 50 Ohm or less. 290 us after
       preset falls, the hold stands -0.22, -0.15 and -0.05 mV from
       a forced 0.9 V and +1.88, +1.77 and +4.81 mV from a
       forced 0.6 V at tt, ss_cold and ff_hot; at ff_hot the current into the hold at 70 C lifts the 0.6 V
       preset.

Electrical characteristics
--------------------------

Every figure below comes from the release run of commit 58e2d4f (``signoff run signoff/itapek.toml
--release``, SIGNOFF PASS itapek), unless the text names another run. Extracted means the core
(comparator, charge path, replica, mirror, lockout and S1) simulated from its drawn and extracted layout, with
bias, buffer, switches and control from their netlists; signoff labels such rows "met on the schematic"
because those four blocks are not drawn. Corners are tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, 0 C, passives wcs)
and ff_hot (ff, 1.32 V, 70 C, passives bcs).

.. list-table::
   :header-rows: 1
   :widths: 30 12 10 10 10 14

   * - Parameter
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Netlist
   * - Peak error, 50 to 300 mV at 10 kHz, worst of 5 mismatch samples (mV)
     - within ±15
     - +2.41
     - +5.35
     - +2.91
     - extracted
   * - Held error of the whole circuit, worst of 300 mV at 100 kHz, 50 mV at 10 kHz after a reset, and
       resets released at crests of 50 and 300 mV at 10 kHz at both ends of the supply (mV)
     - within ±15
     - +3.24
     - +2.69
     - +4.84
     - extracted
   * - Held error after amplitudes that rise over 20 periods or step up by 20 or 3 mV without reset, ending at
       300 and 50 mV, at 100 kHz and 10 kHz, worst (mV)
     - within ±8.6
     - -3.10
     - +4.77
     - +7.58
     - extracted
   * - Hold against vcm 1 us before the end of a reset with a 300 mV input running, at both ends of the supply
       (mV)
     - within ±2
     - +0.003
     - +0.064
     - +0.001
     - extracted
   * - Integral nonlinearity, 50 to 300 mV (mV)
     - 3 or less
     - 0.03
     - 1.19
     - 0.09
     - extracted
   * - Droop over 1 ms at 70 C, worst of a 300 mV and a 50 mV hold (mV)
     - 5 or less
     - 0.47
     - 0.25
     - 4.08
     - extracted
   * - Settling within 2 mV of out's own final level after a step from 50 to 300 mV at 100 kHz (us)
     - 200 or less
     - 7.87
     - 7.94
     - 7.61
     - extracted
   * - Buffer phase margin into 2 pF, worst of three levels (deg)
     - 55 or more
     - 68.7
     - 70.8
     - 66.2
     - schematic
   * - Charge loop phase margin, 0.1 uA to 95% of the full charge current (deg)
     - 45 or more
     - 70.2
     - 76.6
     - 61.1
     - extracted
   * - Hold overshoot after a 1 mV step of vin, charge current held at 1 to 30 nA (mV)
     - 0.5 or less
     - 0.43
     - 0.34
     - 0.47
     - extracted
   * - Full charge current (uA)
     - 
     - 2.58
     - 2.60
     - 2.67
     - extracted
   * - Test-pin reading against the hold (mV)
     - within ±2
     - -0.49
     - -0.49
     - -0.56
     - extracted
   * - Hold change across a test-read entry, tp at 0 V and 0.9 V (mV)
     - within ±0.5
     - -0.04
     - -0.02
     - +0.06
     - extracted
   * - Buffer offset as a follower, mean ± 3 sigma of 30 samples (mV)
     - within ±1.8
     - -1.15 to +0.90
     - -1.18 to +0.95
     - -1.18 to +0.93
     - schematic
   * - Supply current, idle in normal mode, reference included (uA)
     - 8 or less
     - 6.73
     - 
     - 
     - extracted
   * - Supply current with a 300 mV, 100 kHz input running (uA)
     - 
     - 5.58
     - 
     - 
     - extracted
   * - Supply current in reset, rst high with a 300 mV, 100 kHz input running, reference included (uA)
     - 8 or less
     - 6.18
     - 
     - 
     - extracted
   * - Peak error at 1 kHz, 50 and 300 mV, stretch (mV)
     - within ±15
     - +1.67
     - +4.88
     - +12.69
     - extracted
   * - Model against the transistors, error at 200 mV and 10 kHz (mV)
     - within ±2
     - -0.017
     - -0.027
     - -0.027
     - model and extracted

The errors are positive at 10 kHz and below, because the comparator's sink starts the charge gate towards
turn-on while vin is still just below the hold, and at ff_hot because the buffer's input gate pushes some 31
pA into a hold near 0.65 V at 70 C, which the detector cannot undo between crests. That current sets the peak
error at 1 kHz at ff_hot and the 50 mV envelope cases at 10 kHz there. At 100 kHz the held level sits within
3.10 mV of the peak at every corner, whether the amplitude comes from a reset, rises over 20 periods or steps
up by 3 or 20 mV. A reset released at a crest of 50 or 300 mV at 10 kHz holds +0.10 to +4.84 mV at the three
corners at both ends of the supply, the worst being 300 mV at ff_hot's process and temperature at 1.08 V.
Below 0.1 uA of charge current the charge loop's margin is 20.6 to 61.3 degrees (printed by the chargeloop
testbench), so the hold overshoot at those currents is given instead. In reset the whole circuit draws 6.18 uA
at tt, less than the 6.73 uA idle after a reset: while S1 is closed a switch holds the comparator's loads off,
and a sink of one tail current keeps its first stage at its hold level.

Model
-----

The model in ``model/`` predicts the held error at out crest by crest, with every parameter taken from a
simulation at the corner:

* the comparator's trip and the charge device's turn-on drive over the comparator's gain, from a DC sweep of
  the core with the hold forced;
* the charge loop's large-signal response, from crest transients of the analog blocks on the real hold node
  (bias, core, buffer and switches with the hold capacitor, S1's well junction and the top-level wire loads;
  the switch lines driven as in normal mode). One transient runs from a reset through the first crest, and
  seven start with the hold 20 mV below to 10 mV above the crest. Together they give the hold after the first
  crest, the delay from vin's crest until the charge device is off, the charge current at the crest, and the
  map F(x) from the hold's distance to one crest to its distance after it. A crest tops the hold up to a level
  unless the hold already stands above it, so the same map covers a reset, an amplitude that rises over many
  crests and a small step up without a reset;
* the injection as the charge device turns off, from a deck in which a current sink keeps the charge device on
  at 1 to 30 nA until vin falls, read at the crest current;
* the droop from the hold's net current, measured with S3 from the switches' netlist, acting over each
  half period in which the hold is not topped up;
* the hold capacitance, measured at the node by an AC run at 10 kHz (10.97, 11.97 and 9.98 pF at 0.8 V at tt,
  ss_cold and ff_hot, against the capacitor's 10 pF);
* the buffer's follower error at the crest level.

The model's total is the noiseless error that a transient gives, and it is compared with a noiseless transient
of the whole circuit. The noise bias is printed apart as an estimate, because ngspice devices are silent in
transient: the comparator's input noise from ``.noise`` integrated from the signal frequency to the loop's
crossover at the crest current, times the expected maximum of the independent samples that fall near the crests.

Terms at 200 mV and 10 kHz, three periods from reset, read half a period after the last crest (mV):

.. list-table::
   :header-rows: 1

   * - Term
     - tt
     - ss_cold
     - ff_hot
   * - comparator trip
     - +1.39
     - +1.50
     - +0.73
   * - turn-on drive over gain
     - +0.07
     - +0.01
     - +0.30
   * - charge loop, large-signal (crest transients)
     - +0.59
     - +0.47
     - +0.95
   * - injection
     - +0.02
     - +0.05
     - -0.02
   * - droop
     - -0.09
     - -0.03
     - +0.15
   * - buffer
     - -0.01
     - +0.01
     - -0.02
   * - model, total (noiseless)
     - +1.97
     - +2.00
     - +2.08
   * - transistors, noiseless transient, extracted core
     - +1.99
     - +2.03
     - +2.11
   * - agreement (row model_agreement, limit ±2)
     - -0.017
     - -0.027
     - -0.027

The terms come from the model testbench of the release run of commit 58e2d4f. The comparator's gain at the
trip is 58.8, 59.3 and 53.2 dB, the hold capacitance measured at the node 10.97, 11.97 and 9.98 pF, and the
charge device turns off 0.85, 0.81 and 0.93 us after vin's crest. The noise estimate, printed apart, is 23.3,
21.9 and 26.1 uV rms at the comparator's input over the loop's bandwidth at the crest current.

Records from the model
~~~~~~~~~~~~~~~~~~~~~~

``make model-records`` ran the model testbench at the three corners, set the model beside whole-circuit runs
(noiseless transients, core extracted) at 1, 10, 30 and 100 kHz at 50, 150 and 300 mV and two envelope cases
at each corner, evaluated the model over 1, 2, 5, 10, 20, 50 and 100 kHz and 50 to 300 mV in 50 mV steps (three
periods from reset each), its droop from 0 to 70 C, and the 3 sigma error with the spread of ``make
montecarlo`` on commit 58e2d4f. Its tt and ff_hot runs are from commit dcb0221 and its ss_cold run from commit
b3bab46; the circuit is that of commit 58e2d4f in both, and the two differ only in the nodesets of the model's
decks (design notes, "Supply current in reset"). In that mismatch run of peak10k at tt all 50 samples ran; the
worst error per sample has a mean of +2.13 mV and a sigma of 0.95 mV, and the worst of all is +4.24 mV (sample
20).

Model and transistors agree within 2 mV at all 42 points. The largest difference is -0.95 mV (ff_hot, 150 mV,
100 kHz: model +2.07 mV, transistors +3.02 mV), and the next -0.71 mV (ss_cold, 50 mV, 100 kHz). The largest
error is at 1 kHz and 50 mV at ff_hot: +12.42 mV from the model and +12.69 mV from the transistors.

.. list-table::
   :header-rows: 1

   * - Record
     - tt
     - ss_cold
     - ff_hot
   * - Model error over 1 to 100 kHz and 50 to 300 mV, noiseless (mV)
     - +0.38 to +2.75
     - +0.63 to +4.92
     - +0.96 to +12.42
   * - Model droop over 1 ms, worst from 0 to 70 C (mV)
     - -0.58
     - -0.26
     - +4.10
   * - Largest model error plus 3 sigma of the mismatch error, worst amplitude (mV)
     - 6.07 (300 mV)
     - 8.25 (300 mV)
     - 15.76 (50 mV)

The mismatch sigma, 1.108 to 1.114 mV at each amplitude, comes from the 50 samples of ``make montecarlo`` at
tt and is applied at every corner, because the mismatch run covers tt only. At ff_hot the bound exceeds ±15 mV
for 50 mV (15.76 mV, at 1 kHz); at 100 mV it is 12.98 mV. The current into the hold at 70 C, some 31 pA from
the buffer's input gate near 0.65 V, acts over the 2.5 ms from the first crest to the read at 1 kHz and sets a
nominal error of +12.7 mV there, to which the mismatch spread at 10 kHz is added. The 1 kHz figure is a
stretch row of the specification, judged on nominal devices (peak_error_1k, +12.69 mV at ff_hot), and no row
or run judges mismatch at 1 kHz, so this bound is an estimate only, recorded here as a finding. Every other
bound is within ±15 mV.

Typical curves
--------------

The curves are drawn by ``doc/plots.py`` (``make datasheet-plots``) from the values of the release run of
commit 58e2d4f and the ``make model-records`` runs named above. The test-read curve reruns that run's
testpin deck at tt with its waveforms written out. The layout picture is drawn by ``layout/plot.py`` (``make
plot``).

.. figure:: error_amplitude.png

   Held error at out against amplitude at 10 kHz, five mismatch samples at each corner, core extracted.

.. figure:: droop.png

   Droop over 1 ms against temperature from the model at each corner, for holds at 0.65 and 0.9 V, signed
   (negative when the hold falls), with the droop testbench at 70 C as marked points for each hold.

.. figure:: model_error_map.png

   The model's held error over frequency and amplitude at each corner.

.. figure:: test_read_preset.png

   Test read entered with tp discharged and with tp at 0.9 V, then a preset to 0.9 V and one to 0.6 V, at tt;
   the lower panel is the hold minus its target, in mV.

.. figure:: core_layout.png

   The drawn core: comparator, charge-current source, charge device with its replica, cascode and mirror,
   lockout and S1, 6614 um2 (``make plot`` on commit 58e2d4f).

Drawn core
----------

``signoff run signoff/core.toml`` checks DRC, LVS and the charge_loop row on the core alone (SIGNOFF PASS core
in the release run of commit 58e2d4f), 6614 um2. The drawing shields hold, the charge gate, leak and the
comparator's first stage between quiet tracks, and the layout script stops when any other net comes within 0.8
um of them. Lead, the comparator's mirror node, is not shielded, because the pair's interleaved drains bring
its drops across those of the first stage; its largest coupling, to the pair's tail, is 2.7 fF in that run's
extraction.

Control logic
-------------

The control logic is ``rtl/control.sv``, 61 standard cells on a 32.6 um by 31.2 um die. Each mode is decoded
by one gate that reads every pin it depends on. Each of the five pairs that must never conduct together (S1
with S3, S2 with S3, S3 with S4, S2 with S4, S4 with S5) has an arbiter of two cross-coupled grant gates. A
switch claims its grants from the moment it is wanted until its driver has opened it again, a grant counts
only while the partner holds none, and a switch starts to close only when every one of its grants is clear.
The driver takes sb low before s rises and s low before sb rises, so a switch whose sb is high is open. The
modules are kept whole through synthesis, each as one cell, and the ports are not buffered, so the claims
read the nets that drive the switches. ``flow/run.py`` takes the RTL through the kit's stock OpenROAD flow
with a grid of its own (Metal1 rails and one Metal4 strap of each supply, in ``flow/pdn.tcl``) in place of the
platform's TopMetal rings and straps, and ``flow/control_netlist.py`` writes ``spice/control.spice`` from the
routed netlist with the two hv pull-downs on each of test and preset. Every whole-circuit row simulates that
netlist, and the flow testbench fails if the committed netlist differs from the one that the flow gives.

The logic bench (``tests/logic/``) simulates the RTL, its synthesis and the routed netlist, the last two in
8 copies each with seeded cell delays of 10 to 100 ps. It changes every one, two and three pins between every
pair of the 8 input states, in every order, with skews from 0 to 12 ns between the pins, against a longest
routed path of 4.6 ns at the slow corner. It counts an unknown output as a closed switch, and it drives rst
unknown from every state, after which the outputs need only become known, with no overlap, once rst is
driven. A glitch is an output change beyond one for each change of its expected level along the modes that the
pins pass through. The logic's claims about the switches go as far as these runs: no pair listed above
conducted together, in either half of a transmission gate, and no output glitched.

The logic has no clock. A 20 ns virtual clock times the pins to the switch lines with a 5% derate. The routed
netlist is timed as it is: 40 arcs that close the arbiters' loops (grant to grant, held to grant, ready, start
and sb back to the claim) are cut by ``set_disable_timing`` in ``flow/control.sdc``, and the flow fails if
OpenSTA would break a loop itself. The longest path runs from preset or test through S3's claim and its grant
against S1, S1's start and driver, then S4's claim, grant against S5, start and driver to s4b: 4.60 ns at the
slow corner and 1.91 ns at the fast one. The shortest, which sets the hold slack, runs from rst through S2's
ready, start and driver to s2.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Result
   * - Mismatches against the mode table, RTL, synthesis and routed netlist (logic_bench)
     - 0
     - 0
   * - Onsets of a forbidden pair conducting together (own row logic_overlaps)
     - 0
     - 0
   * - Glitches along the modes that the pins pass through (own row logic_glitches)
     - 0
     - 0
   * - Unknown outputs once rst is driven, and with test and preset unknown or undriven under reset
       (logic_reset)
     - 0
     - 0
   * - Routing DRC and antenna violations
     - 0
     - 0
   * - Worst slack at the slow corner (1.08 V, 125 C), 5% derate (ns)
     - 0 or more
     - 0.552 (hold; setup 15.40)
   * - Worst slack at the fast corner (1.32 V, -40 C), 5% derate (ns)
     - 0 or more
     - 0.200 (hold; setup 18.09)

Verification
------------

``make test`` runs pytest on the project's measurements (settling, INL, operating-point check, Monte Carlo
summary, model, logic bench, flow and layout scripts), draws the core, and runs ``signoff run`` on
``signoff/core.toml`` (DRC, LVS and the charge loop of the drawn core alone) and on ``signoff/itapek.toml``
(every row of the specification and the project's own rows, at tt, ss_cold and ff_hot, with the core
extracted). CI runs ``bash .ci/run``, which installs what it uses and runs ``make`` and ``make test`` on a
clean clone. Every whole-circuit testbench starts in reset with nodesets on the switch lines and the analog
nets, and every configuration starts the operating point in gmin stepping from those nodesets (noopiter), so
that it converges without source stepping. A run whose log shows source stepping fails
(``scripts/opcheck.py``), because source stepping leaves false leakage in the transient. Each edge of rst, test
and preset in those testbenches carries a breakpoint every 0.25 ns for 30 ns (``benches/pace.inc``),
without which a step across the logic's switching could stop the run (design notes, "Time step at the pin
edges"). The README names the last clean-clone CI run and its time.

Planted faults are patches that a test applies to a copy of the project, and each must fail the row it names:

.. list-table::
   :header-rows: 1

   * - Patch in ``tests/faults/``
     - Slip
     - Caught by
   * - ``s1_well_on_guard.patch``
     - S1's n-well joined to g instead of the hold
     - test_read_entry
   * - ``buffer_mirror_finger.patch``
     - a finger dropped from one output mirror of the buffer
     - buffer_offset
   * - ``preset_over_reset.patch``
     - preset wins over reset in the RTL
     - logic_bench
   * - ``s3_skips_s1.patch``
     - S3's clear against S1 dropped from S3's start, a hazard that shows only with skewed pins
     - logic_overlaps
   * - ``lockout_undriven.patch``
     - the lockout left undriven: the PMOS on the charge gate and the comparator's two lockout inputs
     - reset_level
   * - ``replica_gate_open.patch``
     - the replica's gate left open in the drawing
     - LVS of ``signoff/core.toml``

Records outside CI are made by these targets and are quoted above with the commit that made them:

.. list-table::
   :header-rows: 1

   * - Command
     - What it does
   * - ``make montecarlo``
     - peak10k at tt with 50 mismatch samples, then the spread of the worst error per sample
   * - ``make model-records``
     - the model against whole-circuit runs at 1, 10, 30 and 100 kHz at 50, 150 and 300 mV and two envelope
       cases, its error map over 1 to 100 kHz and 50 to 300 mV, its droop from 0 to 70 C and the 3 sigma error
       with the spread of ``make montecarlo``, at the three corners
   * - ``make crossings``
     - each block's shortest testbench at the five crossings of ``signoff/crossings/``, core extracted
       (``doc/crossings.rst``)
   * - ``make control-netlist``
     - the flow run again, then ``spice/control.spice`` written from its routed netlist
   * - ``make plot``
     - ``doc/core_layout.png`` from the core's GDS
   * - ``make datasheet-plots``
     - the curves of this datasheet from the last ``make test`` and ``make model-records`` (needs matplotlib)
