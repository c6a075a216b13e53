* function: resets released at crests of 50 and 300 mV, 300 mV at 100 kHz, 50 mV at 10 kHz after a reset

.include benches/harness.inc

* two timelines, each from a reset, chosen by part so that each runs with its own time step
* part 0: one continuous 10 kHz sine, 50 mV up to 200 us and 300 mV after it, changing on a zero
* crossing; rst falls on a crest of each, at 25 us and at 325 us
* part 1: 300 mV at 100 kHz for 20 periods with a reset over the second half, then 50 mV at 10 kHz
* for 5 periods; each burst starts and stops on zero crossings
.param part=0
bsig sig 0 v = 0.6
+ + (1-part)*(0.05*sin(2*pi*10k*time)*(time<200u) + 0.3*sin(2*pi*10k*time)*(time>=200u))
+ + part*0.3*sin(2*pi*100k*(time-25u))*((time>25u)&&(time<225u))
+ + part*0.05*sin(2*pi*10k*(time-240u))*((time>240u)&&(time<740u))

* rst of part 0 in series with rst of part 1, each at 0 V in the other part
vrst0 rstsrc rstmid pwl(0 {vdd*(1-part)} 25u {vdd*(1-part)} 25.005u 0 180u 0 180.005u {vdd*(1-part)}
+ 325u {vdd*(1-part)} 325.005u 0)
vrst1 rstmid 0 pwl(0 {vdd*part} 20u {vdd*part} 20.005u 0 125u 0 125.005u {vdd*part} 225u {vdd*part}
+ 225.005u 0)
vtest testsrc 0 0
vpreset presetsrc 0 0

* time-step pacing at each pin edge of both parts (benches/pace.inc)
xpace1 pace t=25u
xpace2 pace t=180u
xpace3 pace t=325u
xpace4 pace t=20u
xpace5 pace t=125u
xpace6 pace t=225u

* tester idle on tp
rtp tp 0 100meg
ctp tp 0 50p

.csparam supply={vdd} supply_alt={vdd_alt}

.control
save v(vin) v(out) v(xdut.hold)

* crest releases at the corner's supply, the burst and the reset at that supply, then the crest
* releases at the other end of the supply range
foreach run 0 1 2
  if $run eq 1
    alterparam part = 1
    reset
    tran 50n 720u 0 50n
    meas tran peak_burst max v(vin) from=25u to=122.5u
    meas tran held_burst find v(out) at=122.5u
    meas tran peak_small max v(vin) from=240u to=715u
    meas tran held_small find v(out) at=715u
    let error_burst = 1000*(held_burst - peak_burst)
    let error_small = 1000*(held_small - peak_small)
    echo "$&supply V, 300 mV at 100 kHz: held $&held_burst V, peak $&peak_burst V"
    echo "error_mv = $&error_burst"
    echo "$&supply V, 50 mV at 10 kHz after a reset: held $&held_small V, peak $&peak_small V"
    echo "error_mv = $&error_small"
  else
    let volts = supply
    if $run eq 2
      alterparam part = 0
      alterparam vdd = $&supply_alt
      reset
      let volts = supply_alt
    end
    tran 200n 476u 0 200n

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
  end
end
.endc

.end
