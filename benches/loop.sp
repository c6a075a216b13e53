* buffer loop gain and phase margin into 2 pF

vdd vdd 0 {vdd}
iref vdd iref 0.5u
rref iref 0 1g
xb vdd 0 iref nbias pbias bias

* follower with the loop broken at inn
vinp inp 0 0.75
xbuf vdd 0 inp inn out nbias buffer
lbreak out inn 1g
cbreak inn drive 1
vdrive drive 0 dc 0 ac 1
xcl out 0 cap_cmim w=36.5u l=36.5u

.options method=gear reltol=1e-4

.control
foreach level 0.6 0.75 0.9
  alter vinp dc = $level
  ac dec 20 10 100meg
  let loop = -v(out)/v(inn)
  let loopdb = db(loop)
  let phase = 180/pi*cph(loop)
  meas ac unity when loopdb=0
  meas ac phase_unity find phase at=unity
  let margin = 180 + phase_unity
  let dcgain = loopdb[0]
  echo "inp = $level V, dc loop gain = $&dcgain dB, unity = $&unity Hz"
  echo "phase_margin_deg = $&margin"
end
.endc

.end
