* reset levels of the whole circuit xdut for the operating point

* every run starts in reset. The interlock loops of the control logic can leave the
* operating point without a solution in gmin stepping, so the switch lines start near
* their reset levels
.nodeset v(xdut.s1)={vdd} v(xdut.s1b)=0 v(xdut.s2)={vdd} v(xdut.s2b)=0 v(xdut.s3)=0 v(xdut.s3b)={vdd}
.nodeset v(xdut.s4)=0 v(xdut.s4b)={vdd} v(xdut.s5)=0 v(xdut.s5b)={vdd}

* reset levels of the analog nets
* Without them the first Newton pass fails and gmin stepping often fails after it. The source
* stepping that then finds the operating point leaves a conductance on the kit's compiled
* devices, which corrupts every leakage figure of the transient. A braced value on a net that
* does not exist stops ngspice with a syntax error, where a plain one is only warned of, so the
* nets inside the core get plain values
.nodeset v(vdd)={vdd} v(iref)=0.3 v(vcm)=0.6 v(out)=0.6 v(tp)=0 v(test)=0 v(preset)=0
.nodeset v(xdut.hold)=0.6 v(xdut.g)=0.6 v(xdut.nbias)=0.3 v(xdut.pbias)={vdd-0.5}
.nodeset v(xdut.xcore.gate)=1.2 v(xdut.xcore.source)=1.2 v(xdut.xcore.lead)=0.9
.nodeset v(xdut.xcore.leak)=0.08 v(xdut.xcore.replica)=0.6
.nodeset v(xdut.xcore.xcomparator_first)=0.9 v(xdut.xcore.xcomparator_tail)=0.42
.nodeset v(xdut.xcore.xcomparator_comp)=1.2
.nodeset v(xdut.xbuffer.up)={vdd-0.3} v(xdut.xbuffer.down)={vdd-0.3} v(xdut.xbuffer.tail)=0.45
.nodeset v(xdut.xbuffer.turn)=0.74 v(xdut.xbuffer.source_inner)={vdd-0.04}
.nodeset v(xdut.xbuffer.turn_inner)={vdd-0.04} v(xdut.xbuffer.sink)=0.33 v(xdut.xbuffer.sink_inner)=0.33
