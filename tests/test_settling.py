import math
import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import settling  # noqa: E402

ROOT = os.path.join(os.path.dirname(__file__), "..")
STEP = 105e-6
BAND = 2e-3


def record(size, tau, stop=1e-3, dt=10e-9, creep=0.0, creep_tau=300e-6, final=0.9):
    """Out steps onto a reference, and both creep up by creep towards final."""
    times = [k * dt for k in range(int(round(stop / dt)) + 1)]
    references = [final - creep * math.exp(-max(t - STEP, 0.0) / creep_tau) for t in times]
    values = [reference - size * math.exp(-max(t - STEP, 0.0) / tau) for t, reference in zip(times, references)]
    return times, values, references


@pytest.mark.parametrize("size", [0.25, -0.25])
def test_exponential_in_both_directions(size):
    times, values, _ = record(size, 20e-6)
    expected = 20e-6 * math.log(0.25 / BAND)
    assert settling.own_settling_time(times, values, STEP, BAND) == pytest.approx(expected, abs=20e-9)


def test_shared_creep_counts():
    # 10 mV with 300 us: 415 us from out's own level, while against the reference only the 48 us step remains
    times, values, references = record(0.25, 10e-6, creep=10e-3)
    own = settling.own_settling_time(times, values, STEP, BAND)
    remaining = 10e-3 * math.exp(-(1e-3 - STEP) / 300e-6)
    assert own == pytest.approx(300e-6 * math.log(10e-3 / (BAND + remaining)), abs=20e-9)
    assert own == pytest.approx(415e-6, abs=1e-6)
    against_reference = settling.settling_time(times, values, references, STEP, BAND)
    assert against_reference == pytest.approx(10e-6 * math.log(0.25 / BAND), abs=20e-9)


def test_offset_from_reference_never_settles_against_it():
    times, values, references = record(0.25, 20e-6)
    shifted = [value + 3e-3 for value in values]
    assert settling.settling_time(times, shifted, references, STEP, BAND) == pytest.approx(1e-3 - STEP, abs=20e-9)
    assert settling.own_settling_time(times, shifted, STEP, BAND) == pytest.approx(20e-6 * math.log(0.25 / BAND), abs=20e-9)


def test_late_excursion_counts_in_either_order():
    times, values, _ = record(0.25, 20e-6)
    for spots in ([(400e-6, 5e-3), (700e-6, 3e-3)], [(700e-6, 3e-3), (400e-6, 5e-3)]):
        shifted = list(values)
        for time, size in spots:
            shifted[int(round(time / 10e-9))] += size
        assert settling.own_settling_time(times, shifted, STEP, BAND) == pytest.approx(700e-6 - STEP, abs=20e-9)


def test_step_outside_record_fails():
    times, values, _ = record(0.25, 20e-6)
    with pytest.raises(ValueError):
        settling.own_settling_time(times, values, 2e-3, BAND)


@pytest.mark.parametrize("error, passes", [(10e-3, True), (-10e-3, True), (20e-3, False), (-20e-3, False)])
def test_final_window_on_both_sides(error, passes):
    values = [0.6, 0.9 + error]
    if passes:
        settling.check_final(values, 0.9, 15e-3)
    else:
        with pytest.raises(ValueError):
            settling.check_final(values, 0.9, 15e-3)


def test_garbled_waveform_fails(tmp_path):
    (tmp_path / "out.dat").write_text(" 0.0 0.75 0.0 0.75\n 1e-6 x 1e-6 0.75\n")
    with pytest.raises(ValueError):
        settling.read_waveforms(str(tmp_path / "out.dat"))


def test_missing_reference_fails(tmp_path):
    (tmp_path / "out.dat").write_text(" 0.0 0.75\n 1e-6 0.75\n")
    with pytest.raises(ValueError):
        settling.read_waveforms(str(tmp_path / "out.dat"))


@pytest.mark.parametrize("sample", ["nan", "inf", "-inf"])
def test_non_finite_sample_fails(tmp_path, sample):
    (tmp_path / "out.dat").write_text(f" 0.0 0.75 0.0 0.75\n 1e-6 {sample} 1e-6 0.75\n 2e-6 0.75 2e-6 0.75\n")
    with pytest.raises(ValueError):
        settling.read_waveforms(str(tmp_path / "out.dat"))


@pytest.mark.parametrize("text", ["step_us = 105\n", "peak_v = 0.9\n", "step_us = 105\npeak_v 0.9\n",
                                  "step_us = 105\npeak_v = 0.9x\n", "step_us = 105\npeak_v = nan\n",
                                  "step_us = 105\npeak_v = 0.9\npeak_v = 0.8\n"])
def test_garbled_step_file_fails(tmp_path, text):
    (tmp_path / "step.txt").write_text(text)
    with pytest.raises(ValueError):
        settling.read_step(str(tmp_path / "step.txt"))


def test_step_file_known_values(tmp_path):
    (tmp_path / "step.txt").write_text("step_us = 105\npeak_v = 0.899993\n")
    step, peak = settling.read_step(str(tmp_path / "step.txt"))
    assert step == pytest.approx(105e-6)
    assert peak == pytest.approx(0.899993)


def run(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "settling.py")],
                          env=environment, capture_output=True, text=True)


def write(folder, times, values, references, peak=0.9):
    (folder / "out.dat").write_text("".join(f" {t:.9e} {v:.9e} {t:.9e} {r:.9e}\n"
                                            for t, v, r in zip(times, values, references)))
    (folder / "step.txt").write_text(f"step_us = {1e6 * STEP:g}\npeak_v = {peak}\n")


def figures(result):
    found = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition("=")
        found[name.strip()] = float(value)
    return found


def test_command_prints_both_figures(tmp_path):
    times, values, references = record(0.25, 10e-6, dt=100e-9, creep=10e-3)
    write(tmp_path, times, values, references)
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    found = figures(result)
    assert set(found) == {"settle_us", "settle_reference_us"}
    assert found["settle_us"] == pytest.approx(415, abs=0.3)
    assert found["settle_reference_us"] == pytest.approx(10 * math.log(125), abs=0.3)


def test_dead_detector_fails(tmp_path):
    # out sits at the common mode while the reference follows the input
    times, _, references = record(0.25, 10e-6, dt=1e-6)
    write(tmp_path, times, [0.6] * len(times), references)
    result = run(tmp_path)
    assert result.returncode != 0
    assert "settle_us" not in result.stdout
    assert "peak" in result.stderr


def test_command_fails_without_peak(tmp_path):
    times, values, references = record(0.25, 20e-6, dt=1e-6)
    write(tmp_path, times, values, references)
    (tmp_path / "step.txt").write_text("step_us = 105\n")
    result = run(tmp_path)
    assert result.returncode != 0
    assert "peak_v" in result.stderr


@pytest.mark.parametrize("missing", ["out.dat", "step.txt"])
def test_command_fails_without_a_file(tmp_path, missing):
    times, values, references = record(0.25, 20e-6, dt=1e-6)
    write(tmp_path, times, values, references)
    (tmp_path / missing).unlink()
    result = run(tmp_path)
    assert result.returncode != 0
    assert missing in result.stderr


def test_command_fails_on_a_non_finite_sample(tmp_path):
    times, values, references = record(0.25, 20e-6, dt=1e-6)
    values[500] = float("nan")
    write(tmp_path, times, values, references)
    result = run(tmp_path)
    assert result.returncode != 0
    assert "finite" in result.stderr
