* peak10k: held peak against amplitude, 50 to 300 mV at 10 kHz

.include benches/harness.inc

* six bursts of three periods, amplitude up by 50 mV each from 50 mV, phase continuous
.param t0=25u f=10k span=300u
bsig sig 0 v = 0.6 + 0.05*(1+floor((time-t0)/span))*sin(2*pi*f*(time-t0))*((time>t0)&&(time<t0+6*span))

vrst rstsrc 0 pwl(0 {vdd} 20u {vdd} 20.005u 0)
vtest testsrc 0 0
vpreset presetsrc 0 0

* time-step pacing at each pin edge (benches/pace.inc)
xpace1 pace t=20u
rtp tp 0 100meg
ctp tp 0 50p

.control
tran 100n 1825u 0 200n
echo "# peak at the pin and held value per burst, V" > peaks.txt
let k = 0
while k < 6
  let start = 25e-6 + k*300e-6
  let stop = start + 300e-6
  let read = start + 275e-6
  meas tran pk max v(vin) from=$&start to=$&stop
  meas tran held find v(out) at=$&read
  let error = 1000*(held - pk)
  echo "point $&pk $&held" >> peaks.txt
  echo "error_mv = $&error"
  let k = k + 1
end
.endc

.end
