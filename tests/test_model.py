import math
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))

import blocks  # noqa: E402
import records  # noqa: E402
from itapek_model import CoreCurve, LoopPoint, ModelError, Parameters, droop, error_terms, noise_bias  # noqa: E402


def linear_curve(level, trip, transconductance):
    delta = np.linspace(-0.01, 0.2, 4201)
    current = transconductance * np.maximum(delta - trip, 0.0)
    gate = np.clip(0.7 - 1000 * (delta - trip), 0.2, 1.2)
    return CoreCurve(level, delta, current, gate, delta, gate)


def parameters(trip=0.002, transconductance=66e-6, margin=90.0, buffer=0.0, leakage=0.0, levels=(0.65, 0.8, 0.9)):
    curves = [linear_curve(level, trip, transconductance) for level in levels]
    loop = [LoopPoint(level, current, 1e6, margin) for level in levels for current in (1e-8, 1e-7, 1e-6)]
    frequency = np.logspace(2, 8, 61)
    return Parameters(
        corner="tt",
        temperature=27.0,
        curves=curves,
        loop=loop,
        buffer_level=np.array([0.6, 0.9]),
        buffer_error=np.array([buffer, buffer]),
        noise_frequency=frequency,
        noise_density=np.full_like(frequency, 1e-12),
        hold_current={27.0: (np.array([0.65, 0.9]), np.array([leakage, leakage]))},
        hold_capacitance=10e-12,
        injection=0.0,
    )


def test_static_terms_known_answer():
    terms = error_terms(parameters(trip=0.002, buffer=0.5e-3, leakage=-4e-12), 0.2, 10e3)
    assert terms["comparator_offset"] == pytest.approx(-2e-3, abs=1e-6)
    assert terms["buffer"] == pytest.approx(0.5e-3, abs=1e-9)
    # 4 pA for half a period of 10 kHz on 10 pF
    assert terms["droop"] == pytest.approx(-4e-12 * 50e-6 / 10e-12, rel=1e-9)
    assert terms["total"] == pytest.approx(sum(value for key, value in terms.items() if key != "total"))


def test_droop_counts_a_current_into_the_hold_from_the_first_crest():
    # 3 periods at 10 kHz: out of the hold over the 50 us read, into it over 250 us
    assert droop(-4e-12, 10e3, 3, 10e-12) == pytest.approx(-4e-12 * 50e-6 / 10e-12)
    assert droop(4e-12, 10e3, 3, 10e-12) == pytest.approx(4e-12 * 250e-6 / 10e-12)
    terms = error_terms(parameters(leakage=32e-12), 0.05, 1e3)
    assert terms["droop"] == pytest.approx(32e-12 * 2.5e-3 / 10e-12)


def test_dynamic_term_follows_a_first_order_loop():
    # a first-order loop of time constant C/g lowers a sine's crest by A (1/sqrt(1 + (w tau)^2) - 1)
    transconductance = 10e-12 / 0.3e-6
    terms = error_terms(parameters(trip=0.0, transconductance=transconductance), 0.3, 100e3, periods=1)
    omega_tau = 2 * math.pi * 100e3 * 0.3e-6
    expected = 0.3 * (1 / math.sqrt(1 + omega_tau**2) - 1)
    static = terms["comparator_offset"] + terms["turn_on_over_gain"]
    assert terms["dynamic"] + static == pytest.approx(expected, rel=0.05)
    assert expected < -4e-3


def test_noise_bias_known_answer():
    sigma, bandwidth, amplitude, frequency, periods = 40e-6, 0.5e6, 0.2, 10e3, 3
    window = 2 * math.sqrt(2 * sigma / (amplitude * (2 * math.pi * frequency) ** 2))
    samples = 2 * bandwidth * window * periods
    assert noise_bias(sigma, bandwidth, amplitude, frequency, periods) == pytest.approx(sigma * math.sqrt(2 * math.log(samples)))
    assert noise_bias(sigma, 1.0, amplitude, frequency, 1) == 0.0


def test_nearest_level_in_either_order():
    for levels in ((0.65, 0.9), (0.9, 0.65)):
        model = parameters(levels=levels)
        assert model.curve(0.88).level == 0.9
        assert model.curve(0.70).level == 0.65
        assert {point.level for point in model.loop_at(0.88)} == {0.9}


def test_worst_picks_the_largest_magnitude_in_either_order():
    assert records.worst([-3.0, 2.0]) == -3.0
    assert records.worst([2.0, -3.0]) == -3.0
    assert records.worst([3.0, -2.0]) == 3.0
    assert records.worst([-2.0, 3.0]) == 3.0


def test_leakage_at_a_temperature_not_simulated_fails():
    with pytest.raises(ModelError):
        parameters().leakage(0.8, 70.0)


def test_missing_table_fails(tmp_path):
    with pytest.raises(ModelError):
        blocks.table(str(tmp_path / "coarse0"), 2)


def test_garbled_tables_fail(tmp_path):
    path = tmp_path / "buffer_error"
    path.write_text("0.6 1e-5\n0.7 oops\n0.8 1e-5\n")
    with pytest.raises(ModelError):
        blocks.table(str(path), 1)
    path.write_text("0.6 1e-5\n0.7 nan\n0.8 1e-5\n")
    with pytest.raises(ModelError):
        blocks.table(str(path), 1)
    path.write_text("0.6 1e-5 0.6\n0.7 1e-5 0.7\n0.8 1e-5 0.8\n")
    with pytest.raises(ModelError):
        blocks.table(str(path), 1)


def test_garbled_logs_fail(tmp_path):
    with pytest.raises(ModelError):
        blocks.results("no results here\n", "core_ac")
    with pytest.raises(ModelError):
        blocks.loop_points("model loop 0.8 1e-6 8e5 eighty\n" * 6)
    with pytest.raises(ModelError):
        blocks.single("model hold_pf 10\nmodel hold_pf 11\n", "injection", "hold_pf")
    with pytest.raises(ModelError):
        blocks.load(str(tmp_path), "tt", 27)


def test_mismatch_logs_missing_or_short_fail(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("error_mv = -1.0\n" * 5)
    with pytest.raises(ModelError):
        records.sample_errors(str(log))
    with pytest.raises(ModelError):
        records.sample_errors(str(tmp_path / "absent.log"))
    with pytest.raises(ModelError):
        records.mismatch_sigma(str(tmp_path), 3)


def test_bench_without_signoff_environment_fails(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF")}
    process = subprocess.run([sys.executable, os.path.join(ROOT, "model", "bench.py")], cwd=ROOT, env=environment, capture_output=True, text=True)
    assert process.returncode != 0
    assert "SIGNOFF_HEADER" in process.stderr


@pytest.mark.parametrize("stepping, fails", [("Note: Starting dynamic gmin stepping", False), ("Note: Starting source stepping", True)])
def test_block_run_fails_on_source_stepping(tmp_path, monkeypatch, stepping, fails):
    # an ngspice stand-in that prints one operating-point note and a result
    tools = tmp_path / "bin"
    tools.mkdir()
    fake = tools / "ngspice"
    fake.write_text(f"#!/bin/sh\necho '{stepping}'\necho 'model hold_pf 10.95'\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    folder = tmp_path / "run"
    folder.mkdir()
    if fails:
        with pytest.raises(ModelError, match="source stepping"):
            blocks.run("injection", str(folder), "header.spice", "netlist.spice")
    else:
        log = blocks.run("injection", str(folder), "header.spice", "netlist.spice")
        assert blocks.single(log, "injection", "hold_pf") == pytest.approx(10.95)
