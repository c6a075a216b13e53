Design notes
============

Each entry is a design failure met while building the first cut, with its cause and the fix.

Pull-downs on test and preset
-----------------------------

The first pull-downs were sixteen lv NMOS of 0.15 um by 50 um in series on each pin. Their 120 um2 of thin
gate oxide at vdd tunnels enough current to lift an undriven pin to 0.30 V at tt and 0.68 V at ff_hot, so
the idle current of control rose to 146 nA at tt and 575 nA at ff_hot, with 90 uA of crossover at ff_hot.
The pull-downs are now two sg13_hv NMOS of 0.3 um by 88 um in series. The thick oxide has no gate
tunnelling, and the pin current is 11 nA at ss_cold, 25 nA at tt and 44 nA at ff_hot (control
block testbench, pin at vdd).

Overlap of S3 and S4
--------------------

In the first decode S3 waited only for S1 and S2, so at ff_hot S3 and S4 were on together for 43 ps when
preset ended, which joins the buffer output to the tester. The gate of S3 now also takes s4.

Buffer gain and stability
-------------------------

Plain 1:2 PMOS mirrors gave only 47 to 53 dB of open-loop gain at tt, so the mirrors are self-cascode pairs
(8 um by 4 um over 16 um by 1 um). Lengthening the mirrors to 8 um instead cost the phase margin (17 degrees).
Without compensation the margin was 37 to 45 degrees near 1 MHz, and a 4.5 pF cap_cmim on out sets it to
69 to 76 degrees at about 0.35 MHz. The gain is still under 60 dB at ss_cold near 0.9 V (43 dB), where the
output PMOS has only 0.18 V across it.

Comparator ripple and clamps
----------------------------

With a 4 um by 10 um input pair the hold followed vin by 14 mV peak to peak, because in the trough the sense
device went into reverse triode and its channel charge coupled onto hold. Stronger clamps (4 um by 2 um, bulk
on source) and a 2 um by 5 um pair bring the ripple to 0.3 to 2.9 mV. A plain Miller capacitor left almost
no phase margin, because the hold capacitor already integrates, so a series rhigh places a zero below the
crossover.
