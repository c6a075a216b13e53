* whole circuit: a sine from reset, read half a period after its last crest

.include benches/harness.inc

* the case, written in by model/blocks.py
* The amplitude starts at first, moves to final over span, beginning change after the sine starts,
* and the sine runs for periods whole periods. A plain run has first equal to final.
.param {case}
.param t0=25u period={1/freq} read={t0+(periods-0.25)*period}
.func amplitude(t) {first + (final - first)*min(max((t - t0 - change)/span, 0), 1)}
bsig sig 0 v = 0.6 + amplitude(time)*sin(2*pi*freq*(time-t0))*((time>t0)&&(time<t0+periods*period))

vrst rstsrc 0 pwl(0 {vdd} 20u {vdd} 20.005u 0)
vtest testsrc 0 0
vpreset presetsrc 0 0

* time-step pacing at each pin edge (benches/pace.inc)
xpace1 pace t=20u
rtp tp 0 100meg
ctp tp 0 50p

.csparam period={period} read={read} stop={read+period/100}

.control
save v(vin) v(out)
let step = period/500
tran $&step $&stop 0 $&step
let start = read - 0.75*period
meas tran crest max v(vin) from=$&start to=$&read
meas tran held find v(out) at=$&read
let error = 1000*(held - crest)
echo "model transistor_error_mv $&error"
.endc

.end
