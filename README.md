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

Every block is in transistors under spice/, and the core (comparator, charge-current source, charge device,
replica with its cascode and mirror, lockout and S1) is drawn by layout/core.py from the kit's PCells. The
figures below were made by `signoff run signoff/itapek.toml` on this revision, with the core extracted from
its drawing and bias, buffer, switches and control simulated from their netlists. Every row runs nominal
devices except peak_error (5 fixed-seed mismatch samples at each corner) and buffer_offset (30 samples at each
corner, judged as mean and 3 sigma). The droop row runs at 70 C at every corner. Rows not met or not built yet
stand in signoff/pending.

| row (bench) | tt | ss_cold | ff_hot | limit |
|---|---|---|---|---|
| function, worst of three errors (function, mV) | 7.79 | 4.44 | 1.44 | within ±15 |
| peak_error, worst of 5 samples (peak10k, mV) | -4.19 | -4.58 | -4.32 | within ±15 |
| inl (peak10k, mV) | 0.05 | 0.29 | 0.01 | 3 or less |
| droop at 70 C, worst of two holds (droop, mV) | 2.04 | 1.72 | 3.80 | 5 or less |
| settling (step100k, us) | 7.67 | 7.42 | 7.67 | 200 or less |
| phase_margin, buffer, worst level (loop, deg) | 68.7 | 70.8 | 66.2 | 55 or more |
| charge_loop, worst of five currents (chargeloop, deg) | 65.9 | 72.1 | 53.9 | 45 or more |
| test_pin, worst (testpin, mV) | -0.49 | -0.49 | -0.55 | within ±2 |
| supply_current (supply, uA) | 6.86 | | | 8 or less |
| peak_error_1k, stretch (peak1k, mV) | -2.57 | -3.19 | 8.01 | within ±15 |
| buffer_offset, own row, mean ± 3 sigma of 30 (bufferoffset, mV) | -1.12 to 1.26 | -1.15 to 1.31 | -1.16 to 1.29 | within ±1.8 |
| test_read_entry, own row (testpin, mV) | -0.04 | -0.02 | 0.06 | within ±0.5 |

The function testbench's three errors are -3.08, -1.15 and +7.79 mV at tt, -3.86, -1.17 and +4.44 mV at ss_cold
and +0.02, +0.72 and +1.44 mV at ff_hot (300 mV at 100 kHz, 50 mV at 10 kHz after a reset, and a reset
released at a crest of a running 300 mV sine). The first 100 kHz peak therefore never overshoots by more than
0.02 mV, and it comes out 3.1 and 3.9 mV low at tt and ss_cold.
The crest release reads +7.8 mV at tt with the core extracted against -1.0 mV with its schematic, which is more
than the 1 mV that the error budget gives the dynamic error, though within the row. The droop's worst case at
ff_hot is the 50 mV hold, where the buffer's input gate pushes 32 pA into the hold and the hold rises. The
same current lifts the 50 mV reading of peak1k to +8.0 mV at ff_hot, where the hold waits for 1 kHz peaks.
`signoff run signoff/core.toml` passes DRC, LVS and the charge_loop row on the core alone (SIGNOFF PASS core,
6389 um2); its extracted charge-loop margins are the ones in the table.

`make montecarlo` runs peak10k at tt with 50 fixed-seed mismatch samples on the extracted core. On this
revision 49 samples ran, and the largest error per sample had a mean magnitude of 2.10 mV, a sigma of
1.08 mV and a mean plus 3 sigma of 5.34 mV. Sample 28 stopped with a time step too small at the reset edge
(20 us, in the bias network) and gave no figure, so the make target exits with an error. `make crossings`
runs each block's shortest testbench at five crossings of supply, temperature and passives beyond the three
corners; doc/crossings.rst has the table, where every row holds and the buffer's gain at 0.9 V falls to 52 dB
at a hot 1.08 V supply.

`bash .ci/run` took 659 s in a clean clone on 8 cores with an empty HOME, of which `make test` (pytest, the
core's layout, `signoff run` on signoff/core.toml with SIGNOFF PASS core and on signoff/itapek.toml with SIGNOFF
OPEN, and the planted faults) took 653 s. The slowest testbench is step100k, 280 to 317 s a corner in that run,
while the other benches shared the eight cores.

## Commands

| command | what it does |
|---|---|
| `make` | the function testbench at tt through `signoff sim`, printing the held peak and its error |
| `make test` | pytest on the project's measurements, the core's layout, `signoff run` on each configuration in signoff/, then signoff/pending |
| `make layout` | build/gds/core.gds from layout/core.py (no GDS is committed) |
| `make plot` | doc/core_layout.png from that GDS |
| `make montecarlo` | peak10k at tt with 50 mismatch samples, then the spread of the worst error per sample (outside CI) |
| `make crossings` | each block's shortest testbench at the five crossings of signoff/crossings/ (outside CI) |

The project needs the sign-off command `signoff` (with Magic and Netgen for the core's LVS and extraction),
ngspice, KLayout's Python module and the IHP SG13G2 kit under PDK_ROOT. Only a run whose
last line is SIGNOFF PASS is signed off.
