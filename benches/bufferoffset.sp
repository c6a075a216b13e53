* buffer offset as a follower into 2 pF

vdd vdd 0 {vdd}
iref vdd iref 0.5u
rref iref 0 1g
xb vdd 0 iref nbias pbias bias

vinp inp 0 0.75
xbuf vdd 0 inp out out nbias buffer
xcl out 0 cap_cmim w=36.5u l=36.5u

* the sweep's first point, so that it is found without source stepping
.nodeset v(iref)=0.3 v(nbias)=0.3 v(pbias)={vdd-0.5} v(out)=0.6 v(xbuf.tail)=0.45
.nodeset v(xbuf.up)={vdd-0.3} v(xbuf.down)={vdd-0.3} v(xbuf.turn)=0.74
.nodeset v(xbuf.source_inner)={vdd-0.04} v(xbuf.turn_inner)={vdd-0.04} v(xbuf.sink)=0.33 v(xbuf.sink_inner)=0.33

.control
save v(inp) v(out) @n.xbuf.xin1.nsg13_lv_nmos[ige]
dc vinp 0.6 0.9 0.15
let offset = 1000*(v(out) - v(inp))
let gate = 1e12*@n.xbuf.xin1.nsg13_lv_nmos[ige]
let offset_low = offset[0]
let offset_mid = offset[1]
let offset_high = offset[2]
let gate_low = gate[0]
let gate_mid = gate[1]
let gate_high = gate[2]
echo "offset at 0.6, 0.75 and 0.9 V, mV: $&offset_low $&offset_mid $&offset_high"
echo "current drawn from inp at the same levels, pA: $&gate_low $&gate_mid $&gate_high"

* the row's statistic takes one value a sample, so the level farthest from zero is
* printed with its sign
let high = vecmax(offset)
let low = vecmin(offset)
let worst = high
if abs(low) > abs(high)
  let worst = low
end
echo "offset_mv = $&worst"
echo "input_gate_pa = $&gate_high"
.endc

.end
