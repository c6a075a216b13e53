* buffer: symmetrical current-mirror ota, used as a unity-gain follower

.subckt buffer vdd vss inp inn out nbias

* tail, three copies of the 1u/4u bias device at 0.5 uA each
xtail1 tail nbias vss vss sg13_lv_nmos w=1u l=4u
xtail2 tail nbias vss vss sg13_lv_nmos w=1u l=4u
xtail3 tail nbias vss vss sg13_lv_nmos w=1u l=4u

* input pair, 700 um2 each for about 0.2 mV sigma across the pair
* w/l 28 keeps the gate in weak inversion, which holds the tunnelling from inp to about
* 6 pA at 0.9 V when fast and hot. The fingers stay at 10 um because wider lv fingers
* run at a lower vgs and would leave the drains too close to the tail at 1.08 V
xin1 up inp tail vss sg13_lv_nmos w=140u l=5u ng=14
xin2 down inn tail vss sg13_lv_nmos w=140u l=5u ng=14

* pmos loads, plain diodes
* w/l 80 holds vsg near 0.34 V at ss_cold, so the input drains sit 75 mV above the tail
* at 0.9 V in. 500 um2 each, since in weak inversion their offset refers to the input
* about one for one
xup up up vdd vdd sg13_lv_pmos w=200u l=2.5u ng=20
xdown down down vdd vdd sg13_lv_pmos w=200u l=2.5u ng=20

* output mirrors, 1:1, each a self-cascode on the diode gate
* the top copies the diode, and the wide bottom holds its drain about 35 mV below vdd.
* The stack then still saturates in the 0.18 V left at 0.9 V out, with several times the
* output resistance of one device, and delivers about three quarters of the diode current
xsource1 source_inner up vdd vdd sg13_lv_pmos w=200u l=2.5u ng=20
xsource2 out up source_inner vdd sg13_lv_pmos w=400u l=1.5u ng=40
xturn1 turn_inner down vdd vdd sg13_lv_pmos w=200u l=2.5u ng=20
xturn2 turn down turn_inner vdd sg13_lv_pmos w=400u l=1.5u ng=40

* nmos turn-round, cascoded 1:1
* the long bottom devices run in moderate inversion, where their offset refers to the
* input at about a third. The narrow cascode diode puts turn between 0.67 and 0.83 V
* over the corners, near the middle of the output range
xsink1 turn turn sink vss sg13_lv_nmos w=1u l=8u
xsink2 sink sink vss vss sg13_lv_nmos w=4u l=32u
xsink3 out turn sink_inner vss sg13_lv_nmos w=1u l=8u
xsink4 sink_inner sink vss vss sg13_lv_nmos w=4u l=32u

* compensation, about 17 pF on out
* the large matched mirrors put their poles only a few times above the unity-gain
* frequency, and the load holds that frequency near 0.15 MHz
xcomp out vss cap_cmim w=106u l=106u

.ends buffer
