* hold node: net current into a forced hold while holding, at the corner and over temperature

xbias vdd 0 iref nbias pbias bias
xcore vdd 0 vin hold hold g nbias pbias s1 s1b core
xbuffer vdd 0 hold out out nbias buffer
cadc out 0 2p

* s1 well junction
* The kit's MOS models carry no n-well to substrate junction, so the deep n-well diode
* stands in for the two 34.2 um2 wells of S1's PMOS, which sit on hold
xs1well1 hold 0 ddnwpsub w=5.848u l=5.848u
xs1well2 hold 0 ddnwpsub w=5.848u l=5.848u

vdd vdd 0 {vdd}
iiref vdd iref 0.5u
rirefleak iref 0 1g
.param level=0.8
vhold hold 0 {level}
vvin vin 0 0.6
vs1 s1 0 0
vs1b s1b 0 {vdd}

* s3 closed: the guard follows the buffer output
vguard g out 0

* operating points near the solution, so that none is found by source stepping
* The follower's nets track the forced level through alterparam. The nets inside the core get
* plain values, because a braced value on a net that does not exist stops ngspice with a
* syntax error
.nodeset v(iref)=0.3 v(nbias)=0.3 v(pbias)={vdd-0.5} v(out)={level} v(g)={level}
.nodeset v(xcore.gate)=1.2 v(xcore.source)=1.2 v(xcore.lead)=0.9 v(xcore.leak)=0.08
.nodeset v(xcore.replica)=0.8 v(xcore.xcomparator_first)=0.9 v(xcore.xcomparator_tail)=0.6
.nodeset v(xcore.xcomparator_comp)=1.2
.nodeset v(xbuffer.up)={vdd-0.3} v(xbuffer.down)={vdd-0.3} v(xbuffer.tail)={level-0.15}
.nodeset v(xbuffer.turn)=0.74 v(xbuffer.source_inner)={vdd-0.04} v(xbuffer.turn_inner)={vdd-0.04}
.nodeset v(xbuffer.sink)=0.33 v(xbuffer.sink_inner)=0.33

* gmin as in spice/itapek.spice, for the well junctions' diodes and so that gmin stepping
* converges
.options gmin=1e-15

* positive current flows from the circuit into the hold
.control
foreach temperature {temperatures}
  foreach value 0.65 0.8 0.9
    alterparam level = $value
    reset
    option temp = $temperature
    op
    let into = i(vhold)
    echo "model hold_current $temperature $value $&into"
  end
end
.endc

.end
