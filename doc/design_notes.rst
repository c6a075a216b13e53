Design notes
============

Each entry is a design failure met while building the detector, with its cause and the fix.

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
PMOS has only 0.18 V across it. The second buffer (see Buffer offset and area) reaches 62 dB there.

Comparator and charge path, second cut
--------------------------------------

The repairs of the sense device's leakage, the charge loop's stability and the overshoot were sized together
in block decks of the core (the charge loop broken as in chargeloop, the holding operating point at 70 C, and
short transients with the guard driven by a follower), six variants at a time at each corner, before the whole
circuit was run.

The first cut's 2 um by 5 um sense device carried the tail at Vgs 0.48 V with 0.04 V across it, and drew 29.6 pA
from the hold at ff_hot, 70 C. A 30 um by 1 um pair in 5 um fingers runs in weak inversion (Vgs 0.16 V there),
but its drain still followed first down, because the first cut's clamps were PMOS diodes between the mirror node
and first. An NMOS follower from vdd driven by the mirror node kept the drain up, but it also held first so
high that the pull-up could no longer lift the charge gate to the replica's level (24 mV below it). The clamp
is now an NMOS follower from vdd driven by the comparator's output. It acts only while the output is high, in
hold, and there first sits a Vgs below vdd. The sense device then has 0.2 V across it and draws 1.8 pA, and the
charge gate sits 1.85 mV below the replica's gate (droop testbench, ff_hot, 70 C).

The chargeloop testbench, stepped to 80% and 95% of the source's full current, found no crossover on the first
cut. Its operating points had a second state: with a 2 uA sink at tt the hold sat at 1.06 V against 0.75 V on
vin with the charge gate at 0.24 V. The quarter copy of the charge current lifted the comparator's mirror node,
the clamp from the mirror node to first passed the excess into first, and first held the charge device on.
The revised clamp has no path from the mirror node into first. A second state of the same kind appeared at
ff_hot in the block decks: at the current limit the source node sagged to 1.02 V, below the mirror node at
1.04 V, so the copy lost its drain voltage, the charge gate wound down to 0.03 V and the full current read
10.4 uA. The copy's source and well are now on vdd. chargeloop finds 66.9, 72.9 and 55.6 degrees as the worst of
its five currents at tt, ss_cold and ff_hot (schematic).

The Miller capacitor, its zero resistor and the copy's width set the overshoot. With the first stage in weak
inversion a smaller Miller capacitor let the crest release overshoot: 10 um square with 912 um of rhigh gave
+12.8 mV at tt and +39.9 mV at ff_hot, and 7 um square +54 and +98 mV (block transients). 14 um square with 456 um of rhigh
and a quarter copy held the crest release to +0.03, -1.07 and +3.27 mV at tt, ss_cold and ff_hot with the
copy's source on the source node, and to -1.37, -2.30 and +2.02 mV with it on vdd. A copy of a third instead
of a quarter moved the crest release at ss_cold to -3.4 mV. The first cut's gate clamp (an hv PMOS diode from
the charge gate to the source node) was dropped, because the copy on vdd already stops the gate winding down:
without it the crest release read -1.90, -2.59 and +1.59 mV in the same decks.

The kit's lv model bends the current of a single wide finger: a PMOS of 40 um by 2 um drawn as one finger
carried 0.87 uA where 20 um by 2 um carried 4.27 uA at the same bias, so the early block results with wide
single fingers were void, and every wide device of the comparator is drawn in fingers of 5 um.

In the whole circuit (signoff sim, schematic) the function testbench now reads -0.99, -1.13 and -1.02 mV at tt,
-2.34, -1.16 and -1.71 mV at ss_cold and +1.08, +0.64 and +2.27 mV at ff_hot (300 mV at 100 kHz, 50 mV at
10 kHz, release at a crest). The 100 kHz first peak overshoots by 1.1 mV at ff_hot, and step100k settles in
7.7 us at every corner, because the stepped detector reaches the reference's level on its first 300 mV crest.

Buffer offset and area
----------------------

The kit applies its threshold mismatch to each device on its own, so a pair of area WL has a spread of
sqrt(2) x 3.9 mV um / sqrt(WL). The first cut's 3 um by 12 um pair alone gives 0.92 mV sigma, in line with the
0.93 mV measured over 24 seeds, and a pair of 75 um2 devices still gives 0.64 mV. Under 0.45 mV sigma with the
PMOS loads counted needs about 700 um2 per input device, so the pair is 140 um by 5 um in 10 um fingers. W/L
of 28 keeps it in weak inversion, and with its drain about 0.24 V above the gate at ff_hot the input device on
the hold draws 5.9 pA at 0.9 V (bufferoffset at 70 C).

Single lv fingers wider than about 20 um run at a higher threshold in this kit. A PMOS diode of 80 um by 4 um
drawn as one finger sat at Vsg 0.53 V at ss_cold against 0.365 V with eight fingers, which left the input
drains too close to the tail at 0.9 V in. Every large device now uses fingers of 10 um or less.

The way to 60 dB at 0.9 V at ss_cold, where the output stack has only 0.18 V, took five revisions (scratch
runs of the buffer alone and the loop bench):

* an 80 um by 5 um pair with a 160 um by 0.5 um bottom device in each output stack gave 54.5 dB, from
  drain-induced barrier lowering in the short bottom device;
* a 320 um by 1 um bottom device gave 60.5 dB and 61.2 degrees at ff_hot;
* a 400 um by 1.5 um bottom device gave 62.4 dB, but the phase margin fell to 62.7 degrees at ff_hot;
* a 4 um by 24 um turn-round mirror restored 65.2 degrees but raised the offset, and was not kept;
* a single 3 um by 4 um tail drew 1.8 to 1.94 uA against the 1.5 uA intended, so the tail is three copies of
  the bias network's 1 um by 4 um device.

The mirrors are now 1:1 with a 1.5 uA tail, because large matched mirrors put their poles only a few times
above the unity-gain frequency, and a 1:2 ratio would need about 2.25 times the compensation (estimated, not
simulated). The 17 pF cap_cmim on out holds the unity-gain frequency near 0.15 MHz. The buffer is the largest
block of the part.

At ff_hot with the hold low, the input device's drain sits about 0.54 V above its gate, and tunnelling from
the drain pushes about 35 pA into the hold at 0.655 V. In the droop testbench's 50 mV case the hold then rises
by 2.5 mV in 1 ms, inside the droop row but a contributor of the opposite sign.

The tester's 100 MOhm draws 9 nA at 0.9 V, which the follower's closed-loop output resistance of 55 to 60 kOhm
turns into about -0.5 mV at tp. This is more than the 0.2 mV kept for the read in the error budget, and the
test_pin row is still met (testpin).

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
Near a 100 kHz crest vin stays within 8 mV of its peak for under 0.8 us, shorter than the comparator needed to
turn the charge device on from a small overdrive, so later crests no longer topped the hold up. This was also
why settling missed its limit. The second cut of the comparator and charge path mends it.

Comparator response to a small overdrive
----------------------------------------

With the amplitude of a 300 mV, 100 kHz sine ramped up over 20 periods, or stepped up by 20 mV without a reset,
the second cut of the comparator left the hold 13 to 14.5 mV under the peak, and more steady periods hardly
moved it. A block transient of bias and core on the 10 pF hold (the envelope ramp, schematic) read -13.1, -12.9
and -13.3 mV at tt, ss_cold and ff_hot. Near a crest vin exceeds the hold by an overdrive d for
2 sqrt(2d / (A w^2)), which is 0.45 us for d = 3 mV at 300 mV and 100 kHz. Over that window the overdrive
averages 2 mV, and the 1 uA weak-inversion pair (n about 1.4) gives I tanh(d / 2nU_T), about 27 nA or 12 fC.

The charge that the comparator had to move before the charge device conducts was taken from the block
transient's swings at tt. The first-stage output rose 0.145 V from its clamped level against the pull-up's
80 um2 gate (roughly 0.4 pF in weak inversion) and the 0.33 pF Miller capacitor, and the charge gate then fell
0.40 V through the Miller capacitor. That is about 0.1 pC plus 0.13 pC, some 20 times the 12 fC available. The
current needed for a 3 mV error thus had to rise, or the charge to move had to fall, by about that factor.

The revision works on the charge. Its steps were found in block transients of variants (envelope ramp, crest
release, broken charge loop and the holding operating point, each at the three corners):

* The pull-up is 10 um by 0.5 um instead of 80 um by 1 um, so its gate holds 1/16 of the charge.
* The Miller capacitor is 10 um square instead of 14 um square (about 0.17 pF with its fringe), so the charge
  gate's swing costs half the charge. The zero resistor stays at 456 um of rhigh, which moves the zero from
  about 0.4 to 0.75 MHz.
* The sink of the second stage is no longer a fixed 1 uA but 1.75 times the current of the pair's vin side,
  mirrored from the load diode. In hold the vin side carries almost nothing, so the sink is off and even the
  small pull-up holds the charge gate at vdd, 0.1 to 0.85 mV from the replica's gate. As vin comes within about
  50 mV of the hold the sink rises and starts the charge gate down before vin crosses, and above the crossing the
  sink adds 0.875 times the pair's differential current to the first stage's current into the Miller capacitor.
* The clamp on the first stage is 4 um by 1 um instead of 1 um by 2 um. At eight times the W/L its Vgs is
  about nU_T ln 8, or 75 mV, lower, so the first stage rests closer to the level at which the pull-up lets go,
  and the sense device's drain sits 0.20, 0.09 and 0.30 V above the tail while holding a 300 mV peak at tt,
  ss_cold and ff_hot (droop testbench), against 0.02 V at ss_cold before. At ss_cold, with the hold at 0.91 V
  on a 1.08 V supply, the 0.1 V of that requirement is missed by 10 mV. The sense gate draws 0.30 pA there,
  so the shortfall stands.

The estimate below was worked for the chosen variant before the core was drawn again. It gives 0.03 V at the first stage against 0.2 pF (6 fC), and about 0.29 V of the charge
gate's swing left after vin crosses (0.165 V of it is taken before, by the sink) against 0.17 pF (49 fC), so
about 55 fC against 23 fC available at a 3 mV overdrive with the sink's share counted. With the available charge
growing as d to the power 1.5, the error should settle near 5 mV. The block transient does better than that
estimate: -2.80, -1.54 and -1.55 mV at tt, ss_cold and ff_hot. In the variant with the longer zero resistor
(below), which reads -2.38, -0.13 and -1.81 mV, the first stage swings 0.050, 0.067 and 0.020 V and the charge
gate starts down about 1 us before the crest, when d is -54 mV (tt). The gate charge of the pull-up in weak
inversion was overestimated.

The limits that the review of the comparator set were checked on the revision:

* The sink rises only while vin is near or above the hold. The tail is unchanged at 1 uA, so the sense device's
  current in hold, and its gate current, do not grow.
* Nothing regenerates, since the sink follows the pair's current without any path back into the pair.
* The charge gate's off level while holding a 300 mV peak stays within 0.83 mV of the replica's gate. With the
  hold 50 mV above a stopped input, as in the 50 mV case of the droop testbench, the sink is partly on and the
  gate sits 36.6, 50.5 and 21.6 mV below its off level at tt, ss_cold and ff_hot, where the core's hold port
  carries +2.0, +0.8 and +1.2 pA into the hold at 70 C.
* Supply: the sink's mirror branch adds a quarter of the vin-side current, and with the sink off between
  crests the core with its bias draws 2.60 uA on average under a 300 mV, 100 kHz input at tt, against 3.56 uA
  before (block transient). The whole part draws 6.72 uA idle at tt, where vin and the hold both sit at the
  common mode and the sink is half on, and 5.58 uA with the 300 mV, 100 kHz input running (supply).
* The charge loop's margin from 0.1 uA to the full current is 60.8 to 90.7 degrees over the corners with the
  core extracted. Below 0.1 uA it is 20.6 to 61.3 degrees, and with the loop closed at 1 to 30 nA a 1 mV step
  of vin overshoots the hold by 0.47 mV at worst (chargestep, ff_hot).

A zero resistor of twice the length (912 um) read better in the schematic block transients (envelope ramp
-2.4, -0.1 and -1.8 mV), but not with the drawing. With the core extracted the crest release read +21.2 mV at tt
(function testbench) against +0.9 mV for the schematic. The drawn first stage carries 47 fF of wiring, against
almost nothing in the schematic, and the block transient with that wiring added as capacitors to ground
reproduced it (+29.9, +6.5 and +21.0 mV). The waveform showed the charge gate turning off about 45 mV before
the hold reached vin and turning on again at full current, a relaxation of the local loop through the charge
current's copy. With the first stage no longer loaded by the old pull-up's gate, the slower zero left that
loop ringing. At 456 um the same block transient with the wiring reads +2.3, +3.4 and +2.9 mV, and the
envelope ramp -2.8, -1.6 and -1.5 mV.

Variants that were tried and dropped: a fixed sink of 0.5 or 0.25 uA, which lifted the charge gate to its off level
with the small pull-up, slowed the turn-on (block envelope -5.4 to -8.8 mV). A clamp of 0.5 um by 4 um, which
strengthens the pull-up, left the sense device with 3 mV across it at ss_cold. A Miller capacitor of 8 um
square with 1368 um of rhigh reached -1.3 to -1.8 mV on the envelope ramp but overshot the crest release by
17.7 mV at ff_hot. Sinks of 2 and 4 times the vin-side current overshot the crest release by 4.6 and 22.9 mV at
ss_cold, and 1.5 times left the envelope ramp at -3.5 mV at tt, so 1.75 times sits between them.

In the whole circuit the envelope testbench reads -3.02 to +2.24 mV at tt, -1.92 to +1.69 mV at ss_cold and
-1.91 to +3.26 mV at ff_hot at 100 kHz, and +1.59 to +1.96, +1.61 to +4.78 and +2.05 to +7.83 mV at 10 kHz
(``make test`` in a clean clone of commit aec6d96, core extracted). The row's ±8.6 mV holds at every corner.
The 3 mV of the dynamic term holds at 100 kHz but for ff_hot's step from 30 to 50 mV (+3.26 mV), and at
10 kHz only at tt. There are two causes. At ff_hot the buffer's input gate pushes about 31 pA into a hold near
0.65 V (droop testbench), and over the 30 periods of a 10 kHz case that lifts the hold by several mV, which the
detector cannot remove. The same current gives peak1k its +12.9 mV at ff_hot. At ss_cold the 300 mV cases read
about +4.8 mV, because the sink starts the charge gate down while vin is still below the hold, and at 10 kHz
vin stays close to its crest long enough for the charge device to pass some current before the crossing. The
same lead shows in peak10k, whose 300 mV point at ss_cold reads about 3 mV above its other points (inl
1.19 mV).

Three attempts on the 10 kHz lead were made in block transients with the drawn wiring added (47 fF on the
first stage, 22 fF on the gate, 25 fF on lead):

* A fixed 0.05 uA taken from the sink's mirror, so the sink stays off until the vin side carries 0.2 uA:
  +0.84 to +1.21 mV at 10 kHz, but -3.18 to -4.91 mV on the 100 kHz ramp and +6.61 mV on the crest release at
  tt.
* 0.025 and 0.035 uA taken instead: +1.2 to +2.6 mV at 10 kHz, -2.3 to -4.2 mV at 100 kHz, and +8.2 and
  +8.4 mV on the crest release at tt.
* A clamp of 8 um and of 16 um by 1 um, which raises the sense device's drain: the 10 kHz ramp at ss_cold
  still read +4.8 mV.

Each moved the error from one frequency to the other, so the sink without an offset current was kept, and the
3 mV target stays missed at 10 kHz at ss_cold and ff_hot. The buffer's gate current at ff_hot is a finding of
the buffer (R21) and is left to its revision.

The comparator's gain near the trip, from the model testbench's DC sweep of the core, is 58.8, 59.3 and
53.2 dB at tt, ss_cold and ff_hot, under the 60 dB design target of the comparator, against 65 to 67 dB before. The small pull-up
and the sink, which now follows the pair, lower the second stage's gain. The spread of the charge device's
turn-on level over that gain costs 0.07, 0.01 and 0.30 mV in the model's error budget, which the error budget's
1 mV for the trip spread still covers.

The comparator is still the circuit that the specification names. The pair's loads are a diode-connected PMOS
and its mirror, and the clamp on the first stage is an NMOS from vdd whose gate is the output. It acts only in
hold, when the output sits at vdd, so its gate and drain are then both at vdd and it is a diode from vdd to the
first stage. While charging the output is low and the clamp lets go. The second stage is the common-source
pull-up with its sink as the load.

Droop from gate tunnelling
--------------------------

The droop testbench splits the current into the hold node by device at the end of each 1 ms hold at 70 C. With
the hold at 0.89 V at ff_hot, the comparator's sense gate draws 21.9 pA and the buffer's input gate 47.3 pA,
while the charge device (+3.55 pA) and the compensating sink (-3.67 pA) cancel to 0.1 pA and S1 draws 0.02 pA.
The droop is 7.57 mV against 5 mV. While holding, the sense device sits at Vgs 0.34 V and Vds 0.19 V with the
whole tail current. The two gates draw 2.2 and 1.3 pA per um2, the level of an inverted channel rather than of
weak inversion. The second cut of the comparator and the larger buffer pair mend it.

Test-read entry with a discharged tester
----------------------------------------

Entering test read with tp at 0 V pulls out, and with S3 closed also g, down towards 0 V while the tester's
50 pF charges. S1's PMOS had its n-well on g, so its hold-side junction was forward biased by most of the hold
voltage for the 45 us or so that the buffer needs to recharge the tester. The hold moved by -9.9 mV at tt,
-1.3 mV at ss_cold and -38.6 mV at ff_hot from 0.8 V (testpin, entry_mv), while the test_pin row still passed
because it compared tp with the hold after the loss.

S1's PMOS now has its n-well on the hold node. The hold-side junctions are then at zero bias in every mode,
and a guard pulled low only reverse-biases the guard-side junction. Reset and preset keep the benefit of the
earlier well: the well is at the source whenever the hold is discharged, so there is no body effect. The
well's own junction to the substrate now hangs on the hold node; the kit's MOS model does not carry it, and
it is estimated below from the kit's diode models. With the fix, testpin at ff_hot read -0.47 mV with tp at 0.06 V and -0.39 mV
with tp at 0.89 V over the 60 us after test rises, which is the droop of that corner over 60 us (signoff sim,
schematic, before the droop repair).

The well's junction to the substrate was not simulated at first. The n-well of an 8 um by 0.4 um hv PMOS with the kit's
enclosures is some 30 um2. The kit's diode models for its n+ to substrate junction give saturation currents of
about 1e-18 A/um2 at 27 C, which at 70 C puts the well in the femtoampere range. The same models carry a
soft-breakdown term, fitted in reverse bias, that alone gives 7 pA/um2 at 0.9 V (0.2 nA for 30 um2 of n+ at
ff_hot, 70 C, in an operating point of the antenna diode). Whether a junction of the lightly doped well follows
that term is not settled by the kit's documents, so the well's leakage stays an open risk of this fix, recorded
in the design review (R12). It is now simulated on the hold by the kit's deep n-well diode at the
drawn 68.4 um2 of S1's two wells (see S1's well junction on the hold).

Hold coupled into the leakage mirror in the first drawing
---------------------------------------------------------

With the first drawing of the core simulated extracted, the droop testbench at tt, 70 C read 4.2 mV against
2.7 mV for the schematic, and the core's hold port drew 7.4 pA against 0.5 pA. The device currents on the hold
were the same in both. A short deck (bias and core, the hold forced from 0.6 to 0.9 V with vin at 0.6 V, tt,
70 C) showed the cause: 1.2 ms after the step the extracted core drew 7.6 pA from the hold and the schematic
0.6 pA, while with the hold held still both drew under 0.1 pA. The drawing ran the hold's Metal2 track beside
those of replica and leak, the high-impedance nodes of the leakage mirror that carry picoamperes, and about
5 fF and 0.5 fF of wiring capacitance kicked them up with every acquisition. They then recover over
milliseconds, and until then the compensating sink draws too much. The tracks of hold are now kept apart from
the mirror's nets.

The core's hold port, extracted
-------------------------------

With the redrawn core extracted, the droop testbench at 70 C found the core's hold port drawing 7.4 pA at tt and
8.5 pA at ss_cold after a 300 mV acquisition, where the schematic core drew under 0.5 pA, and the cause was not
found at the time. Both runs had found their operating point by source stepping (see Operating points found
by source stepping), which leaves a conductance of about 1 pS on every node of the kit's compiled devices in
the transient. With the operating point found directly, the port carries +0.71, -0.30 and +3.25 pA into the
hold at tt, ss_cold and ff_hot (``make test`` in a clean clone of commit aec6d96, core drawn again), and the
droop row reads 0.47, 0.25 and 0.39 mV after the 300 mV acquisition.

Extracted crest release
-----------------------

With the core extracted, the reset released at a crest read +7.8 mV at tt and +4.4 mV at ss_cold, against
-1.0 and -1.7 mV for the schematic core (function testbench). The drawing ran every unshielded track in name
order, so the charge gate sat beside lead (20.2 fF) and leak beside s1 (3.9 fF). The tracks of hold, gate, lead
and leak were then shielded by quiet tracks, and with the second cut of the comparator the crest release read
-0.22 mV extracted against -0.98 mV schematic at tt. A first shielded drawing read +17.8 mV: the shields had
raised the gate's capacitance to the quiet nets from 25 to 101 fF, and the crest release moves by about
+4 mV for each 25 fF there. The gate's tracks were shortened by moving the second stage's devices into one
row beside the match row.

The revised comparator made the first stage the sensitive node, because it no longer carries the old pull-up's
gate. Its 47 fF of wiring, with 5.2 fF to sense and 4.4 fF to the sink's gate, made the crest release read
+4.05 mV extracted against +1.47 mV schematic at tt. The first stage is now shielded as well, and lead is not,
because the pair's drains interleave (ABBA) and the drops of lead and of the first stage cannot both be kept
between quiet tracks in the channel under the pair. Gate's coupling to lead is 0.07 fF, and lead's largest
coupling is 2.6 fF, to the pair's tail. The sink's mirror sits in the row of the charge-current source,
because in the second stage's row lead and gate cross, and beside the comparator's loads the row grows past
the latch-up reach of its taps. The crest release now reads +2.95, +4.57 and +2.33 mV extracted against +1.47,
+4.05 and +3.01 mV schematic at tt, ss_cold and ff_hot (``make test`` and ``signoff sim ... function
--schematic`` in a clean clone of commit aec6d96). The drawn core is 6752 um2.

Operating point of the mismatch samples
---------------------------------------

In the clean-clone `signoff run` of the second cut, the operating point of four of the five tt samples of
peak10k failed gmin stepping. Three converged by source stepping and sample 4 only by ngspice's transient
operating point. Every whole-circuit testbench now gives the analog nets (hold, g, the core's and the buffer's
internal nets) their reset levels as ``.nodeset``, and all five samples at every corner converge without
source stepping. In the 50-sample run of ``make montecarlo`` on commit 3d321ab, sample 28 stopped with a time
step too small at the reset edge at 20 us, at the bias network's node nx1, and gave no figure. Its log shows
that gmin stepping had failed and the operating point came from source stepping (sample 28 run again on that
commit with ``signoff sim --samples 28``). With the nodesets and the gmin of 1e-15 S that every testbench now
has, sample 28 finds its operating point directly and runs: in 50 samples at tt on commit d5d12ad (``signoff
sim`` of peak10k with 50 samples, as ``make montecarlo`` runs it), every sample ran and sample 28 read +6.65
mV at worst. On the final circuit (``make montecarlo`` on commit f735df7, arbitrated control netlist with the
pin edges paced) all 50 samples ran again; sample 28 is still the worst at +6.651 mV, and the worst error per
sample has a mean of +2.189 mV and a sigma of 1.245 mV (mean plus 3 sigma +5.924 mV).

Lockout fault
-------------

The planted fault that ties the lockout's gate to vdd was caught on the first cut by the crest release of the
function testbench (+36.1 mV at tt). With the second cut of the comparator no gated figure caught it: the
crest release read +2.9 mV with the fault against -1.0 mV without it, and the level read at 240 us, after the
100 kHz reset, was the same to 0.02 mV. In the crest-release reset, with the 300 mV input running, the
faulted hold swings from 0.600 to 0.741 V each period. The function testbench now reads the hold against vcm
1 us before rst falls in that reset (reset_mv), which the own row reset_level holds within ±2 mV: +0.003,
+0.066 and +0.001 mV at tt, ss_cold and ff_hot without the fault, and the fault fails the row (``make test`` on
commit aec6d96). A circuit fault in the core patches the drawing script as well as the netlist, because every
row simulates the extracted core.

Mismatch spread read from the run logs
--------------------------------------

In the first 50-sample run the failed sample 28 voided the peak_error row, and ``signoff sim`` then wrote no
sample values to values.csv, so a spread read from that file had nothing to read. ``scripts/montecarlo.py`` now
reads the error lines of each sample's run log, prints the spread of the samples that ran, lists the ones that
gave no figure and exits with an error when any is missing.


Model against the transistors
-----------------------------

The first model read 0.58 to 0.73 mV below the whole circuit at 200 mV and 10 kHz (commit a85f12c), and 0.25
to 0.33 mV below it after the comparator's revision (commit aec6d96). The whole difference arose at the first
crest. The transistors' hold ended 1.07 mV under the crest at tt where the model's ended 1.78 mV under,
because the comparator takes about 1 us after vin's crest to turn the charge device off, and a small-signal
lag from the broken loop's phase margin does not describe a slew of the comparator's output. The model also
added its noise estimate to a noiseless transient, took 10.0 pF for a node of 10.97 pF at tt, made good an
outward leakage at every crest although the hold stood above the trip after the first one, integrated noise to
a fixed bandwidth, and started its injection deck with the charge device off.

The loop's term is now read from crest transients on the real hold node: one from reset, and seven with the
hold 20 mV below to 10 mV above the crest. At 200 mV and 10 kHz the charge device turns off 0.86, 0.81 and
0.93 us after vin's crest (tt, ss_cold, ff_hot), with about 4.5 nA flowing at the crest. At 1 kHz the crest
current is only 0.1 to 0.55 nA, under the 1 nA at which the delay is read, so no delay is found there. At 100
kHz a hold 5 mV under the crest ends 4.25 mV under it (tt, 200 mV), and one 2 mV under is not charged at all,
which is the shortfall that the envelope testbench shows. The other items were mended at their cause, and the
noise bias stays a printed estimate. In the release run of commit 4b5e52c the model agrees with the whole
circuit to -0.023, -0.039 and -0.016 mV at tt, ss_cold and ff_hot
(model_agreement). ``make model-records`` on commit b69a9d9 set the model beside whole-circuit runs at 1, 10,
30 and 100 kHz at 50, 150 and 300 mV and two envelope cases at each corner: they agree within 2 mV at all 42
points, at worst -0.73 mV (ff_hot, 150 mV, 100 kHz). The largest error, +12.66 mV from the model and +12.92 mV
from the transistors, is at 1 kHz and 50 mV at ff_hot; with the mismatch sigma of ``make montecarlo`` added
three times, it gives the only bound beyond ±15 mV, 16.78 mV, on the stretch figure at 1 kHz (datasheet,
"Records from the model").

The crest transients run the analog blocks without the control logic, with the switch lines driven as in
normal mode, so ``model/decks/hold_node.inc`` restates the rest of the top level around the hold (hold
capacitor, S1's well diodes, wire loads), as the droop testbench restates all of it.
``tests/test_top_copies.py`` fails when that copy and ``spice/itapek.spice`` differ.

Circuit fault for the model
---------------------------

The first choice of a circuit fault that moves a figure of the model, the comparator's loads drawn at 0.5 um
in place of 2 um, moved the comparator's trip from about 2 mV to 0.3 to 0.6 mV and left its gain at 63 to
69 dB (comparator DC sweep at tt and ff_hot, schematic and drawing both patched). No row of the
specification moves out of its limit with it, so it cannot be caught and was not kept. The planted fault is
instead a finger dropped from one output mirror of the buffer, which moves the model's buffer term from
-0.01 to -2.60 mV at tt on commit a85f12c (the transistors move from -1.42 to -4.01 mV, and the model still agrees to -0.58 mV)
and is caught by the buffer_offset row at every corner, with a mean offset near -2.5 mV.

Interlocks folded by synthesis
------------------------------

The first RTL of the control logic wrote each interlock as a term of its switch's equation (s3 waited for
``~s1``, and so on). Every such term is redundant in the steady state, so synthesis removed them all: s1
became ``select`` and s3 ``~select``. Gate-level copies with seeded cell delays showed 497 overlaps (Yosys
``read_verilog``) and 441 (``read_slang``), and in a transient of the stock flow's netlist alone both gates of a
forbidden pair reached 1.18 V together at tt. The switch drivers and the detectors of each switch's state are
now modules of their own, kept through synthesis, so the interlocks read the driven outputs and synthesis
cannot see through them. ``read_slang`` elaborates the design into one module and drops the hierarchy (542
failures in the logic testbench), so the flow and the testbench read the RTL with ``read_verilog -sv``.

The first RTL also derived each complement from its switch (``s1b = ~s1``), so an interlock released as soon as
the NMOS half of a switch opened while its PMOS half still conducted. The state detectors read both outputs:
a switch counts as open only when both of its gates are off.

S4 pulse at the end of reset
----------------------------

With S4 decoded as ``~rst`` and S1 closed, S4 closed for a moment when reset released, before S1 opened. The
testbench saw it as 12 glitches on s4 in gate-level copies of the flow's netlist (delay seeds 1 and 8). S4 now
decodes preset itself, so it cannot close on the way out of reset.

Hand-written control netlist
----------------------------

The hand-written transistor netlist of the first cut showed 4 overlaps of S4 and S5 in gate-level copies with
seeded delays (seed 1, reset to test read with rst falling as test rises) and 24 glitches of S4. It is replaced
by the netlist that ``flow/control_netlist.py`` writes from the flow's routed netlist, which shows none.

Loops in the timing analysis
----------------------------

OpenSTA breaks every combinational loop where its search first meets it, whether or not the SDC already
disables an arc of that loop. In the first routed runs of the kept-module RTL it broke the loops on decode
paths (rst to s3 through a gate that synthesis had shared between rst and the state of S2, and rst to s4
through a gate shared with the state of S2 again), which would have left those paths untimed. The final
analysis of that revision therefore opened every loop at the inputs of the state detectors before the timing
graph was built (see "Timing of the routed netlist" for what replaced it), and failed if OpenSTA still found a
loop. The flow's own repair runs with OpenSTA's cuts, so only the final analysis is judged.

The flow's stock utilisation setting left the power grid without room for its straps (PDN-0185), so the die
and core areas are fixed. An input transition of 3.0 ns for the tester's 5 ns edges ran past the end of the
cells' tables, so the inputs have 2.5 ns. Port buffers sat outside the interlock loops, so a switch could
start to close before the port it waited on had opened (up to 0.18 V on both gates of a forbidden pair in a
transient at tt); the flow inserts none.

Interlocks under pin skew
-------------------------

Each switch of the second RTL waited on the state of the switches it must not overlap, but not on their
requests. With the pins changed apart, the decode passed through modes between the two states, and a switch
could be requested again before its partner was seen open (R28): the previous RTL showed 1,579 overlaps in its
synthesis copies and 1,839 in the routed netlist's when the logic bench changed two and three pins with skews of
0 to 12 ns, and 142 glitches even in the RTL (logic bench on commit d5d12ad). Each pair that must never
conduct together now has an arbiter of two grant gates. A switch claims its grants from the moment it is wanted
until its driver has opened it again, so its partner waits on its request as well as its state. Two claims that
arrive within a gate delay can leave both grants given for a moment, so a grant acts only through a clear gate
that reads the claim, its own grant and the partner's at once, and a switch starts only when every clear is
given. Each mode is decoded by one gate that reads every pin it depends on, so S5 sees no test read between
normal and preset. The logic grew from 16 to 61 cells, and the die shrank from 95 um by 95 um to 32.6 um by
31.2 um once the platform's TopMetal rings and straps gave way to a grid of its own.

The planted fault s3_skips_s1 drops S3's clear against S1. Every settled mode stays right and the RTL copy,
which has no delays, shows nothing, but the synthesis copies show 26 overlaps with skewed pins, so it is a
different slip from preset_over_reset, which breaks the settled modes.

Timing of the routed netlist
----------------------------

The previous flow disconnected twelve inputs of the state detectors before timing (R30), so the outputs were
timed lighter than routed. The routed netlist is now timed as it is, with 40 loop arcs cut by
``set_disable_timing`` in ``flow/control.sdc``. The OpenSTA on this machine levels its timing graph without
regard to those cuts and removed arcs of its own choosing, one of which left s2 and s2b unconstrained, so
``flow/run.py`` times each instance with a cut input as a copy of its cell whose Liberty view lacks the cut arcs,
with the same pins, capacitances and layout. The check that fails on a loop left for OpenSTA to break stays.

Time step at the pin edges
--------------------------

With the arbitrated netlist, whole-circuit transients stopped with a time step too small a few nanoseconds
into a pin edge: as reset released at 20 us in 6 of 50 mismatch samples of ``make montecarlo`` on commit
91a8862, in that commit's CI run (envelope, peak10k, peak1k, step100k and testpin at one corner or sample
each), at the end of a preset in testpin at ff_hot, and in two crossing runs at 0 C. The log names the deep
n-well diode that stands in for S1's well junction, or the bias nets nbias and pbias, or the core's replica
node. None of these is the cause. In the failing sample 1, the accepted point 1.5 ns into the reset edge is
the same to the microvolt as in a run that goes on, with rst at 0.85 V and no switch line moved yet (the logic
switches 2 to 4 ns into the edge). Every step from that point fails to converge, the first one and each
shorter retry, down to 2.5e-19 s. Iteration limits of 200 in place of 10 and a truncation tolerance of 1000 in
place of 7 left such failures in place, and gmin of 1e-14 S, a node tolerance of 10 uV, 2 fF on each logic net
and the trapezoidal method each moved the failures to other samples without removing them.

The 50 mismatch samples of peak10k at tt, each cut off at 20.2 us and run with the reset edge at 20 us and
shifted by 0.13, 0.26, 0.39 and 0.52 ns, make 250 releases of reset. The arbitrated netlist stopped in 6 of
the 50 unshifted releases and in 7 of the 200 shifted ones; the previous control netlist ran all 200. A
breakpoint every 0.25 ns for the 30 ns from each pin edge (``benches/pace.inc``), which keeps the steps there
short, ran all 200 shifted releases and all 50 unshifted ones; breakpoints every 0.2 ns over 30 ns also ran
all 200. Every whole-circuit testbench and the model's transistor deck now place a pace instance at each edge
of rst, test and preset. It shortens the steps only inside those windows, so the figures outside them are
those of the same circuit with finer steps at the edges. With the pacing, ``make montecarlo`` on commit
f735df7 ran all 50 samples over the full run, where commit 91a8862 lost 6. ``tests/test_pace.py`` fails when
an edge of a pin source in a testbench has no pace instance at its start, or a pace instance no edge.

Operating point with the generated control netlist
--------------------------------------------------

With the generated control netlist the first full run lost two operating points: peak10k at ss_cold sample 4
and testpin at tt with the planted fault s1_well_on_guard stopped with a time step too small in the transient
operating point, after gmin and source stepping had failed. The interlock loops have more than one solution
for the solver while the supply ramps in gmin stepping. Every whole-circuit testbench starts in reset, so it
now gives the switch lines their reset levels as ``.nodeset``, and both runs then found their operating point
in gmin stepping. The same run also lost the build of the planted fault lockout_undriven: the kit's PCell
library writes and deletes one fixed file in the temporary folder, and four fault builds ran at once, so each
layout build now has a temporary folder of its own.

Leakage into the hold in the model
----------------------------------

The first model counted the hold's leakage over the read only, half a period after the last crest. At ff_hot
the hold's net current flows into the node (the buffer's input gate), and the detector cannot undo a rise, so
the current acts from the first crest to the read. The first model gave +0.68 mV at 1 kHz and 50 mV at ff_hot
against +8.0 mV for the peak1k testbench. Counting a current into the hold from the first crest, it gives
+9.1 mV there (``make model-records``).

Operating points found by source stepping
-----------------------------------------

When gmin stepping fails, ngspice finds the operating point by source stepping, and the transient after it
carries about 1 pS to ground from every node of the kit's compiled devices. droop at tt and ss_cold, chargeloop
at tt and the five peak10k samples at tt ran this way, and droop read 2.04 and 1.72 mV where a direct operating
point gives 0.36 and 0.19 mV (R25 in the design review). Every whole-circuit testbench now gives the analog nets their reset levels as
``.nodeset``. Values inside the core are plain numbers, because a braced value on a net that does not exist
stops ngspice with a syntax error, where a plain one is only warned of. The decks that break the charge loop
(chargeloop, chargestep and the model's core_ac and noise) converge only with gmin at 1e-15 S. With the
revised core extracted, the first operating point of core_ac at tt still stepped in the first full run, and
chargestep's did too before it had the lower gmin; core_ac now also gives the hold and sense its first level
(0.65 V) as a nodeset. Each deck
testbench now runs ``scripts/opcheck.py`` after ngspice, which fails the run if its log shows source stepping,
and the model testbench checks its own runs the same way. In ``make test`` on commit aec6d96 no run stepped.

S1's well junction on the hold
------------------------------

S1's PMOS has its two n-wells on the hold, 68.4 um2 in all as drawn, and the kit's MOS models carry no well
junction. The top level puts the kit's deep n-well to substrate diode on the hold for each well, sized from
the drawing (about 0.6 pA at 0.9 V and 70 C). Each SPICE diode puts gmin across its junctions, and the two
instances hold eight of them, which at the default 1e-12 S would draw about 7 pA from the hold against the
junctions' own 0.6 pA. The top level therefore sets gmin to 1e-15 S.

Bias legs that drove nothing
----------------------------

The bias block made pcasc, which drove nothing, and ncasc, which cascoded only its own reference diode. Both
legs are removed, with the reference cascode. The idle supply at tt fell from 6.86 to 6.26 uA with the second
cut of the comparator (supply, core extracted). With the revised comparator it is 6.72 uA.

Buffer headroom at a 1.08 V supply
----------------------------------

At 0.9 V in and a 1.08 V supply, the buffer's input pair sits 12, 18 and 5 mV below its saturation voltage at
tt, ss_cold and ff_hot (taken as 4 kT/q), and its output cascode has 39, 52 and 19 mV of margin (loop
testbench, with vdd set to 1.08 V at each corner). At 1.2 V and 1.32 V the pair has 104 and 228 mV. The gain
at 0.9 V is still 62.0 dB at ss_cold, where the supply is 1.08 V, and the test-pin and buffer-offset rows are met
there, so the headroom stands. Restoring it would need PMOS loads with a smaller Vsg or a pair with a larger
Vgs, and neither was tried. This is left to the buffer's revision.

Reset released at a crest on a high supply
------------------------------------------

The function testbench released a reset at a crest only for a 300 mV sine and only at each corner's own
supply. With a 50 mV, 10 kHz sine running through a reset released at its crest on ss devices at 1.32 V and 0
C, the hold ended +31.45 mV above the crest, and the 300 mV release there read +14.10 mV (function testbench
with the crest releases added at vdd_alt, core extracted, on the circuit of commit 6c2b75f). At tt the 50 mV
release read +12.53 mV. The crossing ss_cold_high had read +13.95 mV on that 300 mV release, with no cause
recorded.

Through the reset vin stands above the hold, which S1 and S2 keep at vcm, so the comparator sits in its
charging state with its first stage at 1.31 V, and only the lockout holds the charge gate near vdd. About 20
ns after rst falls S1 opens and the lockout lets go, and the charge gate falls to 0.03 V within 40 ns, without
the taper that the quarter copy gives while charging. The loop's full current of 3.4 uA is set by that copy,
not by the source, which could pass 10.2 uA at tt. As the source node fell by 0.12 V it dumped the source's
channel charge into the hold and dipped pbias by 37 mV, and the hold rose from 0.600 to 0.672 V in 80 ns,
about 11 uA into its 12 pF. The first stage slews back through the Miller capacitor only after about 140 ns. A
300 mV step leaves that burst under the crest and the loop then tapers, but a 50 mV step needs only 0.6 pC.
The schematic core read +1.0 mV there only because its gate came back some 20 ns sooner, and its burst also
reached the crest.

The variants were compared in transients of the whole circuit at ss, 1.32 V, 0 C with 50 mV, the schematic
core carrying the drawn wiring of its fast nets as capacitors (22 fF on the gate, 56 fF on the first stage, 30
fF on lead, 22 fF on the source node, and the couplings of the source node to pbias and to the sink's gate).
That stand-in gives a first burst of 75.3 mV and +24.3 mV held, against 82.9 mV and +31.5 mV for the extracted
core. The first burst is the hold's rise from the release until the charge gate is back near vdd.

.. list-table::
   :header-rows: 1

   * - Variant
     - First burst (mV)
     - Held error (mV)
   * - load mirror held off through the reset by a PMOS from vdd
     - 63.7
     - +12.8
   * - the sink's gate held at 0 V through the reset
     - 71.8
     - +21.1
   * - first stage held at its hold level through the reset
     - 24.4
     - +0.6
   * - source of 16 um in place of 40 um
     - 45.4
     - +0.1
   * - both of the last two
     - 17.5
     - +0.6

Holding the mirror or the sink off only delays the start. The first stage still rises to vdd before the gate
moves, because at these times the zero resistor parts the Miller capacitor from the gate, and the gate then
falls at the sink's full current. With the first stage held at its hold level the sink is on at the release,
so the gate starts down at once while the first stage is still in range, and the quarter copy and the pull-up
bring it back within about 65 ns. A clamp diode from the source node to the gate did not shorten the burst
(schematic core without the wiring: 52.6 mV against 52.4 mV).

The first stage was then pulled to its hold level while S1 was closed, by an nbias sink of twice the tail
switched by s1, and first settled where the clamp made up the difference, as in hold. That cost was estimated
at about 1 uA and not simulated; it was 2.7 uA, and the sink now works another way (Supply current in reset). The source is 16 um, eight times the bias leg (4.3 uA saturated at tt), so a burst
stays near the loop's own current. The full charge current falls from 3.35 to 3.48 uA to 2.58 to 2.67 uA
(chargeloop), above the 1.9 uA that the steepest 100 kHz slope needs, and the charge loop's worst margin moves
from 60.8 to 61.1 degrees (release run of commit 0fc6c5c). Drawn and extracted, the first burst is 10.6 to
22.6 mV at 50 mV over the three processes at both ends of the supply, 0.13 to 0.27 pC against the 0.6 pC of
the step, and the releases at 0.5 to 2 us before or after the crest, at 0, 45, 135 and 270 degrees of the
sine, and at 100 kHz on the crest and 0.3 and 1 us before it read -3.9 to +1.8 mV at ss, 1.32 V, 0 C and at
tt. Five mismatch samples read -2.3 to -0.1 mV at 50 mV and +1.0 to +2.8 mV at 300 mV at ss, 1.32 V, 0 C, and
+4.2 to +6.4 mV at 300 mV at ff, 1.08 V, 70 C (scratch transients of the whole circuit with the core of commit
0fc6c5c drawn and extracted, outside CI). The release run's figures are in the datasheet.

The lockout PMOS alone no longer decides the reset level. With only its gate tied to vdd, the hold stayed at
vcm through the crest-release reset (+0.0025 mV at tt), so the planted fault lockout_undriven now leaves the
comparator's lockout input undriven as well (+117, +197 and +78 mV at tt, ss_cold and ff_hot in the fault's
run of the release run of commit 0fc6c5c).

Drawn again, the supply testbench at tt lost its operating point: the first Newton pass failed, and gmin and
source stepping failed after it. The same netlist converged with the new sink node's nodeset at 0.3, 0.5, 0.8
or 1.0 V and failed at 0.69 or 0.75 V, so a nodeset would only move the failure. The [spice] options of every
configuration now carry noopiter, which starts gmin stepping from the nodesets, and every deck of the release
run of commit 0fc6c5c converged that way.

Supply current in reset
-----------------------

The supply testbench read the current only in normal mode, idle and with an input running, after the reset had
ended. The specification's supply row names no mode, and a tag may hold the detector in reset between
measurements, so the testbench now also reads it from 450 to 500 us with rst high from 400 us and a 300 mV,
100 kHz input running. On the circuit of commit 6418882, core extracted, that read 9.49 uA at tt against 8 uA
or less, with 6.73 uA idle.

Zero-volt probes in the comparator of the whole circuit at tt, with the schematic core, rst high and the same
input (scratch transients, outside CI), gave the cause: the first-stage hold sink carried 2.72 uA and the
clamp 2.68 uA, against a tail of 1.12 uA. Whenever vin stands above the hold, which S1 and S2 keep at vcm, the
pair steers the tail to the vin side and the load mirror copies it into first, so the sink had to take more
than the tail to hold first down, and all it took came from vdd through the clamp.

The loads now carry nothing through a reset. A PMOS switch on s1b pulls the load diode to vdd while S1 is
closed, so the vin side's current comes straight from vdd, the load copies nothing into first and the second
stage's sink copy is off. The sink is the tail's own size (2 um by 4 um on nbias), so it takes the sense
device's place and first sits where the clamp carries one tail current, as in hold. The probes then (switch 1
um by 0.5 um) read 1.21 uA in the sink, 1.74 uA in the clamp and nothing in the loads, and the whole circuit
6.18 uA. The switch is off in normal mode, where its leakage from vdd into the diode only takes current from
the loads, so it can only turn the comparator further off.

The attempts, each drawn and extracted, were compared in the function testbench's crest releases at tt and at
ss, 1.32 V, 0 C (scratch transients with the waveforms written out, outside CI):

.. list-table::
   :header-rows: 1

   * - Switch
     - vin's highest point after the 50 mV release at tt (V)
     - Held at tt (V)
   * - none (commit 6418882, sink of twice the tail)
     - 0.65104
     - 0.65222
   * - 1 um by 0.5 um, in the load row
     - 0.65405
     - 0.65220
   * - 1 um by 0.5 um, in the second-stage row beside the lockout
     - 0.65178
     - 0.65215
   * - 0.5 um by 0.4 um, in the second-stage row beside the lockout
     - 0.65121
     - 0.65215

Every attempt held the crest releases where the twice-the-tail sink had held them (the first one 0.6518,
0.6536 V at ss_cold and ff_hot for 50 mV, against 0.6518 and 0.6536 V). The first one, though, kicked vin by
up to 4 mV as S1 opened: the switch's channel charge and a new s1b spine laid beside lead's lifted the diode
19 mV above vdd, and the vin device carried the step onto vin through its 10 kOhm source. The function
testbench takes the peak as vin's highest point, so it read that kick as -1.8 to -2.9 mV of error. Moved
beside the lockout, where s1b already runs, the switch no longer needs its own track, and at 0.5 um by 0.4 um
(the least length that the layout script draws) its gate holds two fifths of the first one's channel charge;
the kick is then 0.2 mV above the old circuit's at tt, and at ss, 1.32 V, 0 C vin rises no higher than the
next crest. The core grows from 6410 to 6614 um2. The planted fault lockout_undriven ties the switch's gate to
vdd as well, since the switch is part of the lockout.

In the release run of commit 58e2d4f the circuit draws 6.18 uA in reset at tt, 0.55 uA under the 6.73 uA of
the idle state after a reset, in which the second stage is still half on while vin sits at the hold, and 5.58
uA with the 300 mV, 100 kHz input running. The crest releases read +0.10 to +4.84 mV at the three corners at
both ends of the supply, against -0.33 to +5.97 mV in the release run of commit 0fc6c5c. The worst mismatch
sample of peak_error moved from +3.36, +6.17 and +3.90 mV to +2.41, +5.35 and +2.91 mV at tt, ss_cold and
ff_hot, while on nominal devices the six amplitudes of peak10k at tt read +1.62 to +2.15 mV, within 0.01 mV of
the circuit of commit 6418882 (peak10k at tt on both, outside CI). The move is in the samples, which now
include one device more and a smaller sink; how far each sample's draws changed was not examined.

With the loads switched off through a reset, ``make model-records`` stopped at ss_cold three times on crest
decks at 1 kHz and 200 or 300 mV, whose operating points gmin stepping no longer found from the model decks'
nodesets (lead, first and the tail at 0.9, 0.9 and 0.6 V, the charge gate, its source and comp at 1.2 V), so
source stepping found them and the model testbench refused the run. In hold, and in reset now, lead sits near
vdd, first at 0.70 V and the tail at 0.50 V (ss_cold, 0.8 V hold). The nodesets of
``model/decks/hold_node.inc`` now start lead 0.05 V under vdd, first at 0.75 V, the tail at 0.5 V and the
charge gate, its source and comp at 1.05 V. Every crest deck that the stopped runs had written then reached
its operating point in gmin stepping (transients of 2 ns, outside CI), and the runs of ``make model-records``
that the datasheet names found none by source stepping.
