* droop: hold after a 300 mV and a 50 mV acquisition, 1 ms each, with the hold node's currents

.include benches/harness.inc

* three periods at 10 kHz for each amplitude, then vin rests at the common mode
.param f=10k t1=25u a1=0.3 t2=1385u a2=0.05
bsig sig 0 v = 0.6
+ + a1*sin(2*pi*f*(time-t1))*((time>t1)&&(time<t1+3/f))
+ + a2*sin(2*pi*f*(time-t2))*((time>t2)&&(time<t2+3/f))

vrst rstsrc 0 pwl(0 {vdd} 20u {vdd} 20.005u 0 1360u 0 1360.005u {vdd} 1380u {vdd} 1380.005u 0)
vtest testsrc 0 0
vpreset presetsrc 0 0
rtp tp 0 100meg
ctp tp 0 50p

.control
save v(out) v(vin) v(xdut.hold) v(xdut.xcore.gate) v(xdut.xcore.source)
+ v(xdut.xcore.xcomparator.first) v(xdut.xcore.xcomparator.tail)
+ @n.xdut.xcore.xcomparator.xinn.nsg13_lv_nmos[ige]
+ @n.xdut.xbuffer.xin1.nsg13_lv_nmos[ige]
+ @n.xdut.xcore.xcharge.nsg13_hv_pmos[ide]
+ @n.xdut.xcore.xreplica.nsg13_hv_pmos[ide]
+ @n.xdut.xcore.xcancel.nsg13_hv_nmos[ide]
+ @n.xdut.xcore.xcascode.nsg13_hv_pmos[ige]
+ @n.xdut.xcore.xs1n.nsg13_hv_nmos[ide]
+ @n.xdut.xcore.xs1p.nsg13_hv_pmos[ide]
tran 100n 2720u 0 1u

* currents into the hold node, pA
* the kit's NMOS report terminal currents into the device, its PMOS out of it
let sense_gate = -1e12*@n.xdut.xcore.xcomparator.xinn.nsg13_lv_nmos[ige]
let buffer_gate = -1e12*@n.xdut.xbuffer.xin1.nsg13_lv_nmos[ige]
let charge = 1e12*@n.xdut.xcore.xcharge.nsg13_hv_pmos[ide]
let replica = 1e12*@n.xdut.xcore.xreplica.nsg13_hv_pmos[ide]
let sink = 1e12*@n.xdut.xcore.xcancel.nsg13_hv_nmos[ide]
let cascode_gate = 1e12*@n.xdut.xcore.xcascode.nsg13_hv_pmos[ige]
let s1 = 1e12*(@n.xdut.xcore.xs1p.nsg13_hv_pmos[ide] - @n.xdut.xcore.xs1n.nsg13_hv_nmos[ide])
let total = sense_gate + buffer_gate + charge - sink + cascode_gate + s1
let gate_gap = 1000*(v(xdut.xcore.source) - v(xdut.xcore.gate))
let sense_vgs = v(xdut.hold) - v(xdut.xcore.xcomparator.tail)
let sense_vds = v(xdut.xcore.xcomparator.first) - v(xdut.xcore.xcomparator.tail)

* 300 mV acquisition, then 50 mV
foreach hold 350u 1710u
  let start = $hold
  let stop = start + 1m
  meas tran out_start find v(out) at=$&start
  meas tran out_end find v(out) at=$&stop
  meas tran hold_level find v(xdut.hold) at=$&stop
  meas tran sense_gate_pa find sense_gate at=$&stop
  meas tran buffer_gate_pa find buffer_gate at=$&stop
  meas tran charge_pa find charge at=$&stop
  meas tran replica_pa find replica at=$&stop
  meas tran sink_pa find sink at=$&stop
  meas tran cascode_gate_pa find cascode_gate at=$&stop
  meas tran s1_pa find s1 at=$&stop
  meas tran total_pa find total at=$&stop
  meas tran gate_gap_mv find gate_gap at=$&stop
  meas tran sense_vgs_v find sense_vgs at=$&stop
  meas tran sense_vds_v find sense_vds at=$&stop
  let droop = 1000*abs(out_end - out_start)
  let change = 1000*(out_end - out_start)
  echo "hold from $hold s at $&hold_level V: out moved $&change mV"
  echo "currents into hold, pA: sense gate $&sense_gate_pa, buffer gate $&buffer_gate_pa, charge device $&charge_pa, S1 $&s1_pa, cascode gate $&cascode_gate_pa, sink -$&sink_pa (replica $&replica_pa), total $&total_pa"
  echo "charge gate below replica gate $&gate_gap_mv mV; sense device vgs $&sense_vgs_v V, vds $&sense_vds_v V"
  echo "droop_mv = $&droop"
end
.endc

.end
