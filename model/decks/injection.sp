* core: hold step as the comparator turns the charge device off

xbias vdd 0 iref nbias pbias bias
xcore vdd 0 vin hold hold g nbias pbias s1 s1b core
xchold1 hold 0 cap_cmim w=57.7u l=57.7u
xchold2 hold 0 cap_cmim w=57.7u l=57.7u

vdd vdd 0 {vdd}
iiref vdd iref 0.5u
rirefleak iref 0 1g
vg g 0 0.8
vs1 s1 0 0
vs1b s1b 0 {vdd}

* the hold settles a trip below vin, then vin falls 100 mV in 100 ns
vvin vin 0 pwl(0 0.8 20u 0.8 20.1u 0.7)
.ic v(hold)=0.79

* capacitance of the hold plates at this corner
xcplate plate 0 cap_cmim w=57.7u l=57.7u
xcplate2 plate 0 cap_cmim w=57.7u l=57.7u
vplate plate 0 dc 0 ac 1

.control
ac lin 1 1meg 1meg
let hold_pf = 1e12*abs(i(vplate))/(2*pi*1e6)
echo "model hold_pf $&hold_pf"
tran 10n 30u
meas tran before find v(hold) at=19.9u
meas tran earlier find v(hold) at=18.9u
meas tran after find v(hold) at=29.9u
let step_mv = 1000*(after - before)
let creep_mv = 1000*(before - earlier)
echo "model injection_mv $&step_mv"
echo "model creep_mv_per_us $&creep_mv"
.endc

.end
