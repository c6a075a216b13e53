"""Settling time of the buffered hold after an amplitude step.

Reads out.dat and step.txt from $SIGNOFF_DIR. out.dat holds v(out) and
v(outref) as ngspice wrdata writes two vectors (time, out, time, reference on
each line), where the reference is a second detector fed the final amplitude
from reset. Prints settle_us, the time from the step after which out stays
within the band of the reference at the same instant.
"""

import argparse
import os
import sys


def read_waveforms(path):
    times, values, references = [], [], []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 4:
                raise ValueError(f"{path}:{number}: expected time, out, time and reference")
            try:
                time, value, time_again, reference = (float(field) for field in fields)
            except ValueError:
                raise ValueError(f"{path}:{number}: not a number in {line.strip()!r}") from None
            if time_again != time:
                raise ValueError(f"{path}:{number}: the two time columns differ")
            times.append(time)
            values.append(value)
            references.append(reference)
    if len(times) < 2:
        raise ValueError(f"{path}: fewer than two samples")
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise ValueError(f"{path}: time does not increase")
    return times, values, references


def read_step(path):
    with open(path) as handle:
        for line in handle:
            name, _, value = line.partition("=")
            if name.strip() == "step_us":
                return float(value) * 1e-6
    raise ValueError(f"{path}: no step_us line")


def settling_time(times, values, references, step, band):
    """Time after the step from which every sample lies within band of the reference."""
    if not times[0] <= step < times[-1]:
        raise ValueError(f"step at {step} s lies outside the record {times[0]} to {times[-1]} s")
    last_outside = step
    for time, value, reference in zip(times, values, references):
        if time >= step and abs(value - reference) > band:
            last_outside = time
    return last_outside - step


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--band-mv", type=float, default=2.0)
    arguments = parser.parse_args()
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("settling: SIGNOFF_DIR is not set")
    times, values, references = read_waveforms(os.path.join(folder, "out.dat"))
    step = read_step(os.path.join(folder, "step.txt"))
    settle = settling_time(times, values, references, step, arguments.band_mv / 1000)
    print(f"settle_us = {1e6 * settle:.3f}")


if __name__ == "__main__":
    main()
