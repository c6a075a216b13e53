import argparse
import math
import os
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from blocks import load, run, single, submit, write_spiceinit  # noqa: E402
from itapek_model import VCM, ModelError, crest_current, crest_delay, error_terms, noise_sigma  # noqa: E402
from records import AGREEMENT, CHECK_POINTS, GRID_AMPLITUDES, GRID_FREQUENCIES, POINTS_FILE, compare, describe, write_points  # noqa: E402


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise ModelError(f"{name} is not set")
    return value


def transistor_run(folder, header, netlist, root, point):
    """One whole-circuit run in its own folder; returns its error in mV."""
    os.makedirs(folder, exist_ok=True)
    write_spiceinit(folder, root)
    log = run("transistor", folder, header, netlist, {"{case}": point.case()})
    return single(log, "transistor", "transistor_error_mv")


def simulate(folder, header, netlist, root, temperature, amplitudes, frequencies, points, workers):
    """Whole-circuit runs and block simulations side by side; returns the transistor errors by point name."""
    pool = ThreadPoolExecutor(max_workers=workers)
    try:
        # the longest whole-circuit runs go first
        ordered = sorted(points, key=lambda point: -point.periods / point.frequency)
        runs = {
            point.name: pool.submit(transistor_run, os.path.join(folder, f"transistor_{point.name}"), header, netlist, root, point)
            for point in ordered
        }
        for future in submit(pool, folder, header, netlist, root, temperature, amplitudes, frequencies):
            future.result()
        measured = {name: future.result() for name, future in runs.items()}
    except BaseException:
        pool.shutdown(wait=True, cancel_futures=True)
        raise
    pool.shutdown()
    return measured


def agreement(parameters, transistor):
    amplitude, frequency = AGREEMENT.final, AGREEMENT.frequency
    level = VCM + amplitude
    terms = error_terms(parameters, amplitude, frequency, AGREEMENT.periods)
    current = crest_current(parameters, amplitude, frequency)
    sigma, bandwidth = noise_sigma(parameters, level, frequency, current)
    first = next(case for case in parameters.crests if case.offset is None)

    print(f"comparator_gain_db = {20 * math.log10(parameters.curve(level).comparator_gain()):.2f}")
    print(f"hold_capacitance_pf = {parameters.hold_capacitance(level) * 1e12:.3f}")
    print(f"crest_error_mv = {first.end * 1e3:.4f}")
    print(f"crest_delay_us = {crest_delay(parameters, amplitude, frequency) * 1e6:.3f}")
    print(f"crest_current_na = {current * 1e9:.3f}")
    for case in sorted(parameters.crests, key=lambda case: case.start):
        if case.offset is not None:
            print(f"# crest response: hold {case.start * 1e3:+.2f} mV from the crest before it, {case.end * 1e3:+.3f} mV half a period after")
    for name, value in terms.items():
        if name not in ("total", "noise"):
            print(f"term_{name}_mv = {value * 1e3:.4f}")
    print("# the noise term is an estimate from .noise, since ngspice devices are silent in transient, and is left out of model_error_mv")
    print(f"noise_sigma_uv = {sigma * 1e6:.2f}")
    print(f"noise_bandwidth_khz = {bandwidth * 1e-3:.1f}")
    print(f"term_noise_mv = {terms['noise'] * 1e3:.4f}")
    model = terms["total"] * 1e3
    print(f"model_error_mv = {model:.4f}")
    print(f"transistor_error_mv = {transistor:.4f}")
    print(f"agreement_mv = {model - transistor:.4f}")


def records(parameters, measured, folder):
    write_points(os.path.join(folder, POINTS_FILE), measured)
    for point, model, transistors, difference in compare(parameters, measured):
        print(f"# {describe(point)}: model {model:+.2f} mV, transistors {transistors:+.2f} mV")
        print(f"record_difference_mv = {difference:.4f}")


def main():
    parser = argparse.ArgumentParser(description="model parameters, its error at 200 mV and 10 kHz, and agreement")
    parser.add_argument("--records", action="store_true", help="the crest grid and the transistor check points of make model-records")
    arguments = parser.parse_args()
    root = os.getcwd()
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    corner = environment("SIGNOFF_CORNER")
    temperature = float(environment("SIGNOFF_TEMP"))
    folder = os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="model_")

    # the records run four simulations at a time outside CI; the CI bench two
    if arguments.records:
        measured = simulate(folder, header, netlist, root, temperature, GRID_AMPLITUDES, GRID_FREQUENCIES, CHECK_POINTS, 4)
    else:
        grid = ((AGREEMENT.final,), (AGREEMENT.frequency,))
        measured = simulate(folder, header, netlist, root, temperature, *grid, [AGREEMENT], 2)
    parameters = load(folder, corner, temperature)

    if arguments.records:
        records(parameters, measured, folder)
    else:
        agreement(parameters, measured[AGREEMENT.name])


if __name__ == "__main__":
    try:
        main()
    except ModelError as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
