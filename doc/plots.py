import argparse
import csv
import os
import re
import shutil
import subprocess
import sys
from collections import defaultdict

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
AMPLITUDES_MV = (50, 100, 150, 200, 250, 300)
SIZE = (5.2, 3.4)

# the testpin testbench's phases in ms: the two test-read entries keep the hold they found, then the
# presets to 0.9 V and to 0.6 V
TARGETS = ((0.34, 0.70, None), (0.70, 1.0, None), (1.0, 2.3, 0.9), (2.3, 3.6, 0.6))


def read_csv(path):
    if not os.path.exists(path):
        sys.exit(f"plots: {path} not found")
    with open(path, newline="") as handle:
        return list(csv.DictReader(handle))


def values_by(rows, name):
    found = defaultdict(list)
    for row in rows:
        if row["row"] == name:
            found[row["where"]].append(float(row["value"]))
    if not found:
        sys.exit(f"plots: no {name} row in the values")
    return found


def error_against_amplitude(values, out):
    samples = values_by(values, "peak_error")
    figure, axes = plt.subplots(figsize=SIZE)
    for where, errors in sorted(samples.items()):
        corner = where.split()[0]
        if len(errors) != len(AMPLITUDES_MV):
            sys.exit(f"plots: {where} has {len(errors)} peak errors, not {len(AMPLITUDES_MV)}")
        label = corner if where.endswith("sample 1") else None
        axes.plot(AMPLITUDES_MV, errors, "o-", color=COLOURS[corner], lw=1, ms=3, label=label)
    axes.axhline(15, color="grey", ls="--", lw=0.8)
    axes.axhline(-15, color="grey", ls="--", lw=0.8)
    axes.set_xlabel("amplitude (mV)")
    axes.set_ylabel("held error at out (mV)")
    axes.set_title("Peak error at 10 kHz, 5 mismatch samples per corner", fontsize=9)
    axes.set_ylim(-16, 16)
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out, dpi=110)


def droop_runs(folder):
    """Signed change of out over 1 ms and the hold's level, per corner, from the droop testbench's logs."""
    found = {}
    for corner in CORNERS:
        log = os.path.join(folder, f"{corner}_temp_70", "run.log")
        if not os.path.exists(log):
            sys.exit(f"plots: {log} not found")
        with open(log) as handle:
            moves = re.findall(r"^hold from \S+ s at (\S+) V: out moved (\S+) mV$", handle.read(), re.M)
        if len(moves) != 2:
            sys.exit(f"plots: {log} gives {len(moves)} holds, not 2")
        found[corner] = [(float(level), float(change)) for level, change in moves]
    return found


def droop(runs, records, out):
    model = read_csv(os.path.join(records, "droop.csv"))
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        for level, style in (("0.9", "-"), ("0.65", ":")):
            points = sorted((float(row["temperature_c"]), float(row["droop_mv_per_ms"]))
                            for row in model if row["corner"] == corner and row["level_v"] == level)
            if not points:
                sys.exit(f"plots: no model droop for {corner} at {level} V")
            axes.plot(*zip(*points), style, color=COLOURS[corner], lw=1.2, label=f"{corner}, model, hold {level} V")
        for level, change in runs[corner]:
            marker = "o" if level > 0.8 else "^"
            axes.plot([70], [change], marker, color=COLOURS[corner], ms=5, mfc="none" if level > 0.8 else None)
    axes.plot([], [], "ko", mfc="none", ms=5, label="testbench, 300 mV hold (0.9 V)")
    axes.plot([], [], "k^", ms=5, label="testbench, 50 mV hold (0.65 V)")
    axes.axhline(5, color="grey", ls="--", lw=0.8)
    axes.axhline(-5, color="grey", ls="--", lw=0.8)
    axes.axhline(0, color="black", lw=0.5)
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("change of out over 1 ms (mV)")
    axes.set_title("Droop, signed: model lines, droop testbench at 70 C as markers", fontsize=9)
    axes.legend(fontsize=6, ncol=2)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out, dpi=110)


def error_map(records, out):
    rows = read_csv(os.path.join(records, "error_map.csv"))
    figure, panels = plt.subplots(1, 3, figsize=(9, 3.2), sharey=True)
    for axes, corner in zip(panels, CORNERS):
        for amplitude in AMPLITUDES_MV:
            points = sorted(
                (float(row["frequency_hz"]) / 1e3, float(row["error_mv"]))
                for row in rows
                if row["corner"] == corner and float(row["amplitude_mv"]) == amplitude
            )
            if not points:
                sys.exit(f"plots: no model error for {corner} at {amplitude} mV")
            axes.plot(*zip(*points), "o-", lw=1, ms=3, label=f"{amplitude} mV")
        axes.set_xscale("log")
        axes.set_title(corner, fontsize=9)
        axes.set_xlabel("frequency (kHz)")
        axes.grid(alpha=0.3, which="both")
    panels[0].set_ylabel("model error (mV)")
    panels[-1].legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out, dpi=110)


def waveform(testpin, spiceinit, out):
    """Rerun the testpin deck of a signoff run with its waveforms written out."""
    deck = os.path.join(testpin, "run.sp")
    if not os.path.exists(deck):
        sys.exit(f"plots: {deck} not found")
    scratch = os.path.abspath(os.path.join("build", "plots"))
    os.makedirs(scratch, exist_ok=True)
    shutil.copy(os.path.join(testpin, "cells.spice"), scratch)
    with open(deck) as handle:
        text = handle.read()
    saved = "v(tp) v(out) v(xdut.hold) v(test) v(preset)"
    text = text.replace("save v(tp) v(out) v(xdut.hold)", f"save {saved}")
    text = text.replace(".endc", f"wrdata waves {saved}\n.endc", 1)
    with open(os.path.join(scratch, "run.sp"), "w") as handle:
        handle.write(text)
    environment = dict(os.environ, SPICE_USERINIT_DIR=os.path.abspath(spiceinit))
    process = subprocess.run(["ngspice", "-b", "run.sp"], cwd=scratch, env=environment, capture_output=True, text=True)
    if process.returncode != 0 or not os.path.exists(os.path.join(scratch, "waves")):
        sys.exit("plots: the testpin rerun failed, see build/plots")

    # wrdata repeats the time column before every vector
    data = np.loadtxt(os.path.join(scratch, "waves"))
    time = data[:, 0] * 1e3
    tp, output, hold, test, preset = (data[:, k] for k in (1, 3, 5, 7, 9))
    # each reading's target: the hold before test rose for the two entries, then the forced level
    target = np.full_like(hold, np.nan)
    for start, stop, level in TARGETS:
        span = (time >= start) & (time < stop)
        if level is None:
            level = float(np.interp(start - 1e-4, time, hold))
        target[span] = level
    figure, (top, middle, bottom) = plt.subplots(3, 1, figsize=(6.5, 5.6), sharex=True,
                                                 gridspec_kw={"height_ratios": [3, 2, 1]})
    top.plot(time, tp, label="tp", color="tab:orange", lw=1)
    top.plot(time, output, label="out", color="tab:green", lw=0.8, ls="--")
    top.plot(time, hold, label="hold", color="tab:blue", lw=1)
    top.set_ylabel("V")
    top.set_title("Test read with tp at 0 V and 0.9 V, then preset up and down (tt)", fontsize=9)
    top.legend(fontsize=8)
    top.grid(alpha=0.3)
    middle.plot(time, 1e3 * (hold - target), color="tab:blue", lw=1)
    middle.set_ylim(-1.5, 1.5)
    middle.set_ylabel("hold - target (mV)")
    middle.text(0.01, 0.05, "target: hold before test rose, then the forced level", transform=middle.transAxes,
                fontsize=7)
    middle.grid(alpha=0.3)
    bottom.plot(time, test, label="test", lw=1)
    bottom.plot(time, preset, label="preset", lw=1)
    bottom.set_xlabel("time (ms)")
    bottom.set_ylabel("V")
    bottom.legend(fontsize=7, loc="upper left")
    bottom.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out, dpi=110)


def main():
    parser = argparse.ArgumentParser(description="datasheet curves from a signoff run's values and the model records")
    parser.add_argument("--values", required=True, help="spec/values.csv of a signoff run of signoff/itapek.toml")
    parser.add_argument("--records", required=True, help="the folder that make model-records wrote")
    parser.add_argument("--droop", required=True, help="the droop bench's folder in that signoff run")
    parser.add_argument("--testpin", required=True, help="the tt run folder of the testpin bench in that signoff run")
    parser.add_argument("--spiceinit", required=True, help="the spice folder of that signoff run, with its .spiceinit")
    parser.add_argument("--out", default="doc")
    arguments = parser.parse_args()
    values = read_csv(arguments.values)
    error_against_amplitude(values, os.path.join(arguments.out, "error_amplitude.png"))
    droop(droop_runs(arguments.droop), arguments.records, os.path.join(arguments.out, "droop.png"))
    error_map(arguments.records, os.path.join(arguments.out, "model_error_map.png"))
    waveform(arguments.testpin, arguments.spiceinit, os.path.join(arguments.out, "test_read_preset.png"))


if __name__ == "__main__":
    main()
