* function: 300 mV at 100 kHz, reset with the input still on, 50 mV at 10 kHz

.include benches/harness.inc

* sine bursts that start and stop on zero crossings
.param t1=25u f1=100k a1=0.15 n1=20
.param t2=240u f2=10k a2=0.025 n2=5
bsig sig 0 v = 0.6
+ + a1*sin(2*pi*f1*(time-t1))*((time>t1)&&(time<t1+n1/f1))
+ + a2*sin(2*pi*f2*(time-t2))*((time>t2)&&(time<t2+n2/f2))

* reset at start, and again over the last half of the 300 mV burst
vrst rstsrc 0 pwl(0 {vdd} 20u {vdd} 20.005u 0 130u 0 130.005u {vdd} 230u {vdd} 230.005u 0)
vtest testsrc 0 0
vpreset presetsrc 0 0

* tester idle on tp
rtp tp 0 100meg
ctp tp 0 50p

.control
tran 50n 745u 0 50n
meas tran peak1 max v(vin) from=25u to=125u
meas tran held1 find v(out) at=122.5u
meas tran peak2 max v(vin) from=240u to=740u
meas tran held2 find v(out) at=715u
meas tran reset_level find v(out) at=230u
let error1 = 1000*(held1 - peak1)
let error2 = 1000*(held2 - peak2)
let reset_mv = 1000*(reset_level - 0.6)
echo "held_mv = $&held1 peak_mv = $&peak1"
print error1 error2 reset_mv
echo "error_mv = $&error1"
echo "error_mv = $&error2"
.endc

.end
