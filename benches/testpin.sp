* testpin: read out on tp against the hold node, entering test read with tp at 0 V and at 0.9 V, then preset up and down through tp

.include benches/harness.inc

* 200 mV at 10 kHz for three periods
.param t0=25u f=10k
bsig sig 0 v = 0.6 + 0.2*sin(2*pi*f*(time-t0))*((time>t0)&&(time<t0+3/f))

* modes: reset, acquire, test read entered with tp at 0 V, normal, tp forced to 0.9 V,
* test read entered with tp at 0.9 V, preset up, read, preset down, read
vrst rstsrc 0 pwl(0 {vdd} 20u {vdd} 20.005u 0)
vtest testsrc 0 pwl(0 0 340u 0 340.005u {vdd} 600u {vdd} 600.005u 0 700u 0 700.005u {vdd})
vpreset presetsrc 0 pwl(0 0 1000u 0 1000.005u {vdd} 2000u {vdd} 2000.005u 0 2300u 0 2300.005u {vdd} 3300u {vdd} 3300.005u 0)

* time-step pacing at each pin edge (benches/pace.inc)
xpace1 pace t=20u
xpace2 pace t=340u
xpace3 pace t=600u
xpace4 pace t=700u
xpace5 pace t=1000u
xpace6 pace t=2000u
xpace7 pace t=2300u
xpace8 pace t=3300u

* tester: 100 MOhm and 50 pF, starting discharged, forcing through 50 Ohm before the second entry and inside each preset
rtp tp 0 100meg
ctp tp 0 50p ic=0
vforce force 0 pwl(0 0.9 2100u 0.9 2100.1u 0.6)
vforceon forceon 0 pwl(0 0 610u 0 610.1u 1 650u 1 650.1u 0 1000.1u 0 1000.2u 1 1999u 1 1999.1u 0 2300.1u 0 2300.2u 1 3299u 1 3299.1u 0)
sforce force tpforce forceon 0 swforce
rforce tpforce tp 50
.model swforce sw vt=0.5 vh=0.1 ron=1 roff=1e12

.control
save v(tp) v(out) v(xdut.hold)
tran 100n 3600u 0 500n

* hold change across each test-read entry, from just before test rises to 60 us after
meas tran low_before find v(xdut.hold) at=339.9u
meas tran low_after find v(xdut.hold) at=400u
meas tran low_tp find v(tp) at=339.9u
meas tran high_before find v(xdut.hold) at=699.9u
meas tran high_after find v(xdut.hold) at=760u
meas tran high_tp find v(tp) at=699.9u
let entry_low = 1000*(low_after - low_before)
let entry_high = 1000*(high_after - high_before)
echo "entry with tp at $&low_tp V, hold moved"
echo "entry_mv = $&entry_low"
echo "entry with tp at $&high_tp V, hold moved"
echo "entry_mv = $&entry_high"

* tp against the hold at the same instant
meas tran read_tp find v(tp) at=590u
meas tran read_hold find v(xdut.hold) at=590u
meas tran high_read_tp find v(tp) at=990u
meas tran high_read_hold find v(xdut.hold) at=990u
meas tran up_tp find v(tp) at=2290u
meas tran up_hold find v(xdut.hold) at=2290u
meas tran down_tp find v(tp) at=3590u
meas tran down_hold find v(xdut.hold) at=3590u
let read_error = 1000*(read_tp - read_hold)
let high_read_error = 1000*(high_read_tp - high_read_hold)
let up_error = 1000*(up_tp - up_hold)
let down_error = 1000*(down_tp - down_hold)
let up_preset_mv = 1000*(up_hold - 0.9)
let down_preset_mv = 1000*(down_hold - 0.6)
print up_preset_mv down_preset_mv
echo "error_mv = $&read_error"
echo "error_mv = $&high_read_error"
echo "error_mv = $&up_error"
echo "error_mv = $&down_error"
.endc

.end
