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
