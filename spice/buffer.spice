* buffer: symmetrical current-mirror ota, used as a unity-gain follower

.subckt buffer vdd vss inp inn out nbias

* tail, 1 uA, one long device so the pair keeps its headroom at 0.6 V in
xtail tail nbias vss vss sg13_lv_nmos w=2u l=4u

* input pair, 36 um2 each for matching; w/l 1/4 keeps vgs near 0.4 V so the
* drains stay out of triode at 0.9 V in on a 1.08 V supply
xin1 up inp tail vss sg13_lv_nmos w=3u l=12u
xin2 down inn tail vss sg13_lv_nmos w=3u l=12u

* pmos mirrors, 1:2, each device a self-cascode pair on one gate
* top 8u/4u sets the current and the match, bottom 16u/1u lifts the output
* resistance with under 0.1 V of extra headroom; the diodes carry the same
* pair so both sides of each mirror see the same inner drain voltage
xup1 up_inner up vdd vdd sg13_lv_pmos w=8u l=4u
xup2 up up up_inner vdd sg13_lv_pmos w=16u l=1u
xdown1 down_inner down vdd vdd sg13_lv_pmos w=8u l=4u
xdown2 down down down_inner vdd sg13_lv_pmos w=16u l=1u

* source side, two units of the up diode
xsource1 source_inner up vdd vdd sg13_lv_pmos w=8u l=4u
xsource2 source_inner up vdd vdd sg13_lv_pmos w=8u l=4u
xsource3 out up source_inner vdd sg13_lv_pmos w=16u l=1u
xsource4 out up source_inner vdd sg13_lv_pmos w=16u l=1u

* turn-round side, two units of the down diode
xturn1 turn_inner down vdd vdd sg13_lv_pmos w=8u l=4u
xturn2 turn_inner down vdd vdd sg13_lv_pmos w=8u l=4u
xturn3 turn down turn_inner vdd sg13_lv_pmos w=16u l=1u
xturn4 turn down turn_inner vdd sg13_lv_pmos w=16u l=1u

* nmos turn-round, 1:1 at 1 uA, 64 um2 each for matching
* the stacked diodes put turn near the middle of the output range, so the
* turn-round pmos sees about the drain voltage of the source pmos; the
* narrow cascode sets that level and holds sink_inner equal to sink
xsink1 turn turn sink vss sg13_lv_nmos w=1u l=8u
xsink2 sink sink vss vss sg13_lv_nmos w=4u l=16u
xsink3 out turn sink_inner vss sg13_lv_nmos w=1u l=8u
xsink4 sink_inner sink vss vss sg13_lv_nmos w=4u l=16u

* compensation, about 4.5 pF on out; brings the unity-gain frequency down to
* about 0.35 MHz, well below the mirror poles of the large matched devices
xcomp out vss cap_cmim w=55u l=55u

.ends buffer
