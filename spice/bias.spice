* bias: NMOS mirror from iref, PMOS leg for the sources

.subckt bias vdd vss iref nbias pbias

* reference diode (0.5 uA in), pin through a short rppd
xn1 nbias nbias vss vss sg13_lv_nmos w=1u l=4u ng=1
xrin iref nbias vss rppd w=0.5u l=1u

* pbias leg, 0.5 uA
xn3 pbias nbias vss vss sg13_lv_nmos w=1u l=4u ng=1
xp3 pbias pbias vdd vdd sg13_lv_pmos w=2u l=4u ng=1

.ends bias
