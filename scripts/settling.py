"""Settling time of the buffered hold after an amplitude step.

Reads out.dat (time and v(out), as ngspice wrdata writes them) and step.txt
from $SIGNOFF_DIR and prints settle_us, the time from the step after which
out stays within the band of its final value.
"""

import argparse
import os
import sys


def read_waveform(path):
    times, values = [], []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) < 2:
                raise ValueError(f"{path}:{number}: expected time and value")
            try:
                times.append(float(fields[0]))
                values.append(float(fields[1]))
            except ValueError:
                raise ValueError(f"{path}:{number}: not a number in {line.strip()!r}") from None
    if len(times) < 2:
        raise ValueError(f"{path}: fewer than two samples")
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise ValueError(f"{path}: time does not increase")
    return times, values


def read_step(path):
    with open(path) as handle:
        for line in handle:
            name, _, value = line.partition("=")
            if name.strip() == "step_us":
                return float(value) * 1e-6
    raise ValueError(f"{path}: no step_us line")


def settling_time(times, values, step, band):
    """Time after the step from which every sample lies within band of the last one."""
    if not times[0] <= step < times[-1]:
        raise ValueError(f"step at {step} s lies outside the record {times[0]} to {times[-1]} s")
    final = values[-1]
    last_outside = step
    for time, value in zip(times, values):
        if time >= step and abs(value - final) > band:
            last_outside = time
    return last_outside - step


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--band-mv", type=float, default=2.0)
    arguments = parser.parse_args()
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("settling: SIGNOFF_DIR is not set")
    times, values = read_waveform(os.path.join(folder, "out.dat"))
    step = read_step(os.path.join(folder, "step.txt"))
    print(f"settle_us = {1e6 * settling_time(times, values, step, arguments.band_mv / 1000):.3f}")


if __name__ == "__main__":
    main()
