* chargeloop: charge loop broken at sense, DC sink on hold sets the charge current

xbias vdd 0 iref nbias pbias bias
xcore vdd 0 vin sense hold g nbias pbias s1 s1b core
xchold1 hold 0 cap_cmim w=57.7u l=57.7u
xchold2 hold 0 cap_cmim w=57.7u l=57.7u

vdd vdd 0 {vdd}
iiref vdd iref 0.5u
rirefleak iref 0 1g
vvin vin 0 0.75
vg g 0 0.75
vs1 s1 0 0
vs1b s1b 0 {vdd}

* loop broken for ac, closed for the operating point
lbreak hold sense 1g
cinject sense inject 1
vinject inject 0 dc 0 ac 1
isink hold 0 {isink}
.param isink=0.1u

* full charge current: a second core with the comparator overdriven and the hold held at 0.75 V
xfull vdd 0 vin fullsense fullhold fullg nbias pbias s1 s1b core
vfullsense fullsense 0 0.65
vfullhold fullhold 0 0.75
vfullg fullg 0 0.75

.control
op
let full = i(vfullhold)
let full_ua = 1e6*full
echo "full_charge_ua = $&full_ua"
let half = 0.5*full
let most = 0.8*full
let nearly = 0.95*full
set half = "$&half"
set most = "$&most"
set nearly = "$&nearly"

foreach charge 0.1e-6 1e-6 $half $most $nearly
  alterparam isink = $charge
  reset
  ac dec 40 1 1g
  let loopgain = -v(hold)/v(sense)
  let gain_db = db(loopgain)
  let phase_deg = 180/pi*cph(loopgain)
  meas ac crossover when gain_db=0
  meas ac phase_at find phase_deg when gain_db=0
  let margin = 180 + phase_at
  echo "charge current $charge A: crossover $&crossover Hz"
  echo "phase_margin_deg = $&margin"
end
.endc

.end
