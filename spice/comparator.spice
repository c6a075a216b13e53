.subckt comparator vdd vss inp inn nbias out mirror

* tail, 1 uA from nbias
xtail tail nbias vss vss sg13_lv_nmos w=2u l=4u ng=1

* input pair
* w/l 30 keeps the sense device in weak inversion while it carries the whole tail in hold
* (vgs 0.16 V at ff_hot), where its gate draws under 2 pA at 0.9 V; 30 um2 each for matching
xinp mirror inp tail vss sg13_lv_nmos w=30u l=1u ng=6
xinn first inn tail vss sg13_lv_nmos w=30u l=1u ng=6

* mirror load, 40 um2 each, weak inversion for headroom at 0.9 V in
* mirror is a port so that the core can feed its charge-current copy into the diode
xloadp mirror mirror vdd vdd sg13_lv_pmos w=20u l=2u ng=4
xloadn first mirror vdd vdd sg13_lv_pmos w=20u l=2u ng=4

* hold clamp
* an nmos follower from vdd with its gate on the output. While the output is high it holds
* first a vgs below vdd, so the sense device's drain stays about 0.2 V above the tail and its
* channel never inverts; while charging the output is low and the follower is off
xclamp vdd out first vss sg13_lv_nmos w=1u l=2u ng=1

* second stage
* the pull-up is far stronger than the 1 uA sink even at the clamped level of first, so in
* hold the output sits within 2 mV of vdd and the charge gate at the replica's gate level
xpull out first vdd vdd sg13_lv_pmos w=80u l=1u ng=16
xsink out nbias vss vss sg13_lv_nmos w=2u l=4u ng=1

* miller capacitor with series zero resistor
xcc first comp cap_cmim w=14u l=14u
xrz comp out vss rhigh w=0.5u l=456u

.ends comparator
