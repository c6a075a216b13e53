import argparse
import csv
import math
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from blocks import load  # noqa: E402
from itapek_model import ModelError, error_terms  # noqa: E402

FREQUENCIES = (1e3, 2e3, 5e3, 10e3, 20e3, 50e3, 100e3)
AMPLITUDES = (0.05, 0.1, 0.15, 0.2, 0.25, 0.3)
DROOP_LEVELS = (0.65, 0.9)
ERROR = re.compile(r"^error_mv\s*=\s*(\S+)\s*$")


def corner_temperature(folder):
    path = os.path.join(folder, "header.spice")
    if not os.path.exists(path):
        raise ModelError(f"missing {path}")
    with open(path) as handle:
        for line in handle:
            if line.lower().startswith(".temp"):
                return float(line.split()[1])
    raise ModelError(f"{path}: no .temp line")


def sample_errors(log):
    """The six signed errors of one peak10k run, 50 to 300 mV in order, in mV."""
    if not os.path.exists(log):
        raise ModelError(f"missing {log}")
    values = []
    with open(log) as handle:
        for line in handle:
            match = ERROR.match(line.strip())
            if match:
                value = float(match[1])
                if not math.isfinite(value):
                    raise ModelError(f"{log}: {value} is not finite")
                values.append(value)
    if len(values) != len(AMPLITUDES):
        raise ModelError(f"{log}: {len(values)} errors printed, not {len(AMPLITUDES)}")
    return values


def mismatch_sigma(folder, samples, corner="tt"):
    """Sigma of the signed error at each amplitude over the samples that ran, and the ones that did not."""
    runs, missing = [], []
    for sample in range(1, samples + 1):
        log = os.path.join(folder, "spec", "peak10k", f"{corner}_sample_{sample}", "run.log")
        try:
            runs.append(sample_errors(log))
        except ModelError:
            missing.append(sample)
    if len(runs) < 2:
        raise ModelError(f"{folder}: fewer than two mismatch samples ran")
    sigmas = []
    for index in range(len(AMPLITUDES)):
        column = [run[index] for run in runs]
        mean = sum(column) / len(column)
        sigmas.append(math.sqrt(sum((value - mean) ** 2 for value in column) / (len(column) - 1)))
    return sigmas, len(runs), missing


def worst(values):
    """Value of largest magnitude."""
    return max(values, key=abs)


def main():
    parser = argparse.ArgumentParser(description="model records: error map, droop over temperature, 3 sigma error")
    parser.add_argument("runs", help="folder holding one signoff sim --out folder per corner, named by corner")
    parser.add_argument("--corners", nargs="+", default=["tt", "ss_cold", "ff_hot"])
    parser.add_argument("--montecarlo", required=True, help="the --out folder of make montecarlo")
    parser.add_argument("--samples", type=int, required=True)
    arguments = parser.parse_args()

    parameters = {}
    for corner in arguments.corners:
        folder = os.path.join(arguments.runs, corner, "spec", "model", corner)
        parameters[corner] = load(folder, corner, corner_temperature(folder))

    with open(os.path.join(arguments.runs, "error_map.csv"), "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "frequency_hz", "amplitude_mv", "error_mv"])
        errors = {}
        for corner, corner_parameters in parameters.items():
            for frequency in FREQUENCIES:
                for amplitude in AMPLITUDES:
                    error = error_terms(corner_parameters, amplitude, frequency)["total"] * 1e3
                    errors[corner, frequency, amplitude] = error
                    writer.writerow([corner, f"{frequency:g}", f"{amplitude * 1e3:g}", f"{error:.4f}"])
    for corner in arguments.corners:
        values = [value for key, value in errors.items() if key[0] == corner]
        print(f"{corner}: model error over 1 to 100 kHz and 50 to 300 mV from {min(values):.2f} to {max(values):.2f} mV")

    with open(os.path.join(arguments.runs, "droop.csv"), "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "temperature_c", "level_v", "droop_mv_per_ms"])
        for corner, corner_parameters in parameters.items():
            for temperature in sorted(corner_parameters.hold_current):
                for level in DROOP_LEVELS:
                    droop = corner_parameters.leakage(level, temperature) * 1e-3 / corner_parameters.hold_capacitance
                    writer.writerow([corner, f"{temperature:g}", f"{level:g}", f"{droop * 1e3:.4f}"])
            droops = [
                corner_parameters.leakage(level, temperature) * 1e-3 / corner_parameters.hold_capacitance * 1e3
                for temperature in corner_parameters.hold_current
                for level in DROOP_LEVELS
            ]
            print(f"{corner}: model droop over 1 ms from 0 to 70 C, worst {worst(droops):.2f} mV")

    sigmas, ran, missing = mismatch_sigma(arguments.montecarlo, arguments.samples)
    print(f"mismatch: {ran} of {arguments.samples} samples ran" + (f", missing {missing}" if missing else ""))
    with open(os.path.join(arguments.runs, "three_sigma.csv"), "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "amplitude_mv", "sigma_mv", "worst_model_error_mv", "bound_mv"])
        bounds = []
        for corner in arguments.corners:
            for index, amplitude in enumerate(AMPLITUDES):
                systematic = worst([errors[corner, frequency, amplitude] for frequency in FREQUENCIES])
                bound = abs(systematic) + 3 * sigmas[index]
                bounds.append(bound)
                writer.writerow([corner, f"{amplitude * 1e3:g}", f"{sigmas[index]:.4f}", f"{systematic:.4f}", f"{bound:.4f}"])
    print(f"3 sigma error: largest model error plus 3 sigma, {max(bounds):.2f} mV")


if __name__ == "__main__":
    try:
        main()
    except ModelError as error:
        print(f"records: {error}", file=sys.stderr)
        sys.exit(1)
