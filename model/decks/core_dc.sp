* core: charge current and comparator output against the input difference, hold forced

xbias vdd 0 iref nbias pbias bias
xcore vdd 0 vin hold hold g nbias pbias s1 s1b core

vdd vdd 0 {vdd}
iiref vdd iref 0.5u
rirefleak iref 0 1g
vhold hold 0 0.8
vg g 0 0.8
vlevel level 0 0.8
vdelta vin level 0
vs1 s1 0 0
vs1b s1b 0 {vdd}

* coarse sweep for the curve, then a fine one across the comparator's swing for its gain
.control
let index = 0
foreach level 0.65 0.7 0.75 0.8 0.85 0.9
  alter vhold dc = $level
  alter vg dc = $level
  alter vlevel dc = $level
  dc vdelta -0.01 0.04 0.0001
  let charge = i(vhold)
  let gate = v(xcore.gate)
  let middle = 0.5*(gate[0] + gate[length(gate)-1])
  meas dc trip when v(xcore.gate)=middle fall=1
  wrdata coarse{$&index} charge gate
  let start = trip - 0.0005
  let stop = trip + 0.0005
  dc vdelta $&start $&stop 0.000002
  let charge = i(vhold)
  let gate = v(xcore.gate)
  wrdata fine{$&index} charge gate
  echo "model level $&index $level"
  let index = index + 1
end
.endc

.end
