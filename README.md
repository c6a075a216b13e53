# Itapek

Itapek is a low-leakage peak detector for a battery-free RFID sensor tag, on IHP SG13G2. It turns a 1 to
100 kHz sine of 50 to 300 mV peak on a 600 mV common mode into a held DC level for the tag's ADC, over 1.08 to
1.32 V and 0 to 70 C, and has a test mode in which the production tester reads the hold on a pin or presets it.
A comparator gates an hv PMOS charge device onto a 10 pF hold capacitor, an off replica cancels the charge
device's leakage, and a current-mirror OTA buffers the hold into the ADC's 2 pF. Every analog block is a
transistor netlist in spice/, the core is drawn by layout/core.py, the control logic is SystemVerilog in rtl/
taken through the stock OpenROAD flow, and model/ predicts the held error term by term.
doc/datasheet.rst is the reference manual; doc/design_notes.rst and doc/design_review.rst give the history.

```
  vin --> comparator --> charge device, replica, mirror --+-- hold (10 pF) --> buffer --> out
  sense (tied to hold)                                    |
                                            S1 (hv) --- g +-- S3 -- out, S2 -- vcm, S4 -- tp -- S5 -- out
  iref --> bias --> every block        rst test preset --> control --> S1..S5
```

## Results

From the release run of commit 58e2d4f (`signoff run signoff/itapek.toml --release`). In the netlist column,
extracted means the core extracted from its drawing with bias, buffer, switches and control from their
netlists (signoff prints such rows as "met on the schematic", since those four blocks are not drawn);
schematic means a row on the buffer's netlist alone; model means the model against that extracted circuit.
peak_error has 5 mismatch samples and buffer_offset 30 (mean and 3 sigma) at each corner; droop runs at 70 C.

| row (bench) | tt | ss_cold | ff_hot | limit | netlist |
|---|---|---|---|---|---|
| function, worst of six cases (function, mV) | +3.24 | +2.69 | +4.84 | within ±15 | extracted |
| peak_error, 50 to 300 mV at 10 kHz (peak10k, mV) | +2.41 | +5.35 | +2.91 | within ±15 | extracted |
| envelope, rising and stepped amplitudes (envelope, mV) | -3.10 | +4.77 | +7.58 | within ±8.6 | extracted |
| inl (peak10k, mV) | 0.03 | 1.19 | 0.09 | 3 or less | extracted |
| droop over 1 ms (droop, mV) | 0.47 | 0.25 | 4.08 | 5 or less | extracted |
| settling (step100k, us) | 7.87 | 7.94 | 7.61 | 200 or less | extracted |
| phase_margin, buffer (loop, deg) | 68.7 | 70.8 | 66.2 | 55 or more | schematic |
| charge_loop (chargeloop, deg) | 70.2 | 76.6 | 61.1 | 45 or more | extracted |
| charge_low_current, overshoot (chargestep, mV) | 0.43 | 0.34 | 0.47 | 0.5 or less | extracted |
| test_pin (testpin, mV) | -0.49 | -0.49 | -0.56 | within ±2 | extracted |
| test_read_entry (testpin, mV) | -0.04 | -0.02 | +0.06 | within ±0.5 | extracted |
| reset_level (function, mV) | +0.003 | +0.064 | +0.001 | within ±2 | extracted |
| buffer_offset (bufferoffset, mV) | -1.15 to +0.90 | -1.18 to +0.95 | -1.18 to +0.93 | within ±1.8 | schematic |
| supply_current, idle (supply, uA) | 6.73 | | | 8 or less | extracted |
| supply_current, in reset with 300 mV running (supply, uA) | 6.18 | | | 8 or less | extracted |
| peak_error_1k, stretch (peak1k, mV) | +1.67 | +4.88 | +12.69 | within ±15 | extracted |
| model_agreement (model, mV) | -0.017 | -0.027 | -0.027 | within ±2 | model against extracted |

Control logic, one run without corners: logic_bench 0, logic_reset 0, logic_overlaps 0 and logic_glitches 0
(one, two and three pins changed with skews of 0 to 12 ns), flow_violations 0, slack 0.552 ns slow and 0.200
ns fast with a 5% derate on the hold path from rst to s2; the longest path, 4.60 ns slow and 1.91 ns fast,
runs from preset or test through S3's and S1's arbiters to S4's driver. The core alone (`signoff run
signoff/core.toml --release`) passes DRC, LVS and charge_loop.

Release: `signoff run signoff/itapek.toml --release` on commit 58e2d4f ended in `SIGNOFF PASS itapek` (spec:
23 of 23 items, faults: 5 of 5) and `signoff run signoff/core.toml --release` in `SIGNOFF PASS core`;
signoff/pending is empty. The supply row now also reads the current with rst held high. A finding that no row
judges: the model's 3 sigma estimate at 1 kHz, 50 mV and ff_hot is 15.76 mV on the stretch figure (datasheet,
"Records from the model"). `bash .ci/run` passed in a clean clone of commit b3bab46 with ../shared beside it
and an empty HOME: 4068 s in all: installs and `make` 547 s, then `make test` 3521 s (pytest 219 s, signoff on
the core about 40 s, signoff on itapek with its spec check 2010 s and its planted faults 1267 s); 182 pytest
tests, SIGNOFF PASS core and SIGNOFF PASS itapek, signoff/pending empty. That is over the 20 minutes set for
CI on 8 cores and the 15-minute goal; step100k alone ran about 900 s at each corner on this machine, for the
circuit before the reset repair as well (914 s against 943 s at tt, outside CI); shortening CI is not part of
this change.

## Use

| command | what it does |
|---|---|
| `make` | draws the core, then runs the function testbench at tt and prints the held peak and its error |
| `make test` | pytest on the project's measurements, then `signoff run` on signoff/core.toml and signoff/itapek.toml, then signoff/pending |

The records outside CI (mismatch, crossings, model records, plots, control netlist) have make targets,
listed in the datasheet. The project needs the sign-off command `signoff`, which judges every row; only a run
whose last line is SIGNOFF PASS is signed off. It also needs ngspice, Magic and Netgen, KLayout with its Python
module, Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts under FLOW_HOME, and the IHP SG13G2 kit under
PDK_ROOT.
