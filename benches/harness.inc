* shared testbench sources and loads around the whole circuit

.include spice/itapek.spice

xdut vdd 0 vin vcm iref rst test preset out tp itapek

* supply and reference
vdd vdd 0 {vdd}
iiref vdd iref 0.5u
rirefleak iref 0 1g

* common mode through 1 kOhm
vvcm vcmsrc 0 0.6
rvcm vcmsrc vcm 1k

* sensor through 10 kOhm
rsig sig vin 10k

* control pins through 1 kOhm
rrst rstsrc rst 1k
rtest testsrc test 1k
rpreset presetsrc preset 1k

* adc load
cadc out 0 2p

.include benches/reset_levels.inc
.include benches/pace.inc
