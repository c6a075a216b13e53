.include comparator.spice

.subckt core vdd vss vin sense hold g nbias pbias s1 s1b

xcomparator vdd vss vin sense nbias gate lead s1 s1b comparator

* charge current source, 4.3 uA saturated, 2.6 to 2.7 uA at full drive over the corners
* Eight times the bias leg, so that a burst at turn-on stays near the loop's own full current. A wider
* source passes more, and its channel charge adds to the burst as the source node falls
xsource source pbias vdd vdd sg13_lv_pmos w=16u l=4u ng=4

* charge device and its replica share one well at the source node
xcharge hold gate source source sg13_hv_pmos w=4u l=1u ng=1
xreplica replica source source source sg13_hv_pmos w=4u l=1u ng=1

* a quarter of the charge current, fed into the comparator's load diode
* while charging the comparator and the charge device then act as a transconductor and the
* current falls off before the hold reaches vin. The copy's source is on vdd rather than on the
* source node, so it keeps its drive when the current limit pulls the source node down
xlead lead gate vdd vdd sg13_hv_pmos w=1u l=1u ng=1

* same device as the replica, so its vsg sits near zero and its source near hold
xcascode leak hold replica replica sg13_hv_pmos w=4u l=1u ng=1

* leakage mirror onto hold
xleak leak leak vss vss sg13_hv_nmos w=1u l=2u ng=1
xcancel hold leak vss vss sg13_hv_nmos w=1u l=2u ng=1

* lockout while s1 is on
xlockout gate s1b vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1

* s1
* the pmos well sits on hold, so a guard pulled low by a discharged tester only reverse-biases
* the guard-side junction and the hold-side junction never conducts
xs1n hold s1 g vss sg13_hv_nmos w=10u l=0.45u ng=1
xs1p hold s1b g hold sg13_hv_pmos w=8u l=0.4u ng=1

.ends core
