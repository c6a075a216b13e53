* droop: hold after a 300 mV and a 50 mV acquisition, 1 ms each, with the hold node's currents

* the top level as in spice/itapek.spice, with the hold node split by zero-volt sources at
* each block, so that the split holds with the core drawn and extracted
.subckt itapek_split vdd vss vin vcm iref rst test preset out tp

xbias vdd vss iref nbias pbias bias
xcore vdd vss vin hold_sense hold_core g nbias pbias s1 s1b core
xbuffer vdd vss hold_buffer out out nbias buffer
xswitches vdd vss g out vcm tp s2 s2b s3 s3b s4 s4b s5 s5b switches
xcontrol vdd vss rst test preset s1 s1b s2 s2b s3 s3b s4 s4b s5 s5b control

* hold capacitor, 10 pF as two 5 pF plates
xchold1 hold vss cap_cmim w=57.7u l=57.7u
xchold2 hold vss cap_cmim w=57.7u l=57.7u

* s1 well junction, on the core's side of the split
* The kit's MOS models carry no n-well to substrate junction, so the deep n-well diode
* stands in for the two 34.2 um2 wells of S1's PMOS
xs1well1 hold_core vss ddnwpsub w=5.848u l=5.848u
xs1well2 hold_core vss ddnwpsub w=5.848u l=5.848u

* estimated wire loads
xwhold hold vss cparasitic c=30f
xwg g vss cparasitic c=15f
xwout out vss cparasitic c=20f
xwvin vin vss cparasitic c=10f
xwvcm vcm vss cparasitic c=10f
xwtp tp vss cparasitic c=20f
xwnbias nbias vss cparasitic c=20f
xwpbias pbias vss cparasitic c=10f
xws1 s1 vss cparasitic c=5f
xws1b s1b vss cparasitic c=5f
xws2 s2 vss cparasitic c=5f
xws2b s2b vss cparasitic c=5f
xws3 s3 vss cparasitic c=5f
xws3b s3b vss cparasitic c=5f
xws4 s4 vss cparasitic c=5f
xws4b s4b vss cparasitic c=5f
xws5 s5 vss cparasitic c=5f
xws5b s5b vss cparasitic c=5f

* ammeters on the hold node
vsense hold hold_sense 0
vcore hold hold_core 0
vbuffer hold hold_buffer 0

.ends itapek_split

* gmin as in spice/itapek.spice, for the well junctions' diodes
.options gmin=1e-15

xdut vdd 0 vin vcm iref rst test preset out tp itapek_split

vdd vdd 0 {vdd}
iiref vdd iref 0.5u
rirefleak iref 0 1g
vvcm vcmsrc 0 0.6
rvcm vcmsrc vcm 1k
rsig sig vin 10k
rrst rstsrc rst 1k
rtest testsrc test 1k
rpreset presetsrc preset 1k
cadc out 0 2p

* the run starts in reset
.include benches/reset_levels.inc
.include benches/pace.inc

* three periods at 10 kHz for each amplitude, then vin rests at the common mode
.param f=10k t1=25u a1=0.3 t2=1385u a2=0.05
bsig sig 0 v = 0.6
+ + a1*sin(2*pi*f*(time-t1))*((time>t1)&&(time<t1+3/f))
+ + a2*sin(2*pi*f*(time-t2))*((time>t2)&&(time<t2+3/f))

vrst rstsrc 0 pwl(0 {vdd} 20u {vdd} 20.005u 0 1360u 0 1360.005u {vdd} 1380u {vdd} 1380.005u 0)
vtest testsrc 0 0
vpreset presetsrc 0 0

* time-step pacing at each pin edge (benches/pace.inc)
xpace1 pace t=20u
xpace2 pace t=1360u
xpace3 pace t=1380u

rtp tp 0 100meg
ctp tp 0 50p

.control
* the core is simulated extracted and flat, so the comparator's nets carry the names xcomparator_NET
save v(out) v(xdut.hold) v(xdut.xcore.gate) v(xdut.xcore.source) v(xdut.xcore.leak)
+ v(xdut.xcore.xcomparator_first) v(xdut.xcore.xcomparator_tail)
+ i(v.xdut.vsense) i(v.xdut.vcore) i(v.xdut.vbuffer)
tran 100n 2720u 0 1u

* currents into the hold node, pA
* the core's hold port carries the charge device, the compensating sink, S1 with its well junction
* and the cascode gate
let sense_gate = -1e12*i(v.xdut.vsense)
let core_port = -1e12*i(v.xdut.vcore)
let buffer_gate = -1e12*i(v.xdut.vbuffer)
let total = sense_gate + core_port + buffer_gate
let gate_gap = 1000*(v(xdut.xcore.source) - v(xdut.xcore.gate))
let sense_vgs = v(xdut.hold) - v(xdut.xcore.xcomparator_tail)
let sense_vds = v(xdut.xcore.xcomparator_first) - v(xdut.xcore.xcomparator_tail)

* 300 mV acquisition, then 50 mV
foreach hold 350u 1710u
  let start = $hold
  let stop = start + 1m
  meas tran out_start find v(out) at=$&start
  meas tran out_end find v(out) at=$&stop
  meas tran hold_level find v(xdut.hold) at=$&stop
  meas tran sense_gate_pa find sense_gate at=$&stop
  meas tran core_port_pa find core_port at=$&stop
  meas tran buffer_gate_pa find buffer_gate at=$&stop
  meas tran total_pa find total at=$&stop
  meas tran gate_gap_mv find gate_gap at=$&stop
  meas tran sense_vgs_v find sense_vgs at=$&stop
  meas tran sense_vds_v find sense_vds at=$&stop
  let droop = 1000*abs(out_end - out_start)
  let change = 1000*(out_end - out_start)
  echo "hold from $hold s at $&hold_level V: out moved $&change mV"
  echo "currents into hold, pA: comparator sense gate $&sense_gate_pa, core hold port (charge device, sink, S1 and its well) $&core_port_pa, buffer input gate $&buffer_gate_pa, total $&total_pa"
  echo "charge gate below replica gate $&gate_gap_mv mV; sense device vgs $&sense_vgs_v V, vds $&sense_vds_v V"
  echo "droop_mv = $&droop"
end

* compensating sink's gate through each reset release
foreach release 20u 1380u
  let before = $release - 1u
  let after = $release + 300u
  meas tran leak_reset_v find v(xdut.xcore.leak) at=$&before
  meas tran leak_min_v min v(xdut.xcore.leak) from=$release to=$&after
  echo "leak in reset before the release at $release: $&leak_reset_v V"
  echo "leak_min_v = $&leak_min_v"
end
.endc

.end
