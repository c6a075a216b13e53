import os
import re
import subprocess
import sys
from collections import defaultdict

import numpy as np

from itapek_model import CoreCurve, LoopPoint, ModelError, Parameters

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "scripts"))
from opcheck import check_log as check_operating_point  # noqa: E402
from settling import finite  # noqa: E402

DECKS = os.path.join(os.path.dirname(os.path.abspath(__file__)), "decks")
TEMPERATURES = (0, 10, 20, 30, 40, 50, 60, 70)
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
        raise ModelError(f"{deck}: ngspice exited with {process.returncode}")
    for line in log.splitlines():
        if FAILURE.search(line):
            raise ModelError(f"{deck}: {line.strip()}")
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


def single(log, deck, name):
    values = results(log, deck).get(name)
    if not values or len(values) != 1:
        raise ModelError(f"{deck}: expected one {name}")
    return number(values[0][0], name)


def simulate(folder, header, netlist, root, temperature):
    """Every block simulation of the model at one corner, left in folder for load."""
    write_spiceinit(folder, root)
    temperatures = sorted({float(temperature), *map(float, TEMPERATURES)})
    listed = " ".join(f"{value:g}" for value in temperatures)
    for deck in ("core_dc", "core_ac", "noise", "buffer_dc", "hold_current", "injection"):
        run(deck, folder, header, netlist, {"{temperatures}": listed})


def read_log(folder, deck):
    path = os.path.join(folder, deck + ".log")
    if not os.path.exists(path):
        raise ModelError(f"missing {path}")
    with open(path) as handle:
        return handle.read()


def load(folder, corner, temperature):
    """The model's parameters from the block simulations in folder."""
    curves = core_curves(folder, read_log(folder, "core_dc"))
    loop = loop_points(read_log(folder, "core_ac"))
    frequency, density = table(os.path.join(folder, "input_noise"), 1)
    buffer_level, buffer_error = table(os.path.join(folder, "buffer_error"), 1)
    currents = hold_currents(read_log(folder, "hold_current"))
    log = read_log(folder, "injection")
    return Parameters(
        corner=corner,
        temperature=float(temperature),
        curves=curves,
        loop=loop,
        buffer_level=buffer_level,
        buffer_error=buffer_error,
        noise_frequency=frequency,
        noise_density=density,
        hold_current=currents,
        hold_capacitance=single(log, "injection", "hold_pf") * 1e-12,
        injection=single(log, "injection", "injection_mv") * 1e-3,
    )
