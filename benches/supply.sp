* supply: idle current in normal mode, test and preset left open, then with a 300 mV, 100 kHz input running,
* then with rst held high and that input still running

.include benches/harness.inc

* vin at the common mode until 200 us, then 300 mV at 100 kHz from a zero crossing,
* reference fed from vdd so it is counted
.param tin=200u f=100k
bsig sig 0 v = 0.6 + 0.3*sin(2*pi*f*(time-tin))*(time>tin)
vrst rstsrc 0 pwl(0 {vdd} 20u {vdd} 20.005u 0 400u 0 400.005u {vdd})

* time-step pacing at each pin edge (benches/pace.inc)
xpace1 pace t=20u
xpace2 pace t=400u
rtp tp 0 100meg
ctp tp 0 50p

.control
save i(vdd) v(test) v(preset) v(xdut.hold)
tran 50n 500u 0 50n

* idle
meas tran idd avg i(vdd) from=150u to=200u
meas tran test_level find v(test) at=200u
meas tran preset_level find v(preset) at=200u
let idd_ua = -1e6*idd
print test_level preset_level
echo "idd_ua = $&idd_ua"

* running, over the last ten periods once the hold has reached the crest
meas tran idd_running avg i(vdd) from=300u to=400u
let idd_running_ua = -1e6*idd_running
echo "idd_running_ua = $&idd_running_ua"

* reset, rst high from 400 us with the input running, over the last five periods once the hold
* has been pulled back to the common mode. The specification's supply row names no mode, and a tag
* may hold the detector in reset between measurements, so this is a second idd_ua
meas tran idd_reset avg i(vdd) from=450u to=500u
meas tran reset_hold find v(xdut.hold) at=450u
echo "hold at the start of the reset window: $&reset_hold V"
let idd_reset_ua = -1e6*idd_reset
echo "idd_ua = $&idd_reset_ua"
.endc

.end
