# Itapek

Itapek is a low-leakage peak detector on IHP SG13G2 for a battery-free RFID sensor tag. It turns a 1 to
100 kHz sine of 50 to 300 mV peak on a 600 mV common mode into a held DC level for the tag's ADC, over 1.08 to
1.32 V and 0 to 70 C, and has a test mode in which the production tester reads the hold on a pin or presets it.
A comparator gates an hv PMOS charge device onto a 10 pF hold capacitor, an off replica cancels the charge
device's leakage, and a current-mirror OTA buffers the hold into the ADC's 2 pF. The core is drawn and
extracted; the other blocks are transistor netlists, and the control logic comes from RTL through the stock
OpenROAD flow. doc/datasheet.rst is the reference manual.

```
  vin --> comparator --> charge device, replica, mirror --+-- hold (10 pF) --> buffer --> out
  sense (tied to hold)                                    |
                                            S1 (hv) --- g +-- S3 -- out, S2 -- vcm, S4 -- tp -- S5 -- out
  iref --> bias --> every block        rst test preset --> control --> S1..S5
```

## Results

RESULTS_SENTENCE

| row (bench) | tt | ss_cold | ff_hot | limit |
|---|---|---|---|---|
ROWS_TABLE

RELEASE_SENTENCE

## Use

| command | what it does |
|---|---|
| `make` | draws the core, then runs the function testbench at tt and prints the held peak and its error |
| `make test` | pytest on the project's measurements, then `signoff run` on each configuration in signoff/, then signoff/pending |

The datasheet lists the make targets for the records kept outside CI (mismatch, crossings, model records,
plots, control netlist). The project needs the sign-off command `signoff`, which judges every row; only a run
whose last line is SIGNOFF PASS is signed off. It also needs ngspice, Magic and Netgen, KLayout with its Python
module, Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts under FLOW_HOME, and the IHP SG13G2 kit
under PDK_ROOT.
