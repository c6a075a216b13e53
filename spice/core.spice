.include comparator.spice

.subckt core vdd vss vin sense hold g nbias pbias pcasc s1 s1b

xcomparator vdd vss vin sense nbias gate lead comparator

* charge current limit
xsource source pbias vdd vdd sg13_lv_pmos w=16u l=4u ng=1

* charge device and its replica share one well at the source node
xcharge hold gate source source sg13_hv_pmos w=4u l=1u ng=1
xreplica replica source source source sg13_hv_pmos w=4u l=1u ng=1

* a quarter of the charge current, fed into the comparator's load diode
* it is taken from the mirrored load current, so while charging the comparator and charge
* device act as a transconductor and the current falls off before the hold reaches vin;
* without it the comparator turns off only after the hold has passed vin
xlead lead gate source source sg13_hv_pmos w=1u l=1u ng=1

* gate clamp against windup at the current limit
xclamp gate gate source source sg13_hv_pmos w=0.5u l=4u ng=1

* same device as the replica, so its vsg sits near zero and its source near hold
xcascode leak hold replica replica sg13_hv_pmos w=4u l=1u ng=1

* leakage mirror onto hold
xleak leak leak vss vss sg13_hv_nmos w=1u l=2u ng=1
xcancel hold leak vss vss sg13_hv_nmos w=1u l=2u ng=1

* lockout while s1 is on
xlockout gate s1b vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1

* s1, the pmos well on the guard
xs1n hold s1 g vss sg13_hv_nmos w=10u l=0.45u ng=1
xs1p hold s1b g g sg13_hv_pmos w=8u l=0.4u ng=1

.ends core
