* itapek: peak detector top level

.subckt itapek vdd vss vin vcm iref rst test preset out tp

xbias vdd vss iref nbias pbias bias
xcore vdd vss vin hold hold g nbias pbias s1 s1b core
xbuffer vdd vss hold out out nbias buffer
xswitches vdd vss g out vcm tp s2 s2b s3 s3b s4 s4b s5 s5b switches
xcontrol vdd vss rst test preset s1 s1b s2 s2b s3 s3b s4 s4b s5 s5b control

* hold capacitor, 10 pF as two 5 pF plates
xchold1 hold vss cap_cmim w=57.7u l=57.7u
xchold2 hold vss cap_cmim w=57.7u l=57.7u

* s1 well junction
* The kit's MOS models carry no n-well to substrate junction, so the deep n-well diode
* stands in for the two 34.2 um2 wells of S1's PMOS, which sit on hold inside the core
xs1well1 hold vss ddnwpsub w=5.848u l=5.848u
xs1well2 hold vss ddnwpsub w=5.848u l=5.848u

* estimated wire loads
xwhold hold vss cparasitic c=30f
xwg g vss cparasitic c=15f
xwout out vss cparasitic c=20f
xwvin vin vss cparasitic c=10f
xwvcm vcm vss cparasitic c=10f
xwtp tp vss cparasitic c=20f
xwnbias nbias vss cparasitic c=20f
xwpbias pbias vss cparasitic c=10f
xws1 s1 vss cparasitic c=5f
xws1b s1b vss cparasitic c=5f
xws2 s2 vss cparasitic c=5f
xws2b s2b vss cparasitic c=5f
xws3 s3 vss cparasitic c=5f
xws3b s3b vss cparasitic c=5f
xws4 s4 vss cparasitic c=5f
xws4b s4b vss cparasitic c=5f
xws5 s5 vss cparasitic c=5f
xws5b s5b vss cparasitic c=5f

.ends itapek

* SPICE diodes each put gmin across their junction, and S1's two well junctions hold eight of
* them, which at the default 1e-12 S would draw 7 pA from hold against their own 0.6 pA at 0.9 V
* and 70 C
.options gmin=1e-15
