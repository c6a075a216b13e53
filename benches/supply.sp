* supply: idle current in normal mode, test and preset left open, then with a 300 mV, 100 kHz input running

.include benches/harness.inc

* vin at the common mode until 200 us, then 300 mV at 100 kHz from a zero crossing,
* reference fed from vdd so it is counted
.param tin=200u f=100k
bsig sig 0 v = 0.6 + 0.3*sin(2*pi*f*(time-tin))*(time>tin)
vrst rstsrc 0 pwl(0 {vdd} 20u {vdd} 20.005u 0)

* time-step pacing at each pin edge (benches/pace.inc)
xpace1 pace t=20u
rtp tp 0 100meg
ctp tp 0 50p

.control
save i(vdd) v(test) v(preset)
tran 50n 400u 0 50n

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
.endc

.end
