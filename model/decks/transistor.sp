* whole circuit: 200 mV at 10 kHz from reset, read half a period after the third crest

.include benches/harness.inc

.param t0=25u f=10k amplitude=0.2
bsig sig 0 v = 0.6 + amplitude*sin(2*pi*f*(time-t0))*((time>t0)&&(time<t0+3/f))

vrst rstsrc 0 pwl(0 {vdd} 20u {vdd} 20.005u 0)
vtest testsrc 0 0
vpreset presetsrc 0 0
rtp tp 0 100meg
ctp tp 0 50p

.control
tran 100n 300u 0 200n
meas tran crest max v(vin) from=25u to=300u
meas tran held find v(out) at=300u
let error = 1000*(held - crest)
echo "model transistor_error_mv $&error"
.endc

.end
