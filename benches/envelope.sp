* envelope: amplitudes that rise over 20 periods and small steps up without reset, ending at 300 and 50 mV

.include benches/harness.inc

* timeline in periods of freq
* Each case starts with a 100 us reset while its end amplitude runs, then begins its own
* envelope on a rising zero crossing of one continuous sine, so that every change of amplitude
* is phase continuous
.param freq=100k
.param period={1/freq} reset=100u
.param begin0={reset} end0={begin0+30*period}
.param begin1={end0+reset} end1={begin1+20*period}
.param begin2={end1+reset} end2={begin2+20*period}
.param begin3={end2+reset} end3={begin3+30*period}
.param begin4={end3+reset} end4={begin4+20*period}
.param begin5={end4+reset} end5={begin5+20*period}

* ramp from 0 to final over 20 periods, or a step from first to final after 10 periods,
* with the final amplitude before begin
.func ramp_to(t, begin, final) = {t < begin ? final : final*min((t - begin)/(20*period), 1)}
.func step_to(t, begin, first, final) = {t < begin || t >= begin + 10*period ? final : first}
bsig sig 0 v = 0.6 + sin(2*pi*freq*time)*(
+ (time < end0)*ramp_to(time, begin0, 0.3)
+ + (time >= end0)*(time < end1)*step_to(time, begin1, 0.28, 0.3)
+ + (time >= end1)*(time < end2)*step_to(time, begin2, 0.297, 0.3)
+ + (time >= end2)*(time < end3)*ramp_to(time, begin3, 0.05)
+ + (time >= end3)*(time < end4)*step_to(time, begin4, 0.03, 0.05)
+ + (time >= end4)*step_to(time, begin5, 0.047, 0.05))

* reset before each case
vrst rstsrc 0 pwl(0 {vdd} {begin0} {vdd} {begin0+5n} 0
+ {end0} 0 {end0+5n} {vdd} {begin1} {vdd} {begin1+5n} 0
+ {end1} 0 {end1+5n} {vdd} {begin2} {vdd} {begin2+5n} 0
+ {end2} 0 {end2+5n} {vdd} {begin3} {vdd} {begin3+5n} 0
+ {end3} 0 {end3+5n} {vdd} {begin4} {vdd} {begin4+5n} 0
+ {end4} 0 {end4+5n} {vdd} {begin5} {vdd} {begin5+5n} 0)
vtest testsrc 0 0
vpreset presetsrc 0 0

* time-step pacing at each pin edge (benches/pace.inc)
xpace1 pace t={begin0}
xpace2 pace t={end0}
xpace3 pace t={begin1}
xpace4 pace t={end1}
xpace5 pace t={begin2}
xpace6 pace t={end2}
xpace7 pace t={begin3}
xpace8 pace t={end3}
xpace9 pace t={begin4}
xpace10 pace t={end4}
xpace11 pace t={begin5}

* tester idle on tp
rtp tp 0 100meg
ctp tp 0 50p

.csparam period={period}
.csparam end0={end0} end1={end1} end2={end2} end3={end3} end4={end4} end5={end5}

.control
save v(vin) v(out)
let step = period/200
tran $&step $&end5 0 $&step

* each read half a period after the last crest, against the peak over the last period
compose ends values $&end0 $&end1 $&end2 $&end3 $&end4 $&end5
let index = 0
foreach case ramp_to_300mV step_280_to_300mV step_297_to_300mV ramp_to_50mV step_30_to_50mV step_47_to_50mV
  let stop = ends[index]
  let start = stop - period
  let read = stop - period/4
  meas tran crest max v(vin) from=$&start to=$&stop
  meas tran held find v(out) at=$&read
  let error = 1000*(held - crest)
  echo "case $case: held $&held V, crest $&crest V"
  echo "error_mv = $&error"
  let index = index + 1
end
.endc

.end
