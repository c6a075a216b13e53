# Itapek

Itapek is a low-leakage peak detector on IHP SG13G2 for a battery-free RFID sensor tag. A comparator gates an
sg13_hv PMOS charge device onto a 10 pF cap_cmim hold capacitor, an off replica cancels the charge device's
leakage through an hv mirror, and a unity-gain current-mirror OTA buffers the held peak into the 2 pF ADC load.
A quarter copy of the charge current is fed into the comparator's load diode, so while charging the comparator
and charge device act as a transconductor and the charge current falls off before the hold reaches the input.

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

The figures below were made by `make test` (`signoff run signoff/itapek.toml`) on commit a85f12c in a clean
clone, with the core extracted from its drawing and bias, buffer, switches and control simulated from their
netlists. Every row runs nominal devices except peak_error (5 fixed-seed mismatch samples at each corner) and
buffer_offset (30 samples at each corner, judged as mean and 3 sigma). The droop row runs at 70 C at every
corner. In the netlist column, extracted means the extracted core with the other blocks from their netlists,
and schematic a row on the buffer alone. The same figures are in the datasheet.

| row (bench) | tt | ss_cold | ff_hot | limit | netlist |
|---|---|---|---|---|---|
| function, worst of three errors (function, mV) | 7.89 | 4.81 | 1.98 | within ±15 | extracted |
| peak_error, worst of 5 samples (peak10k, mV) | -4.60 | -4.58 | -4.32 | within ±15 | extracted |
| inl (peak10k, mV) | 0.05 | 0.29 | 0.01 | 3 or less | extracted |
| droop at 70 C, worst of two holds (droop, mV) | 2.04 | 1.72 | 3.80 | 5 or less | extracted |
| settling (step100k, us) | 7.65 | 7.43 | 7.66 | 200 or less | extracted |
| phase_margin, buffer, worst level (loop, deg) | 68.7 | 70.8 | 66.2 | 55 or more | schematic |
| charge_loop, worst of five currents (chargeloop, deg) | 65.9 | 72.1 | 53.9 | 45 or more | extracted |
| test_pin, worst (testpin, mV) | -0.49 | -0.49 | -0.55 | within ±2 | extracted |
| supply_current (supply, uA) | 6.86 | | | 8 or less | extracted |
| peak_error_1k, stretch (peak1k, mV) | -2.56 | -3.19 | 8.01 | within ±15 | extracted |
| model_agreement (model, mV) | -0.58 | -0.59 | -0.73 | within ±2 | model against extracted |
| buffer_offset, own row, mean ± 3 sigma of 30 (bufferoffset, mV) | -1.12 to 1.26 | -1.15 to 1.31 | -1.15 to 1.29 | within ±1.8 | schematic |
| test_read_entry, own row (testpin, mV) | -0.04 | -0.02 | 0.06 | within ±0.5 | extracted |

| row (bench), one run without corners | result | limit |
|---|---|---|
| logic_bench, mismatches and overlaps (logic) | 0 | 0 |
| logic_reset, unknown outputs (logic) | 0 | 0 |
| flow_violations (flow) | 0 | 0 |
| slack_slow, 5% derate (flow, ns) | 0.543 | 0 or more |
| slack_fast, 5% derate (flow, ns) | 0.211 | 0 or more |

The function testbench's three errors are -3.12, -1.15 and +7.89 mV at tt, -3.84, -1.17 and +4.81 mV at ss_cold
and +0.01, +0.72 and +1.98 mV at ff_hot (300 mV at 100 kHz, 50 mV at 10 kHz after a reset, and a reset
released at a crest of a running 300 mV sine). The first 100 kHz crest therefore never overshoots by more than
0.01 mV. The crest release reads +7.9 mV at tt with the core extracted against -1.0 mV with its schematic, which
is more than the 1 mV that the error budget gives the dynamic error, though within the row. The droop's worst
case at ff_hot is the 50 mV hold, where the buffer's input gate pushes 32 pA into the hold and the hold rises.
The same current lifts the 50 mV reading of peak1k to +8.0 mV at ff_hot, where the hold waits for 1 kHz crests.
`signoff run signoff/core.toml` passes DRC, LVS and the charge_loop row on the core alone (SIGNOFF PASS core,
6389 um2); its extracted charge-loop margins are the ones in the table.

Four planted faults are [[fault]] entries: S1's well on g (caught by test_read_entry), a finger dropped from an
output mirror of the buffer (moves the model's buffer term from -0.01 to -2.60 mV at tt, caught by
buffer_offset), preset winning over reset in the RTL (caught by logic_bench), and the replica's gate left open
in the drawing (caught by LVS in signoff/core.toml). The fifth, the lockout left undriven, is no longer caught
and stands in signoff/pending as a listed miss. SIGNOFF OPEN on signoff/itapek.toml is due to that miss alone,
so `signoff run --release` was not tried.

The model agrees with the transistors at 200 mV and 10 kHz to -0.58, -0.59 and -0.73 mV (model_agreement).
`make model-records` on commit a85f12c gives the model's error over 1 to 100 kHz and 50 to 300 mV as -2.67 to
-0.90 mV at tt, -3.19 to -1.25 mV at ss_cold and -2.94 to +9.11 mV at ff_hot, where a current into the hold at
1 kHz acts between crests. With 3 times the mismatch sigma of `make montecarlo` added, the error stays within
12.8 mV. The datasheet gives the terms and the droop over temperature.

`make montecarlo` runs peak10k at tt with 50 fixed-seed mismatch samples on the extracted core. On commit
3d321ab, with the hand-written control netlist that has since been replaced, 49 samples ran, and the largest
error per sample had a mean magnitude of 2.10 mV, a sigma of 1.08 mV and a mean plus 3 sigma of 5.34 mV. Sample
28 stopped with a time step too small at the reset edge (20 us, in the bias network) and gave no figure, so the
make target exits with an error. It was not run again on this revision. `make crossings` runs each block's
shortest testbench at five crossings of supply, temperature and passives beyond the three corners;
doc/crossings.rst has the table (run on commit 3d321ab), where every row holds and the buffer's gain at 0.9 V
falls to 52 dB at a hot 1.08 V supply.

`bash .ci/run` took 1050 s in a clean clone of commit a85f12c on 8 cores with an empty HOME, of which `make test`
(pytest with 70 tests, the core's layout, `signoff run` on signoff/core.toml with SIGNOFF PASS core and on
signoff/itapek.toml with SIGNOFF OPEN, and the planted faults) took 1043 s. The slowest testbench is step100k, 478 to
509 s a corner in that run (from its files' times), while the other benches shared the eight cores.
On commit bf0ab5c, which changes only how the model testbench starts its whole-circuit run, `bash .ci/run`
took 1071 s in a clean clone (`make test` 1063 s) and gave the same figures.

## Commands

| command | what it does |
|---|---|
| `make` | the function testbench at tt through `signoff sim`, printing the held peak and its error |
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
