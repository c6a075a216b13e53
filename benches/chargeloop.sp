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

* operating points near the solution, so that none is found by source stepping
* The hold falls as the sink rises, so its value follows isink through alterparam. The nets
* inside the core get plain values, because a braced value on a net that does not exist stops
* ngspice with a syntax error
.nodeset v(iref)=0.3 v(nbias)=0.3 v(pbias)={vdd-0.5}
.nodeset v(hold)={0.7466-15e3*isink} v(sense)={0.7466-15e3*isink}
.nodeset v(xcore.source)=1.2 v(xcore.gate)=0.6 v(xcore.lead)=0.87 v(xcore.xcomparator.first)=0.92
.nodeset v(xcore.xcomparator.tail)=0.55 v(xcore.xcomparator.comp)=0.6
.nodeset v(xfull.source)=1.17 v(xfull.gate)=0.31 v(xfull.lead)=0.96 v(xfull.xcomparator.first)=0.92
.nodeset v(xfull.xcomparator.tail)=0.53 v(xfull.xcomparator.comp)=0.31

* near the full current gmin stepping fails at 1e-12 S and converges at 1e-15 S
.options gmin=1e-15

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

* below 0.1 uA the margins are printed, not judged; chargestep shows the hold's overshoot there
foreach charge 1e-9 3e-9 10e-9 30e-9 0.1e-6 1e-6 $half $most $nearly
  alterparam isink = $charge
  reset
  ac dec 40 1 1g
  let loopgain = -v(hold)/v(sense)
  let gain_db = db(loopgain)
  let phase_deg = 180/pi*cph(loopgain)
  meas ac crossover when gain_db=0
  meas ac phase_at find phase_deg when gain_db=0
  let margin = 180 + phase_at
  let amps = $charge
  echo "charge current $charge A: crossover $&crossover Hz"
  if amps < 0.99e-7
    echo "low_current_margin_deg = $&margin"
  else
    echo "phase_margin_deg = $&margin"
  end
end
.endc

.end
