* control: mode decode and switch drivers

.subckt control vdd vss rst test preset s1 s1b s2 s2b s3 s3b s4 s4b s5 s5b

* pin pull-downs
* thick-oxide NMOS, two 0.3u x 88u in series per pin, sink 11 to 45 nA over corners.
* an lv stack of the same current has some 120 um2 of thin gate at vdd, and its
* tunnelling current lifts an undriven pin to 0.3 V at tt and 0.7 V at ff_hot
xpd_test1 test vdd test_pd vss sg13_hv_nmos w=0.3u l=88u ng=1
xpd_test2 test_pd vdd vss vss sg13_hv_nmos w=0.3u l=88u ng=1
xpd_preset1 preset vdd preset_pd vss sg13_hv_nmos w=0.3u l=88u ng=1
xpd_preset2 preset_pd vdd vss vss sg13_hv_nmos w=0.3u l=88u ng=1

* input decode
* x1 cells throughout, the largest load is about 30 fF of switch gate
xrstb rstb rst vdd vss sg13g2_inv_1
xtestb testb test vdd vss sg13g2_inv_1
xpresetn presetn test preset vdd vss sg13g2_nand2_1
xsel sel rstb presetn vdd vss sg13g2_nand2_1
xselb selb sel vdd vss sg13g2_inv_1

* interlocks
* each gate also waits for the driven outputs of the switches it must not overlap,
* so s3 never meets s1, s2 or s4, and s4 never meets s2 or s5
xn1 n1 selb s3 vdd vss sg13g2_nor2_1
xn2 n2 rstb s3 s4 vdd vss sg13g2_nor3_1
xn3 n3 sel s1 s2 s4 vdd vss sg13g2_nor4_1
xn4 n4 s1b rst s2 s5 vdd vss sg13g2_nor4_1
xn5 n5 rst testb preset s4 vdd vss sg13g2_nor4_1

* output drivers
xs1b s1b n1 vdd vss sg13g2_inv_1
xs1 s1 s1b vdd vss sg13g2_inv_1
xs2b s2b n2 vdd vss sg13g2_inv_1
xs2 s2 s2b vdd vss sg13g2_inv_1
xs3b s3b n3 vdd vss sg13g2_inv_1
xs3 s3 s3b vdd vss sg13g2_inv_1
xs4b s4b n4 vdd vss sg13g2_inv_1
xs4 s4 s4b vdd vss sg13g2_inv_1
xs5b s5b n5 vdd vss sg13g2_inv_1
xs5 s5 s5b vdd vss sg13g2_inv_1

.ends control
