* shared testbench sources and loads around the whole circuit

.include spice/itapek.spice

xdut vdd 0 vin vcm iref rst test preset out tp itapek

* supply and reference
vdd vdd 0 {vdd}
iiref vdd iref 0.5u
rirefleak iref 0 1g

* common mode through 1 kOhm
vvcm vcmsrc 0 0.6
rvcm vcmsrc vcm 1k

* sensor through 10 kOhm
rsig sig vin 10k

* control pins through 1 kOhm
rrst rstsrc rst 1k
rtest testsrc test 1k
rpreset presetsrc preset 1k

* adc load
cadc out 0 2p

* every run starts in reset. The interlock loops of the control logic can leave the
* operating point without a solution in gmin stepping, so the switch lines start near
* their reset levels
.nodeset v(xdut.s1)={vdd} v(xdut.s1b)=0 v(xdut.s2)={vdd} v(xdut.s2b)=0 v(xdut.s3)=0 v(xdut.s3b)={vdd}
.nodeset v(xdut.s4)=0 v(xdut.s4b)={vdd} v(xdut.s5)=0 v(xdut.s5b)={vdd}
