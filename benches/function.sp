* function: 300 mV at 100 kHz, 50 mV at 10 kHz after a reset, reset released at a crest

.include benches/harness.inc

* 300 mV at 100 kHz runs on through the first reset, the 50 mV burst starts and
* stops on zero crossings, and the last 300 mV sine at 10 kHz runs through the second reset
.param t1=25u f1=100k a1=0.3 n1=20
.param t2=240u f2=10k a2=0.05 n2=5
.param t3=760u f3=10k a3=0.3
bsig sig 0 v = 0.6
+ + a1*sin(2*pi*f1*(time-t1))*((time>t1)&&(time<t1+n1/f1))
+ + a2*sin(2*pi*f2*(time-t2))*((time>t2)&&(time<t2+n2/f2))
+ + a3*sin(2*pi*f3*(time-t3))*(time>t3)

* first reset over the second half of the 100 kHz burst; the second one
* releases on the third crest of the 10 kHz sine, with the hold at the common mode
vrst rstsrc 0 pwl(0 {vdd} 20u {vdd} 20.005u 0 125u 0 125.005u {vdd} 225u {vdd} 225.005u 0
+ 750u 0 750.005u {vdd} 985u {vdd} 985.005u 0)
vtest testsrc 0 0
vpreset presetsrc 0 0

* time-step pacing at each pin edge (benches/pace.inc)
xpace1 pace t=20u
xpace2 pace t=125u
xpace3 pace t=225u
xpace4 pace t=750u
xpace5 pace t=985u

* tester idle on tp
rtp tp 0 100meg
ctp tp 0 50p

.control
save v(vin) v(out) v(xdut.hold)
tran 50n 1140u 0 50n

* each read half a period after the last peak before it
meas tran peak1 max v(vin) from=25u to=122.5u
meas tran held1 find v(out) at=122.5u
meas tran peak2 max v(vin) from=240u to=715u
meas tran held2 find v(out) at=715u
meas tran peak3 max v(vin) from=985u to=1135u
meas tran held3 find v(out) at=1135u
let error1 = 1000*(held1 - peak1)
let error2 = 1000*(held2 - peak2)
let error3 = 1000*(held3 - peak3)
echo "300 mV at 100 kHz: held $&held1 V, peak $&peak1 V"
echo "50 mV at 10 kHz after reset: held $&held2 V, peak $&peak2 V"
echo "300 mV at 10 kHz, reset released at a crest: held $&held3 V, peak $&peak3 V"
echo "error_mv = $&error1"
echo "error_mv = $&error2"
echo "error_mv = $&error3"

* hold and out against the common mode 1 us before rst falls in the crest release,
* with the 300 mV input running through the reset
meas tran reset_hold find v(xdut.hold) at=984u
meas tran reset_out find v(out) at=984u
let reset_mv = 1000*(reset_hold - 0.6)
let reset_out_mv = 1000*(reset_out - 0.6)
echo "reset_mv = $&reset_mv"
echo "reset_out_mv = $&reset_out_mv"
.endc

.end
