* chargestep: charge loop closed at 1 to 30 nA of charge current, hold overshoot after a 1 mV step of vin

xbias vdd 0 iref nbias pbias bias
xcore vdd 0 vin hold hold g nbias pbias s1 s1b core
xchold1 hold 0 cap_cmim w=57.7u l=57.7u
xchold2 hold 0 cap_cmim w=57.7u l=57.7u

vdd vdd 0 {vdd}
iiref vdd iref 0.5u
rirefleak iref 0 1g
vg g 0 0.75
vs1 s1 0 0
vs1b s1b 0 {vdd}

* the sink holds the charge current, and vin stays just above the hold to supply it
rsig sig vin 10k
vsig sig 0 pwl(0 0.75 100u 0.75 100.1u 0.751)
isink hold 0 {isink}
.param isink=1n
.nodeset v(hold)=0.75

* gmin stepping fails at the default 1e-12 S, and the source stepping that follows would leave
* false leakage behind
.options gmin=1e-15

.control
foreach charge 1e-9 3e-9 10e-9 30e-9
  alterparam isink = $charge
  reset
  tran 100n 400u 0 100n
  meas tran settled find v(hold) at=400u
  meas tran top max v(hold) from=100u to=400u
  let overshoot_mv = 1000*(top - settled)
  echo "charge current $charge A"
  echo "overshoot_mv = $&overshoot_mv"
end
.endc

.end
