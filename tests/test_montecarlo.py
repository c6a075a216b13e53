import math
import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import montecarlo  # noqa: E402

ROOT = os.path.join(os.path.dirname(__file__), "..")


def write_log(folder, sample, values, corner="tt", bench="peak10k"):
    path = folder / "spec" / bench / f"{corner}_sample_{sample}"
    path.mkdir(parents=True)
    lines = ["peak10k tt\n"] + [f"error_mv = {value}\n" for value in values] + ["inl_mv = 9.0\n"]
    (path / "run.log").write_text("".join(lines))
    return str(path / "run.log")


def test_worst_is_largest_magnitude_in_both_orders(tmp_path):
    assert montecarlo.worst_error(write_log(tmp_path / "a", 1, [-4.0, 3.0, 1.0]), "error_mv") == -4.0
    assert montecarlo.worst_error(write_log(tmp_path / "b", 1, [1.0, 3.0, -4.0]), "error_mv") == -4.0


def test_other_figures_are_left_out(tmp_path):
    assert montecarlo.worst_error(write_log(tmp_path, 1, [2.0]), "error_mv") == 2.0


def test_spread_known_answer():
    mean, sigma = montecarlo.spread([1.0, 2.0, 3.0, 4.0])
    assert mean == pytest.approx(2.5)
    assert sigma == pytest.approx(math.sqrt(5 / 3))


def test_garbled_value_fails(tmp_path):
    with pytest.raises(ValueError):
        montecarlo.worst_error(write_log(tmp_path, 1, ["x"]), "error_mv")


def test_log_without_error_fails(tmp_path):
    with pytest.raises(ValueError):
        montecarlo.worst_error(write_log(tmp_path, 1, []), "error_mv")


def run(*arguments):
    return subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "montecarlo.py"), *arguments],
                          capture_output=True, text=True)


def test_command_prints_statistics(tmp_path):
    for sample, worst in enumerate([1.0, -2.0, 3.0, -4.0], 1):
        write_log(tmp_path, sample, [worst / 2, worst])
    result = run(str(tmp_path), "--samples", "4")
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    assert float(figures["worst_mean_mv"]) == pytest.approx(2.5)
    assert float(figures["worst_sigma_mv"]) == pytest.approx(math.sqrt(5 / 3), abs=1e-3)
    assert float(figures["worst_mean_plus_3sigma_mv"]) == pytest.approx(2.5 + 3 * math.sqrt(5 / 3), abs=1e-3)


def test_command_fails_on_missing_sample_but_prints_the_rest(tmp_path):
    for sample in (1, 2, 4):
        write_log(tmp_path, sample, [float(sample)])
    result = run(str(tmp_path), "--samples", "4")
    assert result.returncode != 0
    assert "samples = 3" in result.stdout
    assert "sample 3 failed" in result.stdout


def test_command_fails_on_missing_folder(tmp_path):
    assert run(str(tmp_path / "none"), "--samples", "3").returncode != 0
