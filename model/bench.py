import argparse
import math
import os
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from blocks import load, run, simulate, single, write_spiceinit  # noqa: E402
from itapek_model import ModelError, error_terms  # noqa: E402

AMPLITUDE = 0.2
FREQUENCY = 10e3


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise ModelError(f"{name} is not set")
    return value


def transistor_run(folder, header, netlist, root):
    """The whole-circuit run in its own folder; returns its error in mV."""
    os.makedirs(folder, exist_ok=True)
    write_spiceinit(folder, root)
    return single(run("transistor", folder, header, netlist), "transistor", "transistor_error_mv")


def main():
    parser = argparse.ArgumentParser(description="model parameters, its error at 200 mV and 10 kHz, and agreement")
    parser.parse_args()
    root = os.getcwd()
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    corner = environment("SIGNOFF_CORNER")
    temperature = float(environment("SIGNOFF_TEMP"))
    folder = os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="model_")

    # the whole-circuit run goes beside the block simulations
    with ThreadPoolExecutor(max_workers=1) as pool:
        whole = pool.submit(transistor_run, os.path.join(folder, "transistor"), header, netlist, root)
        simulate(folder, header, netlist, root, temperature)
        transistor = whole.result()
    parameters = load(folder, corner, temperature)
    terms = error_terms(parameters, AMPLITUDE, FREQUENCY)

    curve = parameters.curve(0.6 + AMPLITUDE)
    print(f"comparator_gain_db = {20 * math.log10(curve.comparator_gain()):.2f}")
    print(f"hold_capacitance_pf = {parameters.hold_capacitance * 1e12:.3f}")
    for name, value in terms.items():
        if name != "total":
            print(f"term_{name}_mv = {value * 1e3:.4f}")
    print("# the noise term is an estimate from .noise, since ngspice devices are silent in transient")
    model = terms["total"] * 1e3
    print(f"model_error_mv = {model:.4f}")
    print(f"transistor_error_mv = {transistor:.4f}")
    print(f"agreement_mv = {model - transistor:.4f}")


if __name__ == "__main__":
    try:
        main()
    except ModelError as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
