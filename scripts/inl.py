"""Integral nonlinearity of the held peak against the input peak.

Reads peaks.txt written by the peak10k testbench in $SIGNOFF_DIR and prints
inl_mv, the largest distance of a held value from the least-squares line.
"""

import math
import os
import sys


def read_points(path):
    points = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            text = line.strip()
            if not text or text.startswith("#"):
                continue
            fields = text.split()
            if fields[0] != "point" or len(fields) != 3:
                raise ValueError(f"{path}:{number}: expected 'point PEAK HELD', got {text!r}")
            try:
                point = (float(fields[1]), float(fields[2]))
            except ValueError:
                raise ValueError(f"{path}:{number}: not a number in {text!r}") from None
            if not all(math.isfinite(value) for value in point):
                raise ValueError(f"{path}:{number}: not a finite sample in {text!r}")
            points.append(point)
    return points


def inl(points):
    """Largest residual from the least-squares line held = gain * peak + offset."""
    if len(points) < 3:
        raise ValueError(f"need at least 3 points for a line and its residual, got {len(points)}")
    count = len(points)
    mean_x = sum(x for x, _ in points) / count
    mean_y = sum(y for _, y in points) / count
    spread = sum((x - mean_x) ** 2 for x, _ in points)
    if spread == 0:
        raise ValueError("every input peak is the same, so no line can be fitted")
    gain = sum((x - mean_x) * (y - mean_y) for x, y in points) / spread
    offset = mean_y - gain * mean_x
    return max(abs(y - (gain * x + offset)) for x, y in points)


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("inl: SIGNOFF_DIR is not set")
    try:
        points = read_points(os.path.join(folder, "peaks.txt"))
        residual = inl(points)
    except (OSError, ValueError) as error:
        sys.exit(f"inl: {error}")
    print(f"inl_mv = {1000 * residual:.4f}")


if __name__ == "__main__":
    main()
