import argparse
import csv
import math
import os
import re
import sys
from dataclasses import dataclass

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from blocks import load  # noqa: E402
from itapek_model import VCM, ModelError, envelope_error, error_terms  # noqa: E402

FREQUENCIES = (1e3, 2e3, 5e3, 10e3, 20e3, 50e3, 100e3)
AMPLITUDES = (0.05, 0.1, 0.15, 0.2, 0.25, 0.3)
DROOP_LEVELS = (0.65, 0.9)
ERROR = re.compile(r"^error_mv\s*=\s*(\S+)\s*$")

# crest transients behind the records, and the points at which transistors check them
GRID_AMPLITUDES = (0.05, 0.2, 0.3)
GRID_FREQUENCIES = (1e3, 10e3, 20e3, 50e3, 100e3)
CHECK_AMPLITUDES = (0.05, 0.15, 0.3)
CHECK_FREQUENCIES = (1e3, 10e3, 30e3, 100e3)
LIMIT_MV = 2.0
POINTS_FILE = "transistor_points.csv"


@dataclass(frozen=True)
class Point:
    """A whole-circuit run from reset: the amplitude moves from first to final over span, starting
    change after the sine starts, and the read is half a period after the last of periods crests."""

    name: str
    frequency: float
    first: float
    final: float
    change: float
    span: float
    periods: int

    def amplitudes(self):
        """Amplitude at each crest, t = (k + 1/4) T."""
        period = 1 / self.frequency
        return [
            self.first + (self.final - self.first) * min(max(((k + 0.25) * period - self.change) / self.span, 0.0), 1.0)
            for k in range(self.periods)
        ]

    def case(self):
        return (
            f"freq={self.frequency:g} first={self.first:g} final={self.final:g} "
            f"change={self.change:g} span={self.span:g} periods={self.periods}"
        )


def plain(amplitude, frequency, periods=3):
    return Point(f"{frequency / 1e3:g}k_{amplitude * 1e3:g}mV", frequency, amplitude, amplitude, 0.0, 1 / frequency, periods)


AGREEMENT = plain(0.2, 10e3)
CHECK_POINTS = [plain(amplitude, frequency) for frequency in CHECK_FREQUENCIES for amplitude in CHECK_AMPLITUDES] + [
    Point("ramp_0_to_300mV_100k", 100e3, 0.0, 0.3, 0.0, 20 / 100e3, 30),
    Point("step_297_to_300mV_10k", 10e3, 0.297, 0.3, 10 / 10e3, 1e-9, 20),
]


def describe(point):
    if point.first == point.final:
        return f"{point.final * 1e3:g} mV at {point.frequency / 1e3:g} kHz"
    if point.first == 0:
        return f"ramp to {point.final * 1e3:g} mV at {point.frequency / 1e3:g} kHz"
    return f"step {point.first * 1e3:g} to {point.final * 1e3:g} mV at {point.frequency / 1e3:g} kHz"


def point_error(parameters, point):
    """The model's noiseless held error at a point, in mV."""
    return envelope_error(parameters, point.amplitudes(), point.frequency) * 1e3


def write_points(path, measured):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["name", "transistor_error_mv"])
        for name, value in measured.items():
            writer.writerow([name, f"{value:.4f}"])


def read_points(path):
    """Transistor errors by point name; every check point must be there and finite."""
    if not os.path.exists(path):
        raise ModelError(f"missing {path}")
    found = {}
    with open(path, newline="") as handle:
        for row in csv.DictReader(handle):
            try:
                value = float(row["transistor_error_mv"])
            except (KeyError, TypeError, ValueError):
                raise ModelError(f"{path}: garbled row {row}") from None
            if not math.isfinite(value):
                raise ModelError(f"{path}: {row['name']} is not finite")
            found[row["name"]] = value
    missing = [point.name for point in CHECK_POINTS if point.name not in found]
    if missing:
        raise ModelError(f"{path}: no transistor run for {', '.join(missing)}")
    return found


def compare(parameters, measured):
    """Rows of (point, model, transistors, difference) in mV."""
    rows = []
    for point in CHECK_POINTS:
        model = point_error(parameters, point)
        rows.append((point, model, measured[point.name], model - measured[point.name]))
    return rows


def agreement_table(rows_by_corner):
    """The comparison as a reStructuredText simple table, with every difference over the limit marked."""
    header = ("Corner", "Case", "Model (mV)", "Transistors (mV)", "Difference (mV)", f"Over {LIMIT_MV:g} mV")
    body = []
    over = []
    for corner, rows in rows_by_corner.items():
        for point, model, transistors, difference in rows:
            flag = "yes" if abs(difference) > LIMIT_MV else ""
            if flag:
                over.append(f"{corner}, {describe(point)} ({difference:+.2f} mV)")
            body.append((corner, describe(point), f"{model:+.2f}", f"{transistors:+.2f}", f"{difference:+.2f}", flag))
    widths = [max(len(row[k]) for row in (header, *body)) for k in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(text.ljust(width) for text, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip() for row in body]
    lines.append(rule)
    summary = (
        f"Points where model and transistors differ by more than {LIMIT_MV:g} mV: " + "; ".join(over) + "."
        if over
        else f"Model and transistors agree within {LIMIT_MV:g} mV at every point."
    )
    return "\n".join(lines) + "\n\n" + summary + "\n", over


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
        raise ModelError(f"{folder}: fewer than two mismatch samples ran, so there is no 3 sigma error (make montecarlo)")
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
    parser = argparse.ArgumentParser(description="model records: model against transistors, error map, droop over temperature, 3 sigma error")
    parser.add_argument("runs", help="folder holding one signoff sim --out folder of modelrecords per corner, named by corner")
    parser.add_argument("--corners", nargs="+", default=["tt", "ss_cold", "ff_hot"])
    parser.add_argument("--montecarlo", required=True, help="the --out folder of make montecarlo")
    parser.add_argument("--samples", type=int, required=True)
    arguments = parser.parse_args()

    parameters, compared = {}, {}
    for corner in arguments.corners:
        folder = os.path.join(arguments.runs, corner, "spec", "modelrecords", corner)
        parameters[corner] = load(folder, corner, corner_temperature(folder))
        compared[corner] = compare(parameters[corner], read_points(os.path.join(folder, POINTS_FILE)))

    # model against transistors
    text, _ = agreement_table(compared)
    with open(os.path.join(arguments.runs, "model_against_transistors.txt"), "w") as handle:
        handle.write(text)
    print(text, end="")

    # crest transients behind the large-signal term
    with open(os.path.join(arguments.runs, "crest_grid.csv"), "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "frequency_hz", "amplitude_mv", "start", "hold_before_mv", "hold_after_mv", "delay_us", "crest_current_na"])
        for corner, corner_parameters in parameters.items():
            for case in sorted(corner_parameters.crests, key=lambda case: (case.frequency, case.amplitude, case.start)):
                capacitance = corner_parameters.hold_capacitance(VCM + case.amplitude)
                writer.writerow([
                    corner, f"{case.frequency:g}", f"{case.amplitude * 1e3:g}", "reset" if case.offset is None else "offset",
                    f"{case.start * 1e3:.3f}", f"{case.end * 1e3:.3f}", f"{case.delay * 1e6:.3f}", f"{case.slope * capacitance * 1e9:.3f}",
                ])

    # error map
    with open(os.path.join(arguments.runs, "error_map.csv"), "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "frequency_hz", "amplitude_mv", "error_mv", "noise_mv"])
        errors = {}
        for corner, corner_parameters in parameters.items():
            for frequency in FREQUENCIES:
                for amplitude in AMPLITUDES:
                    terms = error_terms(corner_parameters, amplitude, frequency)
                    errors[corner, frequency, amplitude] = terms["total"] * 1e3
                    writer.writerow([corner, f"{frequency:g}", f"{amplitude * 1e3:g}", f"{terms['total'] * 1e3:.4f}", f"{terms['noise'] * 1e3:.4f}"])
    for corner in arguments.corners:
        values = [value for key, value in errors.items() if key[0] == corner]
        print(f"{corner}: model error over 1 to 100 kHz and 50 to 300 mV from {min(values):.2f} to {max(values):.2f} mV, noiseless")

    # droop over temperature
    with open(os.path.join(arguments.runs, "droop.csv"), "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "temperature_c", "level_v", "droop_mv_per_ms"])
        for corner, corner_parameters in parameters.items():
            droops = []
            for temperature in sorted(corner_parameters.hold_current):
                for level in DROOP_LEVELS:
                    droop = corner_parameters.leakage(level, temperature) * 1e-3 / corner_parameters.hold_capacitance(level) * 1e3
                    droops.append(droop)
                    writer.writerow([corner, f"{temperature:g}", f"{level:g}", f"{droop:.4f}"])
            print(f"{corner}: model droop over 1 ms from 0 to 70 C, worst {worst(droops):.2f} mV")

    # 3 sigma error, from the mismatch run of make montecarlo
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
