.subckt comparator vdd vss inp inn nbias out mirror lockout lockoutb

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

* clamp on first
* an nmos follower from vdd with its gate on the output. In hold the output sits at vdd, so it is
* a diode from vdd that stops first a vgs below vdd; while charging the output is low and it lets
* go. W/L 4 keeps that vgs small, which lifts the sense device's drain to about 0.1 V above the
* tail at ss_cold
xclamp vdd out first vss sg13_lv_nmos w=4u l=1u ng=1

* first stage held at its hold level while lockout is high (lockoutb low)
* vin can stand above the hold through a reset. Left free, first would then rest at vdd, and the
* charge gate would fall to full drive as soon as the lockout lets go. The switch on the load diode
* takes the vin side's current straight from vdd, so the loads and the sink's copy carry nothing,
* and the sink, the tail's own size, stands in for the sense device: first sits where the clamp
* carries one tail current, as in hold. A sink that fought the load instead had to take twice the
* tail, all of it from vdd through the clamp (design notes, "Supply current in reset").
* The switch is small and sits beside the lockout on s1b's existing track: its channel charge and
* a track of s1b along the diode's kicked the diode, and through the vin device vin, when it opened.
* Off, it leaks from vdd into the diode, which only takes current from the loads
xmirroroff mirror lockoutb vdd vdd sg13_lv_pmos w=0.5u l=0.4u ng=1
xhold first lockout holdsink vss sg13_lv_nmos w=0.5u l=0.5u ng=1
xholdsink holdsink nbias vss vss sg13_lv_nmos w=2u l=4u ng=1

* second stage
* a large pull-up's gate would be most of the charge that first must move before the output
* falls, so it is small. The sink follows the vin side of the pair (1.75 times the diode current),
* so it is off in hold and the output sits at vdd with the charge gate at the replica's level
xpull out first vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2
xsinkcopy sinkd mirror vdd vdd sg13_lv_pmos w=5u l=2u ng=1
xsinkdiode sinkd sinkd vss vss sg13_lv_nmos w=1u l=4u ng=1
xsink out sinkd vss vss sg13_lv_nmos w=7u l=4u ng=2

* miller capacitor with series zero resistor
xcc first comp cap_cmim w=10u l=10u
xrz comp out vss rhigh w=0.5u l=456u

.ends comparator
