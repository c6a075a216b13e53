* core: charge loop broken at sense, crossover and margin against the charge current

xbias vdd 0 iref nbias pbias bias
xcore vdd 0 vin sense hold g nbias pbias s1 s1b core
xchold1 hold 0 cap_cmim w=57.7u l=57.7u
xchold2 hold 0 cap_cmim w=57.7u l=57.7u

vdd vdd 0 {vdd}
iiref vdd iref 0.5u
rirefleak iref 0 1g
vvin vin 0 0.8
vg g 0 0.8
vs1 s1 0 0
vs1b s1b 0 {vdd}

* loop broken for ac, closed for the operating point
lbreak hold sense 1g
cinject sense inject 1
vinject inject 0 dc 0 ac 1
isink hold 0 0.1u

* gmin stepping fails at the default 1e-12 S with the loop closed through lbreak, and the source
* stepping that follows would leave false leakage behind; the nodeset is the first level's
.options gmin=1e-15
.nodeset v(hold)=0.65 v(sense)=0.65

.control
foreach level 0.65 0.8 0.9
  alter vvin dc = $level
  alter vg dc = $level
  foreach charge 0.001e-6 0.003e-6 0.01e-6 0.03e-6 0.1e-6 0.3e-6 1e-6 2e-6
    alter isink dc = $charge
    ac dec 40 1k 1g
    let loopgain = -v(hold)/v(sense)
    let gain_db = db(loopgain)
    let phase_deg = 180/pi*cph(loopgain)
    meas ac crossover when gain_db=0
    meas ac phase_at find phase_deg when gain_db=0
    let margin = 180 + phase_at
    echo "model loop $level $charge $&crossover $&margin"
  end
end
.endc

.end
