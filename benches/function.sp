* function: resets released at crests of 50 and 300 mV, 300 mV at 100 kHz, 50 mV at 10 kHz after a reset

.include benches/harness.inc

* one continuous 10 kHz sine through the crest releases, 50 mV up to 200 us and 300 mV up to 500 us,
* each amplitude changing on a zero crossing; then 300 mV at 100 kHz for 20 periods, and 50 mV at
* 10 kHz for 5 periods, each starting and stopping on zero crossings
bsig sig 0 v = 0.6
+ + 0.05*sin(2*pi*10k*time)*(time<200u)
+ + 0.3*sin(2*pi*10k*time)*((time>=200u)&&(time<500u))
+ + 0.3*sin(2*pi*100k*(time-625u))*((time>625u)&&(time<825u))
+ + 0.05*sin(2*pi*10k*(time-840u))*((time>840u)&&(time<1340u))

* every run starts in reset. The first two releases fall on crests, at 25 us on the 50 mV sine and
* at 325 us on the 300 mV one; the reset from 725 us runs over the second half of the 100 kHz burst
vrst rstsrc 0 pwl(0 {vdd} 25u {vdd} 25.005u 0 180u 0 180.005u {vdd} 325u {vdd} 325.005u 0
+ 480u 0 480.005u {vdd} 620u {vdd} 620.005u 0 725u 0 725.005u {vdd} 825u {vdd} 825.005u 0)
vtest testsrc 0 0
vpreset presetsrc 0 0

* time-step pacing at each pin edge (benches/pace.inc)
xpace1 pace t=25u
xpace2 pace t=180u
xpace3 pace t=325u
xpace4 pace t=480u
xpace5 pace t=620u
xpace6 pace t=725u
xpace7 pace t=825u

* tester idle on tp
rtp tp 0 100meg
ctp tp 0 50p

.csparam supply={vdd} supply_alt={vdd_alt}

.control
save v(vin) v(out) v(xdut.hold)

* every case at the corner's supply, then the crest releases alone at the other end of the range
foreach alt 0 1
  if $alt eq 0
    tran 50n 1320u 0 50n
    let volts = supply
  else
    alterparam vdd = $&supply_alt
    reset
    tran 200n 476u 0 200n
    let volts = supply_alt
  end

  * each read half a period after the crest that follows the release
  meas tran peak_release50 max v(vin) from=25u to=175u
  meas tran held_release50 find v(out) at=175u
  meas tran peak_release300 max v(vin) from=325u to=475u
  meas tran held_release300 find v(out) at=475u
  let error_release50 = 1000*(held_release50 - peak_release50)
  let error_release300 = 1000*(held_release300 - peak_release300)
  echo "$&volts V, 50 mV at 10 kHz, reset released at a crest: held $&held_release50 V, peak $&peak_release50 V"
  echo "error_mv = $&error_release50"
  echo "$&volts V, 300 mV at 10 kHz, reset released at a crest: held $&held_release300 V, peak $&peak_release300 V"
  echo "error_mv = $&error_release300"

  * hold and out against the common mode 1 us before the 300 mV release, with that input
  * running through the reset
  meas tran reset_hold find v(xdut.hold) at=324u
  meas tran reset_out find v(out) at=324u
  let reset_mv = 1000*(reset_hold - 0.6)
  let reset_out_mv = 1000*(reset_out - 0.6)
  echo "reset_mv = $&reset_mv"
  echo "reset_out_mv = $&reset_out_mv"

  if $alt eq 0
    meas tran peak_burst max v(vin) from=625u to=722.5u
    meas tran held_burst find v(out) at=722.5u
    meas tran peak_small max v(vin) from=840u to=1315u
    meas tran held_small find v(out) at=1315u
    let error_burst = 1000*(held_burst - peak_burst)
    let error_small = 1000*(held_small - peak_small)
    echo "$&volts V, 300 mV at 100 kHz: held $&held_burst V, peak $&peak_burst V"
    echo "error_mv = $&error_burst"
    echo "$&volts V, 50 mV at 10 kHz after a reset: held $&held_small V, peak $&peak_small V"
    echo "error_mv = $&error_small"
  end
end
.endc

.end
