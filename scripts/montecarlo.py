"""Spread of the worst peak error over mismatch samples.

Reads the run logs that `signoff sim BENCH --corner C --samples N --out DIR`
leaves in DIR/spec/BENCH/C_sample_K/run.log, takes for each sample the printed
error of largest magnitude, and prints the mean, the sigma and the mean plus
3 sigma of those magnitudes. A sample whose log is missing or holds no error
is listed, and the command then exits non-zero after printing the spread of
the others.
"""

import argparse
import math
import os
import re
import sys

LINE = re.compile(r"^(?P<name>\w+)\s*=\s*(?P<value>\S+)\s*$")


def worst_error(path, figure):
    """The printed value of figure with the largest magnitude in one run log."""
    values = []
    with open(path) as handle:
        for line in handle:
            match = LINE.match(line)
            if not match or match["name"] != figure:
                continue
            try:
                value = float(match["value"])
            except ValueError:
                raise ValueError(f"{path}: not a number: {line.strip()!r}") from None
            if not math.isfinite(value):
                raise ValueError(f"{path}: {value} is not finite")
            values.append(value)
    if not values:
        raise ValueError(f"{path}: no {figure} printed")
    return max(values, key=abs)


def spread(values):
    if len(values) < 2:
        raise ValueError("a spread needs at least two samples")
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    return mean, sigma


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folder", help="the --out folder of signoff sim")
    parser.add_argument("--bench", default="peak10k")
    parser.add_argument("--figure", default="error_mv")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--samples", type=int, required=True, help="number of samples run")
    arguments = parser.parse_args()
    worst, failed = {}, []
    for sample in range(1, arguments.samples + 1):
        log = os.path.join(arguments.folder, "spec", arguments.bench, f"{arguments.corner}_sample_{sample}", "run.log")
        try:
            worst[sample] = worst_error(log, arguments.figure)
        except (OSError, ValueError) as error:
            failed.append((sample, str(error)))
    for sample, value in worst.items():
        print(f"sample {sample}: worst error {value:+.3f} mV")
    try:
        mean, sigma = spread([abs(value) for value in worst.values()])
    except ValueError as error:
        sys.exit(f"montecarlo: {error}")
    print(f"samples = {len(worst)}")
    print(f"worst_mean_mv = {mean:.3f}")
    print(f"worst_sigma_mv = {sigma:.3f}")
    print(f"worst_mean_plus_3sigma_mv = {mean + 3 * sigma:.3f}")
    for sample, reason in failed:
        print(f"sample {sample} failed: {reason}")
    if failed:
        sys.exit(f"montecarlo: {len(failed)} of {arguments.samples} samples gave no error")


if __name__ == "__main__":
    main()
