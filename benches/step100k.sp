* step100k: 50 mV then 300 mV at 100 kHz, input kept on to 1 ms, beside a reference fed 300 mV from reset

.include benches/harness.inc

.param t0=25u f=100k tstep=105u
bsig sig 0 v = 0.6 + (0.05+0.25*(time>tstep))*sin(2*pi*f*(time-t0))*(time>t0)

vrst rstsrc 0 pwl(0 {vdd} 20u {vdd} 20.005u 0)
vtest testsrc 0 0
vpreset presetsrc 0 0

* time-step pacing at each pin edge (benches/pace.inc)
xpace1 pace t=20u
rtp tp 0 100meg
ctp tp 0 50p

* reference: a second detector on the same supply, common mode and reset, fed 300 mV from the start
xref vdd 0 vinref vcm irefref rst testref presetref outref tpref itapek
bsigref sigref 0 v = 0.6 + 0.3*sin(2*pi*f*(time-t0))*(time>t0)
rsigref sigref vinref 10k
iirefref vdd irefref 0.5u
rirefrefleak irefref 0 1g
rtestref testref 0 1k
.nodeset v(xref.s1)={vdd} v(xref.s1b)=0 v(xref.s2)={vdd} v(xref.s2b)=0 v(xref.s3)=0 v(xref.s3b)={vdd}
.nodeset v(xref.s4)=0 v(xref.s4b)={vdd} v(xref.s5)=0 v(xref.s5b)={vdd}
rpresetref presetref 0 1k
cadcref outref 0 2p
rtpref tpref 0 100meg
ctpref tpref 0 50p

.control
save v(out) v(outref) v(vin)
tran 50n 1m 0 50n
meas tran pk max v(vin) from=900u to=1m
meas tran out200 find v(out) at=305u
meas tran outend find v(out) at=1m
meas tran refend find v(outref) at=1m
let creep_mv = 1000*(outend - out200)
let error_end_mv = 1000*(outend - pk)
let reference_end_mv = 1000*(refend - pk)
print creep_mv error_end_mv reference_end_mv
echo "step_us = 105" > step.txt
echo "peak_v = $&pk" >> step.txt
wrdata out.dat v(out) v(outref)
.endc

.end
