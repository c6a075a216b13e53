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
transconductor, so the current tapers off as the hold nears the input. The comparator's second stage has a small
pull-up and a sink that follows the current of the pair's vin side, so the sink is off while holding and the
charge gate starts towards turn-on as vin nears the hold. The hold then follows an amplitude that rises over
many periods, or steps up by a few mV without a reset, at 100 kHz. An off replica of the charge device cancels its leakage through an hv NMOS mirror.
A current-mirror OTA buffers the hold into the 2 pF ADC load. No error is trimmed.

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

Reset dominates, so test and preset may be unknown while rst is high. The control logic is break-before-make:
S3 never conducts together with S1, S2 or S4, and S4 never with S2 or S5, in either half of any switch. The
logic has no clock.

Timing
~~~~~~

.. list-table::
   :header-rows: 1

   * - Step
     - Requirement
   * - reset
     - rst high for at least 100 us. From a 0.9 V hold, out is then 0.12 to 0.51 mV above vcm over the
       corners.
   * - acquire
     - rst low with the input present. The first crest is held, and after a step from 50 to 300 mV at
       100 kHz out settles within 2 mV in under 8 us.
   * - read by the ADC
     - any time after the crest. The hold droops by less than 5 mV in 1 ms at 70 C.
   * - test read
     - test high with preset low. Entering it moves the hold by less than 0.5 mV for any tp level from 0 to
       0.9 V, so the tester needs no precharge. tp is read after 250 us, when the buffer has charged the
       tester's 50 pF.
   * - preset
     - test and preset high for 1 ms, with tp forced at 0.6 to 0.9 V through 50 Ohm or less. 290 us after
       preset falls the hold is within 0.15 mV of the forced level at tt and ss_cold. At ff_hot a preset
       to 0.6 V has risen by 1.9 mV by then, from the current into the hold at 70 C.

Electrical characteristics
--------------------------

Every figure below comes from ``make test`` in a clean clone of commit aec6d96 (``signoff run
signoff/itapek.toml``, SIGNOFF PASS), unless the text names another run. Extracted means the core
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
     - +3.12
     - +6.06
     - +3.79
     - extracted
   * - Held error of the whole circuit, worst of 300 mV at 100 kHz, 50 mV at 10 kHz and a reset released at
       a crest (mV)
     - within ±15
     - +2.95
     - +4.57
     - +3.92
     - extracted
   * - Held error after amplitudes that rise over 20 periods or step up by 20 or 3 mV without reset, ending at
       300 and 50 mV, at 100 kHz and 10 kHz, worst (mV)
     - within ±8.6
     - -3.02
     - +4.78
     - +7.83
     - extracted
   * - Hold against vcm 1 us before the end of a reset with a 300 mV input running (mV)
     - within ±2
     - +0.003
     - +0.066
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
     - 7.83
     - 7.89
     - 7.59
     - extracted
   * - Buffer phase margin into 2 pF, worst of three levels (deg)
     - 55 or more
     - 68.7
     - 70.8
     - 66.2
     - schematic
   * - Charge loop phase margin, 0.1 uA to 95% of the full charge current (deg)
     - 45 or more
     - 70.1
     - 76.6
     - 60.8
     - extracted
   * - Hold overshoot after a 1 mV step of vin, charge current held at 1 to 30 nA (mV)
     - 0.5 or less
     - 0.42
     - 0.34
     - 0.47
     - extracted
   * - Full charge current (uA)
     - 
     - 3.35
     - 3.42
     - 3.48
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
     - 6.72
     - 
     - 
     - extracted
   * - Supply current with a 300 mV, 100 kHz input running (uA)
     - 
     - 5.58
     - 
     - 
     - extracted
   * - Peak error at 1 kHz, 50 and 300 mV, stretch (mV)
     - within ±15
     - +1.68
     - +4.88
     - +12.92
     - extracted
   * - Model against the transistors, error at 200 mV and 10 kHz (mV)
     - within ±2
     - -0.25
     - -0.29
     - -0.33
     - model and extracted

The errors are positive at 10 kHz and below, because the comparator's sink starts the charge gate towards
turn-on while vin is still just below the hold, and at ff_hot because the buffer's input gate pushes some
31 pA into a hold near 0.65 V at 70 C, which the detector cannot undo between crests. That current sets the
peak error at 1 kHz at ff_hot and the 50 mV envelope cases at 10 kHz there. At 100 kHz the held level sits
within 3.3 mV of the peak at every corner, whether the amplitude comes from a reset, rises over 20 periods or
steps up by 3 or 20 mV. The crest release reads +1.47, +4.05 and +3.01 mV with the core's schematic
(``signoff sim signoff/itapek.toml function --schematic`` on the same commit), within 1.5 mV of the extracted
figures. Below 0.1 uA of charge current the charge loop's margin is 20.6 to 61.3 degrees (printed by the
chargeloop testbench), so the hold overshoot at those currents is given instead.

Model
-----

The model in ``model/`` predicts the held error at out as a sum of terms, each from a block simulation at the
corner: the comparator's trip (the input difference at the middle of its output swing, from a DC sweep of the
core with the hold forced), the charge device's turn-on drive over the comparator's gain, the charge loop's
dynamic error (the loop equation integrated over the sine, with the static charge current against the input
difference and a lag set by the broken loop's phase margin at each current), the injection as the comparator
turns the charge device off, the droop from the hold's net current, the buffer's follower error, and the bias
that noise gives a peak detector. The noise term is an estimate from ``.noise`` of the charge path, integrated
from the signal frequency to the loop's crossover, times the expected maximum of that many independent samples,
since ngspice devices are silent in transient. A current out of the hold acts over the read only, half a period
after the last crest; a current into the hold acts from the first crest, because the detector cannot undo it.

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
     - +0.97
   * - turn-on drive over gain
     - +0.07
     - +0.01
     - +0.30
   * - charge loop, dynamic
     - +0.23
     - +0.13
     - +0.57
   * - injection
     - +0.03
     - +0.05
     - -0.02
   * - droop
     - -0.02
     - -0.01
     - +0.16
   * - buffer
     - -0.01
     - +0.01
     - -0.02
   * - noise bias (estimate from .noise)
     - +0.06
     - +0.05
     - +0.06
   * - model, total
     - +1.74
     - +1.74
     - +2.03
   * - transistors, extracted core
     - +1.99
     - +2.03
     - +2.36
   * - agreement (row model_agreement, limit ±2)
     - -0.25
     - -0.29
     - -0.33

The terms come from ``make test`` on commit aec6d96, with the revised comparator. Its gain at the trip is 58.8,
59.3 and 53.2 dB. The model reads 0.25 to 0.33 mV below the transistors at every corner. The model has no
large-signal term for the comparator, so it does not describe the envelope cases. That model has since been
replaced by one built on crest transients of the analog blocks, whose agreement (-0.02 to -0.04 mV) and
records against 42 transistor runs are given in the design notes ("Model against the transistors") and are not
yet in this table.

Records from the model
~~~~~~~~~~~~~~~~~~~~~~

``make model-records`` on commit a85f12c, before the comparator's revision, ran the model testbench at the three corners and evaluated the model
over 1, 2, 5, 10, 20, 50 and 100 kHz and 50 to 300 mV in 50 mV steps (three periods from reset each), its
droop from 0 to 70 C, and the 3 sigma error.

.. list-table::
   :header-rows: 1

   * - Record
     - tt
     - ss_cold
     - ff_hot
   * - Model error over 1 to 100 kHz and 50 to 300 mV (mV)
     - -2.67 to -0.90
     - -3.19 to -1.25
     - -2.94 to +9.11
   * - Model droop over 1 ms at 70 C, hold at 0.65 V and 0.9 V (mV)
     - +0.01, -0.59
     - -0.11, -0.30
     - +4.21, -0.87
   * - Largest model error plus 3 sigma of the mismatch error (mV)
     - 6.29
     - 6.81
     - 12.76

The largest model error is at 1 kHz and 50 mV at ff_hot, where the hold's net current of some 32 pA into the
node acts over 2.5 ms (the peak1k testbench gives +8.0 mV there). At 100 kHz and 300 mV the model gives -2.23 mV
at tt against -3.12 mV for the first crest of the function testbench (10 periods), so the model's dynamic term
is about 0.9 mV short at the highest input slope.

The mismatch sigma of the error at each amplitude, 1.21 to 1.22 mV, comes from the 49 samples that ran of
``make montecarlo`` at tt on commit 3d321ab, which had the earlier hand-written control netlist; sample 28
stopped with a time step too small and gave no figure. The same sigma is applied at every corner, because the
mismatch run covers tt only. Every bound is within the ±15 mV of the peak error.

The model's droop is the hold's net DC current at each temperature over 1 ms. The droop testbench on that
commit read 2.04 mV at tt and 1.72 mV at ss_cold, more than the model's DC current gave, because those runs found
their operating point by source stepping, which leaves false leakage in the transient. With direct operating
points the testbench reads 0.47 and 0.25 mV on commit aec6d96. At ff_hot the testbench's 4.08 mV and the model's
4.21 mV on commit a85f12c for the 50 mV hold agree in sign and size. These records were not made again for the
revised comparator.

Typical curves
--------------

The curves are drawn by ``doc/plots.py`` (``make datasheet-plots``) from the values of the
``make test`` run on commit a85f12c and the ``make model-records`` run on the same commit, before the
comparator's revision, and were not drawn again for it. The test-read curve
reruns that run's testpin deck at tt with its waveforms written out. The layout picture is drawn by
``layout/plot.py`` (``make plot``).

.. figure:: error_amplitude.png

   Held error at out against amplitude at 10 kHz, five mismatch samples at each corner, core extracted.

.. figure:: droop.png

   Droop over 1 ms against temperature from the model at each corner, for holds at 0.65 and 0.9 V, with the
   droop testbench at 70 C as dots.

.. figure:: model_error_map.png

   The model's held error over frequency and amplitude at each corner.

.. figure:: test_read_preset.png

   Test read entered with tp discharged and with tp at 0.9 V, then a preset to 0.9 V and one to 0.6 V, at tt.

.. figure:: core_layout.png

   The drawn core: comparator, charge-current source, charge device with its replica, cascode and mirror,
   lockout and S1, 6752 um2 (``make plot`` on commit aec6d96).

Control logic
-------------

The control logic is ``rtl/control.sv``. Each switch request waits for the state detectors of the switches that
it must not overlap, and a switch counts as open only when both of its gates are off. The drivers and the state
detectors are modules that are kept whole through synthesis, because synthesis otherwise removes every
interlock as redundant in the steady state. ``flow/run.py`` takes the RTL through the kit's stock OpenROAD flow
to a routed 60 um by 60 um core, and ``scripts/control_netlist.py`` writes ``spice/control.spice`` from the
routed netlist with the two hv pull-downs on each of test and preset. Every whole-circuit row simulates that
netlist, and the flow testbench fails if the committed netlist differs from the one the flow gives.

The logic has no clock. A 20 ns virtual clock times the decode from rst, test and preset to the switch lines
with a 5% derate, and the interlock loops are opened at the state detectors' inputs, so the waits are untimed.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Result
   * - Mismatches against the mode table and overlaps, RTL, its synthesis and the routed netlist with 8 seeds
       of cell delays each, every transition between the 8 input states
     - 0
     - 0
   * - Unknown outputs with rst high and test and preset unknown, and with test and preset undriven
     - 0
     - 0
   * - Routing DRC and antenna violations
     - 0
     - 0
   * - Worst slack at the slow corner (1.08 V, 125 C), 5% derate (ns)
     - 0 or more
     - 0.543 (hold; setup 18.0)
   * - Worst slack at the fast corner (1.32 V, -40 C), 5% derate (ns)
     - 0 or more
     - 0.211 (hold; setup 19.0)
