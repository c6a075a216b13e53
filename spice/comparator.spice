.subckt comparator vdd vss inp inn nbias out mirror

* tail, 1 uA from nbias
xtail tail nbias vss vss sg13_lv_nmos w=2u l=4u ng=1

* input pair, long and narrow so vgs stays near 0.37 V at ss with the common mode at 0.9 V
xinp mirror inp tail vss sg13_lv_nmos w=2u l=5u ng=1
xinn first inn tail vss sg13_lv_nmos w=2u l=5u ng=1

* mirror load, wide enough for vsg near 0.4 V at ss
* mirror is a port so that the core can feed its charge-current copy into the diode
xloadp mirror mirror vdd vdd sg13_lv_pmos w=8u l=1u ng=1
xloadn first mirror vdd vdd sg13_lv_pmos w=8u l=1u ng=1

* swing clamps, off within a threshold of the trip
xclamplow first first mirror mirror sg13_lv_pmos w=4u l=2u ng=1
xclamphigh mirror mirror first first sg13_lv_pmos w=4u l=2u ng=1

* second stage, pull-up twice the load so it balances at 1 uA
xpull out first vdd vdd sg13_lv_pmos w=16u l=1u ng=1
xsink out nbias vss vss sg13_lv_nmos w=2u l=4u ng=1

* miller capacitor with series zero resistor
xcc first comp cap_cmim w=20u l=20u
xrz comp out vss rhigh w=0.5u l=456u

.ends comparator
