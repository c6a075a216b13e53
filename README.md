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

The first cut of every block is in transistors under spice/. The figures below are schematic, made by
`signoff sim signoff/itapek.toml BENCH --corner C` on this revision, with nominal devices except peak_error,
which runs 5 fixed-seed mismatch samples at each corner. The droop row runs at 70 C at every corner. Rows not met
or not built yet stand in signoff/pending.

| row (bench) | tt | ss_cold | ff_hot | limit |
|---|---|---|---|---|
| function, worst error (function, mV) | 6.06 | -8.61 | 8.81 | within ±15 |
| peak_error, worst of 5 samples (peak10k, mV) | -4.79 | -6.06 | -4.59 | within ±15 |
| inl (peak10k, mV) | 0.25 | 0.12 | 0.19 | 3 or less |
| droop at 70 C (droop, mV) | 3.89 | 2.91 | 7.57, not met | 5 or less |
| settling (step100k, us) | 603, not met | 713, not met | 663, not met | 200 or less |
| phase_margin, buffer (loop, deg) | 70.9 | 72.7 | 69.3 | 55 or more |
| charge_loop, worst (chargeloop, deg) | 71.8 | 78.6 | 60.1 | 45 or more |
| test_pin, worst (testpin, mV) | -0.65 | -0.58 | -0.75 | within ±2 |
| supply_current (supply, uA) | 7.17 | | | 8 or less |
| peak_error_1k, stretch (peak1k, mV) | -2.14 | -3.44 | -3.14 | within ±15 |

The test_pin row compares tp with the hold after the test-read entry. Entering test read with tp at 0 V moves
the hold itself by -9.9 mV at tt and -38.6 mV at ff_hot (testpin, entry_mv), which is listed in signoff/pending.

`bash .ci/run` took 296 s in a clean clone on 8 cores with an empty HOME, of which `make test` (pytest, the whole
`signoff run` with its planted fault, SIGNOFF OPEN) took 286 s. The slowest testbench on its own is step100k,
174 to 177 s a corner by `signoff sim`, while eight runs shared the eight cores.

## Commands

| command | what it does |
|---|---|
| `make` | the function testbench at tt through `signoff sim`, printing the held peak and its error |
| `make test` | pytest on the project's measurements, `signoff run` on each configuration in signoff/, then signoff/pending |

The project needs the sign-off command `signoff`, ngspice and the IHP SG13G2 kit under PDK_ROOT. Only a run whose
last line is SIGNOFF PASS is signed off.
