# Itapek

Itapek is a low-leakage peak detector on IHP SG13G2 for a battery-free RFID sensor tag. A comparator gates an
sg13_hv PMOS charge device onto a 10 pF cap_cmim hold capacitor, an off replica cancels the charge device's
leakage through an hv mirror, and a unity-gain current-mirror OTA buffers the held peak into the 2 pF ADC load.
A quarter copy of the charge current is fed into the comparator's load diode, so while charging the comparator
and charge device act as a transconductor and the charge current falls off before the hold reaches the input.
The comparator's second stage has a small pull-up and a sink that follows the pair's vin side, so the hold also
follows an amplitude that rises over many periods, or steps up by a few mV, at 100 kHz.

```
  vin --> comparator --> charge device, replica, mirror --+-- hold (10 pF) --> buffer --> out
  sense (tied to hold)                                    |
                                            S1 (hv) --- g +-- S3 -- out, S2 -- vcm, S4 -- tp -- S5 -- out
  iref --> bias --> every block        rst test preset --> control --> S1..S5
```

Every analog block is in transistors under spice/, and the core (comparator, charge-current source, charge
device, replica with its cascode and mirror, lockout and S1) is drawn by layout/core.py from the kit's PCells.
The control logic is SystemVerilog in rtl/, taken through the kit's stock OpenROAD flow by flow/run.py, and
spice/control.spice is generated from the routed netlist. A Python model in model/ sums the held error term by
term from block simulations. doc/datasheet.rst is the reference manual, with the curves.

The figures below were made by `bash .ci/run` (`make test`, that is `signoff run signoff/itapek.toml`) in a
clean clone of commit a042881; the clean-clone runs of commits aec6d96, bfde0be, f5d1674 and a3beed9 gave the
same figures for every row but model_agreement, whose model has since changed. The core is
extracted from its drawing, and bias, buffer, switches and control are simulated from their netlists. Every row
runs nominal devices except peak_error (5 fixed-seed mismatch samples at each corner) and buffer_offset (30
samples at each corner, judged as mean and 3 sigma). The droop row runs at 70 C at every corner, and envelope at
100 kHz and at 10 kHz. In the netlist column, extracted means the extracted core with the other blocks from
their netlists, and schematic a row on the buffer alone. The same figures are in the datasheet. Both
configurations end in SIGNOFF PASS, and signoff/pending is empty.

| row (bench) | tt | ss_cold | ff_hot | limit | netlist |
|---|---|---|---|---|---|
| function, worst of three errors (function, mV) | 2.95 | 4.57 | 3.92 | within ±15 | extracted |
| peak_error, worst of 5 samples (peak10k, mV) | 3.12 | 6.06 | 3.79 | within ±15 | extracted |
| inl (peak10k, mV) | 0.03 | 1.19 | 0.09 | 3 or less | extracted |
| droop at 70 C, worst of two holds (droop, mV) | 0.47 | 0.25 | 4.08 | 5 or less | extracted |
| settling against out's own final level (step100k, us) | 7.83 | 7.89 | 7.59 | 200 or less | extracted |
| phase_margin, buffer, worst level (loop, deg) | 68.7 | 70.8 | 66.2 | 55 or more | schematic |
| charge_loop, 0.1 uA to 95% of the full current (chargeloop, deg) | 70.1 | 76.6 | 60.8 | 45 or more | extracted |
| test_pin, worst (testpin, mV) | -0.49 | -0.49 | -0.56 | within ±2 | extracted |
| supply_current, idle (supply, uA) | 6.72 | | | 8 or less | extracted |
| peak_error_1k, stretch (peak1k, mV) | 1.68 | 4.88 | 12.92 | within ±15 | extracted |
| model_agreement (model, mV) | -0.023 | -0.038 | -0.016 | within ±2 | model against extracted |
| buffer_offset, own row, mean ± 3 sigma of 30 (bufferoffset, mV) | -1.15 to 0.90 | -1.18 to 0.95 | -1.18 to 0.93 | within ±1.8 | schematic |
| test_read_entry, own row (testpin, mV) | -0.04 | -0.02 | 0.06 | within ±0.5 | extracted |
| envelope, own row, worst of 6 cases at 100 kHz and 10 kHz (envelope, mV) | -3.02 | 4.78 | 7.83 | within ±8.6 | extracted |
| reset_level, own row (function, mV) | 0.003 | 0.066 | 0.001 | within ±2 | extracted |
| charge_low_current, own row, 1 to 30 nA (chargestep, mV) | 0.42 | 0.34 | 0.47 | 0.5 or less | extracted |

| row (bench), one run without corners | result | limit |
|---|---|---|
| logic_bench, mismatches and overlaps (logic) | 0 | 0 |
| logic_reset, unknown outputs (logic) | 0 | 0 |
| flow_violations (flow) | 0 | 0 |
| slack_slow, 5% derate (flow, ns) | 0.543 | 0 or more |
| slack_fast, 5% derate (flow, ns) | 0.211 | 0 or more |

The envelope testbench drives what the other rows never do: amplitudes that rise over 20 periods to 300 or
50 mV, and steps of 20 and 3 mV without a reset. At 100 kHz every case reads within -3.02 and +3.26 mV. At
10 kHz the errors are positive, up to +4.78 mV at ss_cold and +7.83 mV at ff_hot, so the error budget's 3 mV
for the dynamic error is met at 100 kHz only to 3.26 mV and at 10 kHz only at tt; the design notes give the
causes and three attempts. The error at ff_hot comes from the buffer's input gate, which pushes some 31 pA into a
hold near 0.65 V at 70 C, and it also sets the 1 kHz stretch figure there. The reset released at a crest reads
+2.95, +4.57 and +2.33 mV extracted against +1.47, +4.05 and +3.01 mV with the core's schematic. No run found its
operating point by source stepping, and a run that does fails.

`signoff run signoff/core.toml` passes DRC, LVS and the charge_loop row on the core alone (SIGNOFF PASS core,
6752 um2). The drawing shields hold, the charge gate, leak and the comparator's first stage between quiet tracks
and stops when any other net comes within 0.8 um of them. Lead, the comparator's mirror node, is not shielded,
because the pair's interleaved drains bring its drops across those of the first stage; its largest coupling is
2.6 fF. Below 0.1 uA the charge loop's margin is 20.6 to 61.3 degrees (printed), and with the charge current
held at 1 to 30 nA a 1 mV step of vin overshoots the hold by 0.47 mV at worst (charge_low_current).

Five planted faults are [[fault]] entries, and each is caught: S1's well on g (test_read_entry), a finger
dropped from an output mirror of the buffer (moves the model's buffer term, caught by buffer_offset), preset
winning over reset in the RTL (logic_bench), the lockout left undriven (reset_level), and the replica's gate
left open in the drawing (LVS in signoff/core.toml). `signoff run --release` was not run on this revision. The
interlocks still rely on gate delays under skewed pin changes (design review R28); an arbitrated revision is on
the branch `arbiter`, not merged, for the reason given in the design notes.

The model now takes the charge loop's large-signal response from crest transients of the analog blocks and
agrees with the transistors at 200 mV and 10 kHz to -0.023, -0.038 and -0.016 mV (model_agreement). `make
model-records` on commit 91a8862 put it within 2 mV of 42 whole-circuit runs; the datasheet's model section
still gives the earlier model's terms. The crossings in doc/crossings.rst were run on commit 91a8862, whose
control netlist was not kept (design notes). `make montecarlo` was not run again on this revision.

`bash .ci/run` took 519 s in a clean clone of commit a042881 on 8 cores with an empty HOME: `make` (the
function testbench on the fresh clone), then `make test` in 461 s (pytest with 133 tests, the core's layout,
`signoff run` on signoff/core.toml and signoff/itapek.toml, both SIGNOFF PASS, with the planted faults).

## Commands

| command | what it does |
|---|---|
| `make` | the core's layout, then the function testbench at tt through `signoff sim`, printing the held peak and its error |
| `make test` | pytest on the project's measurements, the core's layout, `signoff run` on each configuration in signoff/, then signoff/pending |
| `make layout` | build/gds/core.gds from layout/core.py (no GDS is committed) |
| `make plot` | doc/core_layout.png from that GDS |
| `make montecarlo` | peak10k at tt with 50 mismatch samples, then the spread of the worst error per sample (outside CI) |
| `make crossings` | each block's shortest testbench at the five crossings of signoff/crossings/ (outside CI) |
| `make model-records` | the model testbench at the three corners, then the model's error over 1 to 100 kHz and 50 to 300 mV, its droop from 0 to 70 C and the 3 sigma error, from the block simulations and build/montecarlo (outside CI) |
| `make control-netlist` | the flow run again with its results kept in build/flow, then spice/control.spice written from its routed netlist |
| `make datasheet-plots` | the datasheet's PNG curves in doc/ from the last `make test` and `make model-records` (needs matplotlib) |

The project needs the sign-off command `signoff` (with Magic and Netgen for the core's LVS and extraction),
ngspice, KLayout's Python module, Icarus Verilog, Yosys, OpenROAD with the stock OpenROAD-flow-scripts under
FLOW_HOME, and the IHP SG13G2 kit under PDK_ROOT. Only a run whose
last line is SIGNOFF PASS is signed off.
