* peak1k: held peak at 1 kHz, 50 then 300 mV

.include benches/harness.inc

.param t0=25u f=1k span=3m
bsig sig 0 v = 0.6 + (0.05+0.25*(time>t0+span))*sin(2*pi*f*(time-t0))*((time>t0)&&(time<t0+2*span))

vrst rstsrc 0 pwl(0 {vdd} 20u {vdd} 20.005u 0)
vtest testsrc 0 0
vpreset presetsrc 0 0

* time-step pacing at each pin edge (benches/pace.inc)
xpace1 pace t=20u
rtp tp 0 100meg
ctp tp 0 50p

.control
tran 500n 6025u 0 1u
meas tran pk1 max v(vin) from=25u to=3025u
meas tran held1 find v(out) at=2775u
meas tran pk2 max v(vin) from=3025u to=6025u
meas tran held2 find v(out) at=5775u
let error1 = 1000*(held1 - pk1)
let error2 = 1000*(held2 - pk2)
echo "error_mv = $&error1"
echo "error_mv = $&error2"
.endc

.end
