import math
import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import settling  # noqa: E402

ROOT = os.path.join(os.path.dirname(__file__), "..")


def exponential(step, size, tau, stop=1e-3, dt=10e-9, drift=0.0):
    """A step that decays onto a reference, both drifting by the same amount."""
    times = [k * dt for k in range(int(stop / dt) + 1)]
    references = [0.75 - drift * t for t in times]
    values = [reference + (size * math.exp(-(t - step) / tau) if t >= step else size)
              for t, reference in zip(times, references)]
    return times, values, references


@pytest.mark.parametrize("size", [0.25, -0.25])
def test_exponential_in_both_directions(size):
    times, values, references = exponential(100e-6, size, 20e-6)
    expected = 20e-6 * math.log(0.25 / 2e-3)
    assert settling.settling_time(times, values, references, 100e-6, 2e-3) == pytest.approx(expected, abs=20e-9)


def test_common_droop_does_not_count():
    # both instances droop by 20 mV over the record, which against a fixed final value would never settle
    times, values, references = exponential(100e-6, 0.25, 20e-6, drift=20.0)
    expected = 20e-6 * math.log(0.25 / 2e-3)
    assert settling.settling_time(times, values, references, 100e-6, 2e-3) == pytest.approx(expected, abs=20e-9)


def test_offset_from_reference_never_settles():
    times, values, references = exponential(100e-6, 0.25, 20e-6)
    shifted = [value + 3e-3 for value in values]
    assert settling.settling_time(times, shifted, references, 100e-6, 2e-3) == pytest.approx(1e-3 - 100e-6, abs=20e-9)


def test_late_excursion_counts():
    times, values, references = exponential(100e-6, 0.25, 20e-6)
    for early_first in (True, False):
        shifted = list(values)
        spots = [(400e-6, 5e-3), (700e-6, 3e-3)]
        if not early_first:
            spots.reverse()
        for time, size in spots:
            shifted[int(round(time / 10e-9))] += size
        assert settling.settling_time(times, shifted, references, 100e-6, 2e-3) == pytest.approx(600e-6, abs=20e-9)


def test_step_outside_record_fails():
    times, values, references = exponential(100e-6, 0.25, 20e-6)
    with pytest.raises(ValueError):
        settling.settling_time(times, values, references, 2e-3, 2e-3)


def test_garbled_waveform_fails(tmp_path):
    (tmp_path / "out.dat").write_text(" 0.0 0.75 0.0 0.75\n 1e-6 x 1e-6 0.75\n")
    with pytest.raises(ValueError):
        settling.read_waveforms(str(tmp_path / "out.dat"))


def test_missing_reference_fails(tmp_path):
    (tmp_path / "out.dat").write_text(" 0.0 0.75\n 1e-6 0.75\n")
    with pytest.raises(ValueError):
        settling.read_waveforms(str(tmp_path / "out.dat"))


def run(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "settling.py")],
                          env=environment, capture_output=True, text=True)


def write(folder, times, values, references):
    (folder / "out.dat").write_text("".join(f" {t:.9e} {v:.9e} {t:.9e} {r:.9e}\n"
                                            for t, v, r in zip(times, values, references)))


def test_command_prints_microseconds(tmp_path):
    times, values, references = exponential(100e-6, 0.25, 20e-6, dt=100e-9)
    write(tmp_path, times, values, references)
    (tmp_path / "step.txt").write_text("step_us = 100\n")
    result = run(tmp_path)
    assert result.returncode == 0
    name, value = result.stdout.split("=")
    assert name.strip() == "settle_us"
    assert float(value) == pytest.approx(1e6 * 20e-6 * math.log(125), abs=0.2)


def test_command_fails_without_step(tmp_path):
    times, values, references = exponential(100e-6, 0.25, 20e-6, dt=100e-6)
    write(tmp_path, times, values, references)
    assert run(tmp_path).returncode != 0
