"""Settling time of the buffered hold after an amplitude step.

Reads out.dat (wrdata of v(out) and v(outref): time, out, time, reference on
each line) and step.txt (step_us and peak_v) from $SIGNOFF_DIR. The reference
is a second detector fed the final amplitude from reset.
"""

import argparse
import math
import os
import sys


def finite(text, where):
    try:
        value = float(text)
    except ValueError:
        raise ValueError(f"{where}: not a number: {text!r}") from None
    if not math.isfinite(value):
        raise ValueError(f"{where}: {text} is not a finite sample")
    return value


def read_waveforms(path):
    times, values, references = [], [], []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 4:
                raise ValueError(f"{path}:{number}: expected time, out, time and reference")
            time, value, time_again, reference = (finite(field, f"{path}:{number}") for field in fields)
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
    """The step time in s and the input's peak in V."""
    found = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            if not line.strip():
                continue
            name, equals, value = line.partition("=")
            name = name.strip()
            if not equals or not name:
                raise ValueError(f"{path}:{number}: expected 'name = value', got {line.strip()!r}")
            if name in found:
                raise ValueError(f"{path}:{number}: {name} given twice")
            found[name] = finite(value.strip(), f"{path}:{number}")
    for name in ("step_us", "peak_v"):
        if name not in found:
            raise ValueError(f"{path}: no {name} line")
    return found["step_us"] * 1e-6, found["peak_v"]


def settling_time(times, values, targets, step, band):
    """Time after the step from which every sample lies within band of its target."""
    if not times[0] <= step < times[-1]:
        raise ValueError(f"step at {step} s lies outside the record {times[0]} to {times[-1]} s")
    last_outside = step
    for time, value, target in zip(times, values, targets):
        if time >= step and abs(value - target) > band:
            last_outside = time
    return last_outside - step


def own_settling_time(times, values, step, band):
    """Settling against out's own level at the end of the record."""
    return settling_time(times, values, [values[-1]] * len(values), step, band)


def check_final(values, peak, window):
    """Fails unless out ends within window of the input's peak."""
    error = values[-1] - peak
    if abs(error) > window:
        raise ValueError(f"out ends at {values[-1]:.4f} V, {1000 * error:+.2f} mV from the input's peak of "
                         f"{peak:.4f} V and outside the {1000 * window:g} mV window, so it has not settled")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--band-mv", type=float, default=2.0)
    parser.add_argument("--window-mv", type=float, default=15.0)
    arguments = parser.parse_args()
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("settling: SIGNOFF_DIR is not set")
    try:
        times, values, references = read_waveforms(os.path.join(folder, "out.dat"))
        step, peak = read_step(os.path.join(folder, "step.txt"))
        check_final(values, peak, arguments.window_mv / 1000)
        settle = own_settling_time(times, values, step, arguments.band_mv / 1000)
        against_reference = settling_time(times, values, references, step, arguments.band_mv / 1000)
    except (OSError, ValueError) as error:
        sys.exit(f"settling: {error}")
    print(f"settle_us = {1e6 * settle:.3f}")
    print(f"settle_reference_us = {1e6 * against_reference:.3f}")


if __name__ == "__main__":
    main()
