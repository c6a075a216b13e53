Design notes
============

Each entry is a design failure met while building the first cut, with its cause and the fix.

Pull-downs on test and preset
-----------------------------

The first pull-downs were sixteen lv NMOS of 0.15 um by 50 um in series on each pin. Their 120 um2 of thin
gate oxide at vdd tunnels enough current to lift an undriven pin to 0.30 V at tt and 0.68 V at ff_hot, so the
idle current of control rose to 146 nA at tt and 575 nA at ff_hot, with 90 uA of crossover at ff_hot. The
pull-downs are now two sg13_hv NMOS of 0.3 um by 88 um in series. The thick oxide has no gate tunnelling, and
the pin current is 11 nA at ss_cold, 25 nA at tt and 44 nA at ff_hot (control block testbench, pin at vdd).

Overlap of S3 and S4
--------------------

In the first decode S3 waited only for S1 and S2, so at ff_hot S3 and S4 were on together for 43 ps when
preset ended, which joins the buffer output to the tester. The gate of S3 now also takes s4.

Buffer gain and stability
-------------------------

Plain 1:2 PMOS mirrors gave only 47 to 53 dB of open-loop gain at tt, so the mirrors are self-cascode pairs (8
um by 4 um over 16 um by 1 um). Lengthening the mirrors to 8 um instead cost the phase margin (17 degrees).
Without compensation the margin was 37 to 45 degrees near 1 MHz, and a 4.5 pF cap_cmim on out sets it to 69 to
76 degrees at about 0.35 MHz. The gain is still under 60 dB at ss_cold near 0.9 V (43 dB), where the output
PMOS has only 0.18 V across it.

Comparator ripple and clamps
----------------------------

With a 4 um by 10 um input pair the hold followed vin by 14 mV peak to peak, because in the trough the sense
device went into reverse triode and its channel charge coupled onto hold. Stronger clamps (4 um by 2 um, bulk
on source) and a 2 um by 5 um pair bring the ripple to 0.3 to 2.9 mV. A plain Miller capacitor left almost no
phase margin, because the hold capacitor already integrates, so a series rhigh places a zero below the
crossover.

Amplitude read as peak to peak
------------------------------

The first benches drove vin as 0.6 V plus half the amplitude, so a 300 mV input swung only from 0.45 to 0.75 V
and the hold never went above 0.75 V. Every bench now drives 0.6 V + A sin(2 pi f t) with A the amplitude, so
vin spans 0.3 to 0.9 V at 300 mV, and every figure in the README was rerun.

Overshoot after a reset released at a crest
-------------------------------------------

With a 300 mV, 10 kHz sine running through a reset released at its crest, the hold starts 0.3 V under vin and
charges at the full charge current. The comparator turns off only after its first stage has slewed back
through the Miller capacitor, and by then the hold has passed vin. The function testbench read +35.1 mV at tt.
A short release test of the whole circuit (hold released from 0.6 V with vin at 0.9 V) gave +36.9 mV at tt,
+33.7 mV at ss_cold and +51.3 mV at ff_hot.

In the short release test at tt, smaller Miller capacitors made it worse (+67 mV with a quarter of the area),
a smaller charge current did not help (+39 mV with 10 um instead of 16 um of source width), and a stronger
gate clamp did not help either (+38 mV). A larger Miller capacitor cut the overshoot (56 um square: -0.9 mV at
tt) but then the comparator turned on too late near each 100 kHz crest, and the function testbench's 300 mV,
100 kHz reading fell to -27.5 mV at tt.

The fix is an hv PMOS beside the charge device, on its gate and source, at a quarter of its width, whose drain
feeds the comparator's load diode. While charging, that copy of the charge current is taken from the mirrored
load current, so the comparator and the charge device act as a transconductor and the charge current falls off
before the hold reaches vin. In hold the copy is off like the charge device. The function testbench now reads
-2.6, +1.0 and +6.1 mV at tt, -8.6, +1.0 and +0.3 mV at ss_cold, and +3.8, -0.4 and +8.8 mV at ff_hot (300 mV
at 100 kHz, 50 mV at 10 kHz, release at a crest). A half copy stops too early (-19.3 mV at 100 kHz at tt,
-25.5 mV at ss_cold), and a sixth overshot by 72.2 mV at ff_hot, so the quarter sits between two failures. The
charge loop's phase margin rose to 71.8, 78.6 and 60.1 degrees at tt, ss_cold and ff_hot.

The hold under a running 100 kHz input
--------------------------------------

With the 300 mV, 100 kHz sine left running, the hold settles 8 to 15 mV under the peak and then droops between
crests: at 1 ms it is 11.1 mV under at tt, 16.9 mV at ss_cold and 4.9 mV at ff_hot (step100k, error_end_mv).
Near a 100 kHz crest vin stays within 8 mV of its peak for under 0.8 us, shorter than the comparator needs to
turn the charge device on from a small overdrive, so later crests no longer top the hold up. This is also why
settling misses its limit. It is not mended yet.

Droop from gate tunnelling
--------------------------

The droop testbench splits the current into the hold node by device at the end of each 1 ms hold at 70 C. With
the hold at 0.89 V at ff_hot, the comparator's sense gate draws 21.9 pA and the buffer's input gate 47.3 pA,
while the charge device (+3.55 pA) and the compensating sink (-3.67 pA) cancel to 0.1 pA and S1 draws 0.02 pA.
The droop is 7.57 mV against 5 mV. While holding, the sense device sits at Vgs 0.34 V and Vds 0.19 V with the
whole tail current. The two gates draw 2.2 and 1.3 pA per um2, the level of an inverted channel rather than of
weak inversion. It is not mended yet.

Test-read entry with a discharged tester
----------------------------------------

Entering test read with tp at 0 V pulls out, and with S3 closed also g and S1's well, down towards 0 V while
the tester's 50 pF charges. The hold moves by -9.9 mV at tt, -1.3 mV at ss_cold and -38.6 mV at ff_hot from
0.8 V (testpin, entry_mv). The loss through S1's hold-side junction was not split out. The test_pin row still
passes because it compares tp with the hold after the loss. It is not mended yet.

Operating point of the mismatch samples
---------------------------------------

In the clean-clone `signoff run`, the operating point of four of the five tt samples of peak10k failed gmin
stepping. Three converged by source stepping and sample 4 only by ngspice's transient operating point, which
signoff notes. The bench starts with rst high, which fixes every output of control, and 20 us of reset
bring the hold to the common mode before the first burst. Sample 4 is also the worst sample at ss_cold and
ff_hot, where its operating point converged by gmin stepping, so its error of -4.79 mV at tt is put down to
its mismatch. The convergence itself is not mended.
