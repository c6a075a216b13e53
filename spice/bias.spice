* bias: cascoded NMOS mirror from iref, PMOS leg for the sources

.subckt bias vdd vss iref nbias ncasc pbias pcasc

* reference diode closed at the cascode drain (0.5 uA in), pin through a short rppd
xn1 nx1 nbias vss vss sg13_lv_nmos w=1u l=4u ng=1
xn1c nbias ncasc nx1 vss sg13_lv_nmos w=1u l=1u ng=1
xrin iref nbias vss rppd w=0.5u l=1u

* pbias leg, 0.5 uA; no cascode, so pbias never waits on ncasc
xn3 pbias nbias vss vss sg13_lv_nmos w=1u l=4u ng=1
xp3 pbias pbias vdd vdd sg13_lv_pmos w=2u l=4u ng=1

* ncasc: two stacked diodes at 0.25 uA, about one vgs above nbias
xp2 ncasc pbias vdd vdd sg13_lv_pmos w=1u l=4u ng=1
xn2c ncasc ncasc nx2 vss sg13_lv_nmos w=0.5u l=4u ng=1
xn2 nx2 nx2 vss vss sg13_lv_nmos w=0.5u l=4u ng=1

* pcasc: one long PMOS diode at 0.25 uA, a vsg plus about 0.15 V below vdd
xn4 nx4 nbias vss vss sg13_lv_nmos w=0.5u l=4u ng=1
xn4c pcasc ncasc nx4 vss sg13_lv_nmos w=0.5u l=1u ng=1
xp4 pcasc pcasc vdd vdd sg13_lv_pmos w=0.3u l=10u ng=1

.ends bias
