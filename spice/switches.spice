* switches: hv reset and preset gates on g, lv read-out gates on out

.subckt switches vdd vss g out vcm tp s2 s2b s3 s3b s4 s4b s5 s5b

* s2, g to vcm
* near 0.6 V the PMOS carries the current, so its well is tied to g to remove the
* body effect. W/L of 15 gives 0.26 MOhm at ss_cold, a third of the reset budget
xs2n g s2 vcm vss sg13_hv_nmos w=6u l=0.45u ng=1
xs2p g s2b vcm g sg13_hv_pmos w=6u l=0.4u ng=1

* s4, g to tp
* same as s2, it presets upward to 0.9 V and downward to 0.6 V
xs4n g s4 tp vss sg13_hv_nmos w=6u l=0.45u ng=1
xs4p g s4b tp g sg13_hv_pmos w=6u l=0.4u ng=1

* s3, g to out
* carries only leakage in hold, kept small for low injection on g
xs3n g s3 out vss sg13_lv_nmos w=1u l=0.13u ng=1
xs3p g s3b out vdd sg13_lv_pmos w=2u l=0.13u ng=1

* s5, tp to out
* a few kOhm against the 100 MOhm tester load
xs5n tp s5 out vss sg13_lv_nmos w=4u l=0.13u ng=1
xs5p tp s5b out vdd sg13_lv_pmos w=8u l=0.13u ng=1

.ends switches
