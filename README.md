# Itapek

Itapek is a low-leakage peak detector on IHP SG13G2 for a battery-free RFID sensor tag. A comparator gates an
sg13_hv PMOS charge device onto a 10 pF cap_cmim hold capacitor, an off replica cancels the charge device's
leakage through an hv mirror, and a unity-gain current-mirror OTA buffers the held peak into the 2 pF ADC load.

```
  vin --> comparator --> charge device, replica, mirror --+-- hold (10 pF) --> buffer --> out
  sense (tied to hold)                                    |
                                            S1 (hv) --- g +-- S3 -- out, S2 -- vcm, S4 -- tp -- S5 -- out
  iref --> bias --> every block        rst test preset --> control --> S1..S5
```

The first cut of every block is in transistors under spice/. The figures below are schematic, from
`signoff sim signoff/itapek.toml BENCH --corner C` on the first cut, with no mismatch. Rows not yet met or not yet
run stand in signoff/pending.

| row | tt | ss_cold | ff_hot | limit |
|---|---|---|---|---|
| function, error (mV) | 4.49 | 1.26 | 9.89 | within ±15 |
| settling (us) | 3.0 | 3.0 | 593 | 200 or less |
| charge_loop, worst phase margin (deg) | 52.7 | 37.5 | 45.3 | 45 or more |
| phase_margin, buffer (deg) | 70.9 | | | 55 or more |
| test_pin, worst error (mV) | -0.65 | -0.58 | -0.75 | within ±2 |
| supply_current (uA) | 7.17 | | | 8 or less |

`make test` took 83 s in a clean clone on 8 cores (whole `signoff run`, SIGNOFF OPEN). The time of the slowest testbench on its own is not recorded yet.

## Commands

| command | what it does |
|---|---|
| `make` | the function testbench at tt through `signoff sim`, printing the held peak and its error |
| `make test` | pytest on the project's measurements, `signoff run` on each configuration in signoff/, then signoff/pending |

The project needs the sign-off command `signoff`, ngspice and the IHP SG13G2 kit under PDK_ROOT. Only a run whose
last line is SIGNOFF PASS is signed off.
