import csv
import os
import re
import subprocess
import sys
from collections import defaultdict

import numpy as np

from itapek_model import VCM, CoreCurve, CrestCase, LoopPoint, ModelError, Parameters

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "scripts"))
from opcheck import check_log as check_operating_point  # noqa: E402
from settling import finite  # noqa: E402

DECKS = os.path.join(os.path.dirname(os.path.abspath(__file__)), "decks")
TEMPERATURES = (0, 10, 20, 30, 40, 50, 60, 70)
CREST_OFFSETS = (-0.02, -0.005, -0.002, 0.0, 0.002, 0.005, 0.01)
CREST_CASES = "crest_cases.csv"
RESULT = re.compile(r"^model (\S+) (.+)$")
FAILURE = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such vector", re.IGNORECASE)


def write_spiceinit(folder, root):
    osdi = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    for name in ("mosvar", "psp103", "psp103_nqs", "r3_cmc"):
        library = os.path.join(osdi, name + ".osdi")
        if not os.path.exists(library):
            raise ModelError(f"missing {library}")
        lines.append(f"osdi {library}")
    lines.append(f"setcs sourcepath = ( $sourcepath '{root}' )")
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("\n".join(lines) + "\n")


def run(deck, folder, header, netlist, replace=None):
    """Run one deck of model/decks in folder with the corner's header and netlist; returns its log."""
    with open(os.path.join(DECKS, deck + ".sp")) as handle:
        title, body = handle.read().split("\n", 1)
    for key, value in (replace or {}).items():
        body = body.replace(key, value)
    path = os.path.join(folder, deck + ".sp")
    with open(path, "w") as handle:
        handle.write(f'{title}\n.include "{header}"\n.include "{netlist}"\n{body}')
    environment = dict(os.environ, SPICE_USERINIT_DIR=folder)
    process = subprocess.run(
        ["ngspice", "-b", path], cwd=folder, env=environment, capture_output=True, text=True
    )
    log = process.stdout + process.stderr
    log_path = os.path.join(folder, deck + ".log")
    with open(log_path, "w") as handle:
        handle.write(log)
    if process.returncode != 0:
        raise ModelError(f"{folder}/{deck}: ngspice exited with {process.returncode}")
    for line in log.splitlines():
        if FAILURE.search(line):
            raise ModelError(f"{folder}/{deck}: {line.strip()}")
    try:
        check_operating_point(log_path)
    except ValueError as error:
        raise ModelError(f"{deck}: {error}") from None
    return log


def results(log, deck):
    found = defaultdict(list)
    for line in log.splitlines():
        match = RESULT.match(line.strip())
        if match:
            found[match[1]].append(match[2].split())
    if not found:
        raise ModelError(f"{deck}: printed no result")
    return found


def number(text, what):
    try:
        return finite(text, what)
    except ValueError as error:
        raise ModelError(str(error)) from None


def table(path, columns):
    """Columns of a wrdata file, with the repeated scale columns dropped."""
    if not os.path.exists(path):
        raise ModelError(f"missing {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise ModelError(f"{path}: {error}") from None
    if data.shape[0] < 3 or data.shape[1] != 2 * columns or not np.all(np.isfinite(data)):
        raise ModelError(f"{path}: expected {columns} columns of finite numbers")
    return [data[:, 0]] + [data[:, 2 * k + 1] for k in range(columns)]


def core_curves(folder, log):
    curves = []
    for index, level in results(log, "core_dc").get("level", []):
        delta, current, gate = table(os.path.join(folder, f"coarse{index}"), 2)
        fine_delta, _, fine_gate = table(os.path.join(folder, f"fine{index}"), 2)
        curves.append(CoreCurve(number(level, "level"), delta, current, gate, fine_delta, fine_gate))
    if len(curves) < 2:
        raise ModelError("core_dc: fewer than two hold levels")
    return curves


def loop_points(log):
    points = []
    for level, current, crossover, margin in results(log, "core_ac").get("loop", []):
        points.append(
            LoopPoint(number(level, "level"), number(current, "current"), number(crossover, "crossover"), number(margin, "margin"))
        )
    if len(points) < 6:
        raise ModelError("core_ac: too few loop points")
    return points


def noise_spectra(folder, log):
    """Input-referred noise density against frequency, by charge current."""
    spectra = {}
    for index, current in results(log, "noise").get("noise", []):
        spectra[number(current, "noise current")] = tuple(table(os.path.join(folder, f"input_noise{index}"), 1))
    if len(spectra) < 2:
        raise ModelError("noise: fewer than two charge currents")
    return spectra


def hold_currents(log):
    found = defaultdict(list)
    for temperature, level, current in results(log, "hold_current").get("hold_current", []):
        found[number(temperature, "temperature")].append((number(level, "level"), number(current, "hold current")))
    if not found:
        raise ModelError("hold_current: nothing printed")
    currents = {}
    for temperature, pairs in found.items():
        pairs.sort()
        currents[temperature] = (np.array([p[0] for p in pairs]), np.array([p[1] for p in pairs]))
    return currents


def hold_capacitances(log):
    """Capacitance of the whole hold node against its level, in farads."""
    pairs = sorted((number(level, "level"), number(value, "hold_pf") * 1e-12) for level, value in results(log, "hold_current").get("hold_pf", []))
    if len(pairs) < 2:
        raise ModelError("hold_current: fewer than two hold capacitances")
    if any(not 1e-12 < value < 100e-12 for _, value in pairs):
        raise ModelError(f"hold_current: hold capacitance out of range: {[value for _, value in pairs]}")
    return np.array([p[0] for p in pairs]), np.array([p[1] for p in pairs])


def injections(log):
    """Hold step at turn-off in volts, by level, against the charge current before it."""
    found = defaultdict(list)
    for level, current, step in results(log, "injection").get("injection", []):
        found[number(level, "level")].append((number(current, "charge current"), number(step, "injection") * 1e-3))
    if not found:
        raise ModelError("injection: nothing printed")
    steps = {}
    for level, pairs in found.items():
        pairs.sort()
        if len(pairs) < 2:
            raise ModelError(f"injection: fewer than two charge currents at {level:g} V")
        steps[level] = (np.array([p[0] for p in pairs]), np.array([p[1] for p in pairs]))
    return steps


def single(log, deck, name):
    values = results(log, deck).get(name)
    if not values or len(values) != 1:
        raise ModelError(f"{deck}: expected one {name}")
    return number(values[0][0], name)


def crest_record(path, on_gate):
    """Hold minus crest at the start and end of a crest record, dh/dt at vin's crest, and the time from
    the crest until the charge gate rises through on_gate (zero if it was above it at the crest)."""
    time, vin, hold, gate = table(path, 3)
    k = int(np.argmax(vin))
    if k == 0 or k == len(vin) - 1:
        raise ModelError(f"{path}: vin's crest is not inside the record")
    crest = float(vin[k])
    slope = float(np.gradient(hold, time)[k])
    if gate[k] >= on_gate:
        delay = 0.0
    else:
        later = np.nonzero(gate[k:] >= on_gate)[0]
        if len(later) == 0:
            raise ModelError(f"{path}: the charge device is still on at the end of the record")
        j = k + int(later[0])
        passed = time[j - 1] + (on_gate - gate[j - 1]) * (time[j] - time[j - 1]) / (gate[j] - gate[j - 1])
        delay = float(passed - time[k])
    return float(hold[0] - crest), float(hold[-1] - crest), slope, delay


def crest_label(amplitude, frequency, offset):
    place = "reset" if offset is None else f"{offset * 1e3:+g}mV"
    return f"crest_{frequency / 1e3:g}k_{amplitude * 1e3:g}mV_{place}"


def crest_cases(amplitudes, frequencies):
    """Every crest transient of a grid: one from reset and one from each offset, at each amplitude and frequency."""
    return [
        (amplitude, frequency, offset)
        for amplitude in amplitudes
        for frequency in frequencies
        for offset in (None, *CREST_OFFSETS)
    ]


def submit(pool, folder, header, netlist, root, temperature, amplitudes, frequencies):
    """Every block simulation of the model at one corner, queued on pool; returns the futures.

    The crest transients cover the grid of amplitudes and frequencies, and the injection deck the
    crest levels of the grid.
    """
    write_spiceinit(folder, root)
    temperatures = sorted({float(temperature), *map(float, TEMPERATURES)})
    levels = sorted({round(VCM + amplitude, 6) for amplitude in amplitudes})
    replace = {
        "{temperatures}": " ".join(f"{value:g}" for value in temperatures),
        "{temperature}": f"{float(temperature):g}",
        "{levels}": " ".join(f"{value:g}" for value in levels),
    }
    futures = [pool.submit(run, deck, folder, header, netlist, replace) for deck in ("core_dc", "core_ac", "noise", "buffer_dc", "hold_current", "injection")]

    cases = crest_cases(amplitudes, frequencies)
    with open(os.path.join(folder, CREST_CASES), "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["label", "amplitude", "frequency", "offset"])
        for amplitude, frequency, offset in cases:
            writer.writerow([crest_label(amplitude, frequency, offset), amplitude, frequency, "" if offset is None else offset])
    for amplitude, frequency, offset in cases:
        case_folder = os.path.join(folder, crest_label(amplitude, frequency, offset))
        os.makedirs(case_folder, exist_ok=True)
        write_spiceinit(case_folder, root)
        start = -amplitude if offset is None else offset
        case = f"freq={frequency:g} amplitude={amplitude:g} offset={start:g} reset={int(offset is None)}"
        futures.append(pool.submit(run, "crest", case_folder, header, netlist, {"{case}": case}))
    return futures


def read_log(folder, deck):
    path = os.path.join(folder, deck + ".log")
    if not os.path.exists(path):
        raise ModelError(f"missing {path}")
    with open(path) as handle:
        return handle.read()


def crests(folder, curves):
    """The crest records listed in the folder's crest_cases.csv."""
    path = os.path.join(folder, CREST_CASES)
    if not os.path.exists(path):
        raise ModelError(f"missing {path}")
    found = []
    with open(path, newline="") as handle:
        for row in csv.DictReader(handle):
            try:
                amplitude = number(row["amplitude"], "amplitude")
                frequency = number(row["frequency"], "frequency")
                offset = None if row["offset"] == "" else number(row["offset"], "offset")
                label = row["label"]
            except (KeyError, TypeError):
                raise ModelError(f"{path}: garbled row {row}") from None
            level = VCM + amplitude
            on_gate = min(curves, key=lambda curve: abs(curve.level - level)).on_gate()
            start, end, slope, delay = crest_record(os.path.join(folder, label, "wave"), on_gate)
            found.append(CrestCase(amplitude, frequency, offset, start, end, slope, delay))
    if not found:
        raise ModelError(f"{path}: no crest cases")
    return found


def load(folder, corner, temperature):
    """The model's parameters from the block simulations in folder."""
    curves = core_curves(folder, read_log(folder, "core_dc"))
    buffer_level, buffer_error = table(os.path.join(folder, "buffer_error"), 1)
    capacitance_level, capacitance = hold_capacitances(read_log(folder, "hold_current"))
    return Parameters(
        corner=corner,
        temperature=float(temperature),
        curves=curves,
        loop=loop_points(read_log(folder, "core_ac")),
        buffer_level=buffer_level,
        buffer_error=buffer_error,
        noise=noise_spectra(folder, read_log(folder, "noise")),
        hold_current=hold_currents(read_log(folder, "hold_current")),
        capacitance_level=capacitance_level,
        capacitance=capacitance,
        injection=injections(read_log(folder, "injection")),
        crests=crests(folder, curves),
    )
