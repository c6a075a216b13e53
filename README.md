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

The first cut of every block is in transistors under spice/. Its results are not yet closed, so the results
table is empty and every row stands in signoff/pending.

## Commands

| command | what it does |
|---|---|
| `make` | the function testbench at tt through `signoff sim`, printing the held peak and its error |
| `make test` | pytest on the project's measurements, `signoff run` on each configuration in signoff/, then signoff/pending |

The project needs the sign-off command `signoff`, ngspice and the IHP SG13G2 kit under PDK_ROOT. Only a run whose
last line is SIGNOFF PASS is signed off.
