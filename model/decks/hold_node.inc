* hold node as in spice/itapek.spice, without the control logic
* The including deck sets the param level (the hold's starting level) and drives the switch lines.

xbias vdd 0 iref nbias pbias bias
xcore vdd 0 vin hold hold g nbias pbias s1 s1b core
xbuffer vdd 0 hold out out nbias buffer
xswitches vdd 0 g out vcm tp s2 s2b s3 s3b s4 s4b s5 s5b switches

* hold capacitor, 10 pF as two 5 pF plates
xchold1 hold 0 cap_cmim w=57.7u l=57.7u
xchold2 hold 0 cap_cmim w=57.7u l=57.7u

* s1 well junction
* The kit's MOS models carry no n-well to substrate junction, so the deep n-well diode
* stands in for the two 34.2 um2 wells of S1's PMOS, which sit on hold
xs1well1 hold 0 ddnwpsub w=5.848u l=5.848u
xs1well2 hold 0 ddnwpsub w=5.848u l=5.848u

* estimated wire loads of the top level
xwhold hold 0 cparasitic c=30f
xwg g 0 cparasitic c=15f
xwout out 0 cparasitic c=20f
xwvin vin 0 cparasitic c=10f
xwvcm vcm 0 cparasitic c=10f
xwtp tp 0 cparasitic c=20f
xwnbias nbias 0 cparasitic c=20f
xwpbias pbias 0 cparasitic c=10f

* supply, reference, common mode, adc load and idle tester
vdd vdd 0 {vdd}
iiref vdd iref 0.5u
rirefleak iref 0 1g
vvcm vcmsrc 0 0.6
rvcm vcmsrc vcm 1k
cadc out 0 2p
rtp tp 0 100meg
ctp tp 0 50p

* operating points near the solution, so that none is found by source stepping
* Nets inside the comparator get plain values, because a braced value on a net that does not exist
* stops ngspice with a syntax error; lead, gate and source are the core's own nets. Every deck starts
* with vin below the hold or in reset, where the comparator's load diode carries nothing and lead
* sits near vdd, the charge gate and its source sit near vdd, and first sits a clamp's vgs below vdd
* with the tail under the hold's side of the pair (0.70 and 0.50 V at ss_cold with a 0.8 V hold).
* From lead 0.9 V, first 0.9 V, tail 0.6 V and gate, source and comp at 1.2 V, crest decks at 1 kHz
* and 200 or 300 mV failed gmin stepping at ss_cold
.nodeset v(iref)=0.3 v(nbias)=0.3 v(pbias)={vdd-0.5} v(hold)={level} v(out)={level} v(g)={level}
.nodeset v(xcore.gate)=1.05 v(xcore.source)=1.05 v(xcore.lead)={vdd-0.05} v(xcore.leak)=0.08
.nodeset v(xcore.replica)=0.8 v(xcore.xcomparator_first)=0.75 v(xcore.xcomparator_tail)=0.5
.nodeset v(xcore.xcomparator_comp)=1.05
.nodeset v(xbuffer.up)={vdd-0.3} v(xbuffer.down)={vdd-0.3} v(xbuffer.tail)={level-0.15}
.nodeset v(xbuffer.turn)=0.74 v(xbuffer.source_inner)={vdd-0.04} v(xbuffer.turn_inner)={vdd-0.04}
.nodeset v(xbuffer.sink)=0.33 v(xbuffer.sink_inner)=0.33

* gmin as in spice/itapek.spice, for the well junctions' diodes
.options gmin=1e-15
