* buffer loop gain and phase margin into 2 pF

vdd vdd 0 {vdd}
iref vdd iref 0.5u
rref iref 0 1g
xb vdd 0 iref nbias pbias bias

* follower with the loop broken at inn
.param level=0.75
vinp inp 0 {level}
xbuf vdd 0 inp inn out nbias buffer
lbreak out inn 1g
cbreak inn drive 1
vdrive drive 0 dc 0 ac 1
xcl out 0 cap_cmim w=36.5u l=36.5u

* operating point near the follower's level, found without source stepping
.nodeset v(iref)=0.3 v(nbias)=0.3 v(pbias)={vdd-0.5} v(out)={level} v(inn)={level}
.nodeset v(xbuf.tail)={level-0.15} v(xbuf.up)={vdd-0.3} v(xbuf.down)={vdd-0.3} v(xbuf.turn)=0.74
.nodeset v(xbuf.source_inner)={vdd-0.04} v(xbuf.turn_inner)={vdd-0.04} v(xbuf.sink)=0.33 v(xbuf.sink_inner)=0.33

* kT/q at the run's temperature
bthermal thermal 0 v = 1.380649e-23*(temper+273.15)/1.602176634e-19
.csparam corner_vdd={vdd}

.options method=gear reltol=1e-4

.control
foreach value 0.6 0.75 0.9
  alterparam level = $value
  reset
  ac dec 20 10 100meg
  let loop = -v(out)/v(inn)
  let loopdb = db(loop)
  let phase = 180/pi*cph(loop)
  meas ac unity when loopdb=0
  meas ac phase_unity find phase at=unity
  let margin = 180 + phase_unity
  let dcgain = loopdb[0]
  echo "inp = $value V, dc loop gain = $&dcgain dB, unity = $&unity Hz"
  echo "phase_margin_deg = $&margin"
end

* headroom at 0.9 V in, at the corner's supply and at the lowest one
* Operating parameters are out of reach once the devices are renumbered (a drawn buffer), so
* each margin is taken against 4 kT/q, where a weak-inversion device is saturated to within 2 %.
* On the schematic the kit model's vdss lies within 5 mV of it for the pair and the cascode
alterparam level = 0.9
foreach supply $&corner_vdd 1.08
  alterparam vdd = $supply
  reset
  op
  let saturation = 4*v(thermal)
  let pair_up = v(xbuf.up) - v(xbuf.tail)
  let pair_down = v(xbuf.down) - v(xbuf.tail)
  let cascode = v(xbuf.source_inner) - v(out)
  let pair_up_margin = pair_up - saturation
  let pair_down_margin = pair_down - saturation
  let cascode_margin = cascode - saturation
  echo "supply $supply V, inp 0.9 V: saturation taken as $&saturation V"
  echo "pair_vds_v = $&pair_up"
  echo "pair_margin_v = $&pair_up_margin"
  echo "pair_vds_v = $&pair_down"
  echo "pair_margin_v = $&pair_down_margin"
  echo "cascode_vsd_v = $&cascode"
  echo "cascode_margin_v = $&cascode_margin"
end
.endc

.end
