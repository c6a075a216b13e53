import os
import subprocess
import sys

import numpy
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import inl  # noqa: E402

ROOT = os.path.join(os.path.dirname(__file__), "..")


def test_bow_has_known_residual():
    # the best line through 0, 1, 1, 0 is flat at 0.5, so every residual is 0.5
    peaks = [0.65, 0.70, 0.75, 0.80]
    bow = [0.0, 1e-3, 1e-3, 0.0]
    points = [(x, 0.97 * x + 0.02 + b) for x, b in zip(peaks, bow)]
    assert inl.inl(points) == pytest.approx(0.5e-3, abs=1e-9)


def test_straight_line_has_no_inl():
    points = [(0.6 + 0.05 * k, 1.01 * (0.6 + 0.05 * k) - 0.003) for k in range(6)]
    assert inl.inl(points) == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("errors", [[2e-3, 0, 0, 0, 0, -1e-3], [-1e-3, 0, 0, 0, 0, 2e-3]])
def test_worst_residual_in_either_order(errors):
    peaks = [0.65 + 0.05 * k for k in range(6)]
    points = [(x, x + e) for x, e in zip(peaks, errors)]
    gain, offset = numpy.polyfit(peaks, [y for _, y in points], 1)
    expected = max(abs(y - (gain * x + offset)) for x, y in points)
    assert inl.inl(points) == pytest.approx(expected, rel=1e-9)
    assert inl.inl(list(reversed(points))) == pytest.approx(expected, rel=1e-9)


def test_too_few_points_fail():
    with pytest.raises(ValueError):
        inl.inl([(0.65, 0.66), (0.9, 0.91)])


def test_garbled_file_fails(tmp_path):
    (tmp_path / "peaks.txt").write_text("point 0.65 0.66\npoint 0.70 nan?\n")
    with pytest.raises(ValueError):
        inl.read_points(str(tmp_path / "peaks.txt"))


@pytest.mark.parametrize("sample", ["nan", "inf", "-inf"])
def test_non_finite_sample_fails(tmp_path, sample):
    (tmp_path / "peaks.txt").write_text(f"point 0.65 0.66\npoint 0.70 {sample}\npoint 0.75 0.76\n")
    with pytest.raises(ValueError):
        inl.read_points(str(tmp_path / "peaks.txt"))
    (tmp_path / "peaks.txt").write_text(f"point 0.65 0.66\npoint {sample} 0.71\npoint 0.75 0.76\n")
    with pytest.raises(ValueError):
        inl.read_points(str(tmp_path / "peaks.txt"))


def run(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "inl.py")],
                          env=environment, capture_output=True, text=True)


def test_command_prints_millivolts(tmp_path):
    lines = ["# header"] + [f"point {x} {x + d}" for x, d in
                            zip([0.65, 0.70, 0.75, 0.80], [0.0, 1e-3, 1e-3, 0.0])]
    (tmp_path / "peaks.txt").write_text("\n".join(lines) + "\n")
    result = run(tmp_path)
    assert result.returncode == 0
    assert result.stdout.strip() == "inl_mv = 0.5000"


def test_command_fails_without_file(tmp_path):
    result = run(tmp_path)
    assert result.returncode != 0
    assert "peaks.txt" in result.stderr


def test_command_fails_on_a_non_finite_sample(tmp_path):
    (tmp_path / "peaks.txt").write_text("point 0.65 0.66\npoint 0.70 nan\npoint 0.75 0.76\npoint 0.80 0.81\n")
    result = run(tmp_path)
    assert result.returncode != 0
    assert "inl_mv" not in result.stdout
    assert "finite" in result.stderr
