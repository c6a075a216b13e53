* testpin: read out on tp against the hold node, then preset up and down through tp

.include benches/harness.inc

* 200 mV at 10 kHz for three periods
.param t0=25u f=10k
bsig sig 0 v = 0.6 + 0.2*sin(2*pi*f*(time-t0))*((time>t0)&&(time<t0+3/f))

* modes: reset, acquire, test read, preset up, read, preset down, read
vrst rstsrc 0 pwl(0 {vdd} 20u {vdd} 20.005u 0)
vtest testsrc 0 pwl(0 0 340u 0 340.005u {vdd})
vpreset presetsrc 0 pwl(0 0 600u 0 600.005u {vdd} 1600u {vdd} 1600.005u 0 1900u 0 1900.005u {vdd} 2900u {vdd} 2900.005u 0)

* tester: 100 MOhm and 50 pF, starting discharged, forcing through 50 Ohm inside each preset
rtp tp 0 100meg
ctp tp 0 50p ic=0
vforce force 0 pwl(0 0.9 1700u 0.9 1700.1u 0.6)
vforceon forceon 0 pwl(0 0 600.1u 0 600.2u 1 1599u 1 1599.1u 0 1900.1u 0 1900.2u 1 2899u 1 2899.1u 0)
sforce force tpforce forceon 0 swforce
rforce tpforce tp 50
.model swforce sw vt=0.5 vh=0.1 ron=1 roff=1e12

.control
tran 100n 3200u 0 500n
meas tran before_entry find v(xdut.hold) at=339u
meas tran after_entry find v(xdut.hold) at=400u
meas tran read_tp find v(tp) at=590u
meas tran read_hold find v(xdut.hold) at=590u
meas tran up_tp find v(tp) at=1890u
meas tran up_hold find v(xdut.hold) at=1890u
meas tran down_tp find v(tp) at=3190u
meas tran down_hold find v(xdut.hold) at=3190u
let read_error = 1000*(read_tp - read_hold)
let up_error = 1000*(up_tp - up_hold)
let down_error = 1000*(down_tp - down_hold)
let up_preset_mv = 1000*(up_hold - 0.9)
let down_preset_mv = 1000*(down_hold - 0.6)
* hold change across the test-read entry, tp starting at 0 V
let entry_mv = 1000*(after_entry - before_entry)
echo "entry_mv = $&entry_mv"
print up_preset_mv down_preset_mv
echo "error_mv = $&read_error"
echo "error_mv = $&up_error"
echo "error_mv = $&down_error"
.endc

.end
