* step100k: 50 mV then 300 mV at 100 kHz, input kept on to 1 ms

.include benches/harness.inc

.param t0=25u f=100k tstep=105u
bsig sig 0 v = 0.6 + (0.05+0.25*(time>tstep))*sin(2*pi*f*(time-t0))*(time>t0)

vrst rstsrc 0 pwl(0 {vdd} 20u {vdd} 20.005u 0)
vtest testsrc 0 0
vpreset presetsrc 0 0
rtp tp 0 100meg
ctp tp 0 50p

.control
tran 50n 1m 0 50n
meas tran pk max v(vin) from=900u to=1m
meas tran out200 find v(out) at=305u
meas tran outend find v(out) at=1m
let creep_mv = 1000*(outend - out200)
let error_end_mv = 1000*(outend - pk)
print creep_mv error_end_mv
echo "step_us = 105" > step.txt
wrdata out.dat v(out)
.endc

.end
