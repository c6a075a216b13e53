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
from itapek_model import (  # noqa: E402
    CoreCurve,
    CrestCase,
    LoopPoint,
    ModelError,
    Parameters,
    error_terms,
    grid_interpolate,
    held_error,
    noise_bias,
    noise_sigma,
)

OFFSETS = (-0.02, -0.005, -0.002, 0.0, 0.002, 0.005, 0.01)


def linear_curve(level, trip, transconductance):
    delta = np.linspace(-0.01, 0.2, 4201)
    current = transconductance * np.maximum(delta - trip, 0.0)
    gate = np.clip(0.7 - 1000 * (delta - trip), 0.2, 1.2)
    return CoreCurve(level, delta, current, gate, delta, gate)


def idle_crests(amplitude, frequency, after_reset, leak_mv):
    """Crest records of a loop that never charges after the first crest: each offset case ends
    where it started, moved by a whole period of leakage (leak_mv per half period)."""
    cases = [CrestCase(amplitude, frequency, None, -amplitude, after_reset, 400.0, 1e-6)]
    cases += [CrestCase(amplitude, frequency, offset, offset, offset + 2 * leak_mv, 0.0, 0.0) for offset in OFFSETS]
    return cases


def parameters(trip=0.002, buffer=0.0, leakage=0.0, crests=None, levels=(0.65, 0.8, 0.9)):
    curves = [linear_curve(level, trip, 66e-6) for level in levels]
    currents = (1e-9, 1e-8, 1e-7)
    loop = [LoopPoint(level, current, 1e6, 60.0) for level in levels for current in currents]
    frequency = np.logspace(2, 8, 61)
    noise = {current: (frequency, np.full_like(frequency, 1e-8)) for current in currents}
    return Parameters(
        corner="tt",
        temperature=27.0,
        curves=curves,
        loop=loop,
        buffer_level=np.array([0.6, 0.9]),
        buffer_error=np.array([buffer, buffer]),
        noise=noise,
        hold_current={27.0: (np.array([0.65, 0.9]), np.array([leakage, leakage]))},
        capacitance_level=np.array([0.65, 0.9]),
        capacitance=np.array([10e-12, 10e-12]),
        injection={0.8: (np.array([1e-9, 1e-8]), np.array([3e-5, 1e-5]))},
        crests=crests if crests is not None else idle_crests(0.2, 10e3, 0.002, 0.0),
    )


def test_static_terms_known_answer():
    terms = error_terms(parameters(trip=0.002, buffer=0.5e-3), 0.2, 10e3)
    assert terms["comparator_offset"] == pytest.approx(-2e-3, abs=1e-6)
    assert terms["buffer"] == pytest.approx(0.5e-3, abs=1e-9)
    assert terms["total"] == pytest.approx(sum(value for key, value in terms.items() if key not in ("total", "noise")))
    # the crest response alone, 2 mV above the crest after the first crest and idle after it, plus the buffer
    assert terms["total"] == pytest.approx(2.5e-3, abs=1e-9)


def test_droop_of_a_hold_that_is_never_topped_up():
    # -4 pA on 10 pF over half a period of 10 kHz is L = -20 uV. The first crest's record holds one L
    # after the crest, each later period two, so the read after three crests is 2 mV + 4 L, and the
    # droop term is the 5 L from the first crest to the read
    leak = -4e-12 * 50e-6 / 10e-12
    model = parameters(leakage=-4e-12, crests=idle_crests(0.2, 10e3, 0.002, leak))
    assert held_error(model, [0.2] * 3, 10e3) == pytest.approx(0.002 + 4 * leak, abs=1e-9)
    terms = error_terms(model, 0.2, 10e3)
    assert terms["droop"] == pytest.approx(-100e-6, abs=1e-9)


def test_droop_of_a_hold_topped_up_at_every_crest():
    # every offset case tops the hold up to 1 mV above its crest, and each crest is 30 mV above the
    # last, so every crest starts below the lowest offset and the read is 1 mV + L: the leakage before
    # each crest is made good, and the droop term is the last half period alone
    leak = -20e-6
    crests = [CrestCase(0.2, 10e3, None, -0.2, 0.001 + leak, 400.0, 1e-6)]
    crests += [CrestCase(0.2, 10e3, offset, offset, max(0.001, offset + leak) + leak, 0.0, 0.0) for offset in OFFSETS]
    model = parameters(leakage=-4e-12, crests=crests)
    amplitudes = [0.2, 0.23, 0.26]
    assert held_error(model, amplitudes, 10e3) == pytest.approx(0.001 + leak, abs=1e-9)
    still = held_error(model, amplitudes, 10e3, leakage=False)
    assert held_error(model, amplitudes, 10e3) - still == pytest.approx(leak, abs=1e-9)


def test_small_overdrive_follows_the_offset_response():
    # a step of 3 mV after an idle hold 2 mV above the crest starts the new crest at x = -1 mV, between
    # the offsets -2 mV (gain +4 mV) and 0 mV (gain +1 mV), so the crest adds 2.5 mV and ends at +1.5 mV
    crests = [CrestCase(0.3, 10e3, None, -0.3, 0.002, 400.0, 1e-6)]
    gains = {-0.02: 0.022, -0.005: 0.007, -0.002: 0.004, 0.0: 0.001, 0.002: 0.0, 0.005: 0.0, 0.01: 0.0}
    crests += [CrestCase(0.3, 10e3, offset, offset, offset + gains[offset], 0.0, 0.0) for offset in OFFSETS]
    model = parameters(crests=crests)
    assert held_error(model, [0.3, 0.303], 10e3) == pytest.approx(0.0015, abs=1e-9)
    assert held_error(model, [0.3, 0.3], 10e3) == pytest.approx(0.002, abs=1e-9)


def test_crest_grid_needs_both_kinds_of_case():
    crests = [case for case in idle_crests(0.2, 10e3, 0.002, 0.0) if case.offset is not None]
    with pytest.raises(ModelError):
        held_error(parameters(crests=crests), [0.2], 10e3)
    crests = idle_crests(0.2, 10e3, 0.002, 0.0) + idle_crests(0.3, 10e3, 0.002, 0.0)[:1]
    with pytest.raises(ModelError):
        held_error(parameters(crests=crests), [0.2], 10e3)


def test_grid_interpolation_known_answer_in_either_order():
    # v = 10 A + log10 f is bilinear in amplitude and log frequency
    grid = {(a, f): 10 * a + math.log10(f) for a in (0.1, 0.3) for f in (1e3, 1e5)}
    for values in (grid, dict(reversed(list(grid.items())))):
        assert grid_interpolate(values, 0.2, 1e4) == pytest.approx(6.0)
        assert grid_interpolate(values, 0.3, 1e3) == pytest.approx(6.0)
        assert grid_interpolate(values, 0.5, 1e6) == pytest.approx(8.0)
    del grid[0.3, 1e5]
    with pytest.raises(ModelError):
        grid_interpolate(grid, 0.2, 1e4)


def test_noise_bias_known_answer():
    # sigma 0.1 mV, 200 mV at 10 kHz: A w^2 = 0.2 (2 pi 1e4)^2 = 7.896e8 V/s^2, so the window is
    # 2 sqrt(2e-4 / 7.896e8) = 1.0066 us. Over 500 kHz and three crests N = 2 x 5e5 x 1.0066e-6 x 3
    # = 3.0197 samples, and the bias is 0.1 mV x sqrt(2 ln 3.0197) = 0.1 mV x 1.4867
    assert noise_bias(1e-4, 500e3, 0.2, 10e3, 3) == pytest.approx(0.14867e-3, rel=1e-3)
    # one crest over 100 kHz gives N = 0.2, fewer than one sample, so no bias
    assert noise_bias(1e-4, 100e3, 0.2, 10e3, 1) == 0.0


def test_noise_sigma_known_answer():
    # a flat 100 nV/rtHz spectrum: sigma^2 = (1e-7)^2 (B - f). At 1 nA the crossover is 100 kHz and
    # sigma 30 uV from 10 kHz; at 100 nA it is 1 MHz and 99.5 uV; halfway in log current, the mean
    model = parameters()
    model.loop = [LoopPoint(0.8, 1e-9, 1e5, 60.0), LoopPoint(0.8, 1e-7, 1e6, 60.0)]
    frequency = np.arange(1, 2001) * 1e3
    model.noise = {current: (frequency, np.full_like(frequency, 1e-7)) for current in (1e-9, 1e-7)}
    assert noise_sigma(model, 0.8, 10e3, 1e-9) == pytest.approx((30e-6, 1e5), rel=1e-6)
    sigma, bandwidth = noise_sigma(model, 0.8, 10e3, 1e-8)
    assert sigma == pytest.approx((30e-6 + 1e-7 * math.sqrt(990e3)) / 2, rel=1e-6)
    assert bandwidth == pytest.approx(550e3)
    # above both crossovers there is no band left
    assert noise_sigma(model, 0.8, 2e6, 1e-8)[0] == 0.0
    model.noise[1e-7] = (frequency[:500], np.full(500, 1e-7))
    with pytest.raises(ModelError, match="does not reach"):
        noise_sigma(model, 0.8, 10e3, 1e-8)
    del model.noise[1e-7]
    with pytest.raises(ModelError):
        noise_sigma(model, 0.8, 10e3, 1e-8)


def test_on_gate_known_answer():
    # 66 uS above a 2 mV trip passes 1 nA 15.15 uV above the trip, where the gate has fallen
    # 15.15 mV from the middle of its swing (0.7 V)
    curve = linear_curve(0.8, 0.002, 66e-6)
    assert curve.on_gate() == pytest.approx(0.7 - 15.15e-3, abs=2e-5)
    assert curve.turn_on_drive() == pytest.approx(15.15e-3, abs=2e-5)


def write_wave(path, time, *vectors):
    columns = []
    for vector in vectors:
        columns += [time, vector]
    np.savetxt(path, np.column_stack(columns))


def crest_wave(path, gate_rise=4e-6):
    # 200 mV at 10 kHz from its trough, crest at 50 us; the hold ramps from 5 mV under the crest to
    # 2 mV under it between 45 and 55 us (300 V/s), and the gate climbs from 0.7 V at the crest to
    # 1.1 V over gate_rise
    time = np.linspace(0, 100e-6, 20001)
    vin = 0.6 - 0.2 * np.cos(2 * np.pi * 10e3 * time)
    hold = 0.795 + 0.003 * np.clip((time - 45e-6) / 10e-6, 0, 1)
    gate = np.where(time < 50e-6, 0.7, 0.7 + 0.4 * np.clip((time - 50e-6) / gate_rise, 0, 1))
    write_wave(path, time, vin, hold, gate)


def test_crest_record_known_answer(tmp_path):
    path = tmp_path / "wave"
    crest_wave(path)
    start, end, slope, delay = blocks.crest_record(str(path), 0.9)
    assert start == pytest.approx(-5e-3, abs=1e-7)
    assert end == pytest.approx(-2e-3, abs=1e-7)
    assert slope == pytest.approx(300.0, rel=1e-3)
    # 0.9 V is half way up the gate's 4 us climb
    assert delay == pytest.approx(2e-6, rel=1e-3)
    assert blocks.crest_record(str(path), 0.6)[3] == 0.0


def test_crest_record_without_crest_or_turn_off_fails(tmp_path):
    path = tmp_path / "wave"
    crest_wave(path, gate_rise=1.0)
    with pytest.raises(ModelError, match="still on"):
        blocks.crest_record(str(path), 0.9)
    time = np.linspace(0, 25e-6, 101)
    write_wave(path, time, 0.6 + 0.2 * np.sin(2 * np.pi * 10e3 * time), np.full_like(time, 0.6), np.full_like(time, 1.2))
    with pytest.raises(ModelError, match="crest"):
        blocks.crest_record(str(path), 0.9)
    path.write_text("0 0.6 0 0.6 0 1.2\n1e-6 nan 1e-6 0.6 1e-6 1.2\n2e-6 0.6 2e-6 0.6 2e-6 1.2\n")
    with pytest.raises(ModelError):
        blocks.crest_record(str(path), 0.9)
    with pytest.raises(ModelError):
        blocks.crest_record(str(tmp_path / "absent"), 0.9)


def test_crest_cases_from_their_list(tmp_path):
    curves = [linear_curve(level, 0.002, 66e-6) for level in (0.65, 0.8, 0.9)]
    (tmp_path / blocks.CREST_CASES).write_text("label,amplitude,frequency,offset\ncrest_a,0.2,10000,\ncrest_b,0.2,10000,-0.005\n")
    for label in ("crest_a", "crest_b"):
        (tmp_path / label).mkdir()
        crest_wave(tmp_path / label / "wave")
    found = blocks.crests(str(tmp_path), curves)
    assert [case.offset for case in found] == [None, -0.005]
    assert found[0].end == pytest.approx(-2e-3, abs=1e-7)
    (tmp_path / blocks.CREST_CASES).write_text("label,amplitude,frequency,offset\ncrest_a,0.2,ten,\n")
    with pytest.raises(ModelError):
        blocks.crests(str(tmp_path), curves)
    (tmp_path / blocks.CREST_CASES).write_text("label,amplitude,frequency,offset\ncrest_c,0.2,10000,\n")
    with pytest.raises(ModelError):
        blocks.crests(str(tmp_path), curves)


def test_hold_capacitance_and_injection_from_logs():
    log = "model hold_pf 0.9 10.95\nmodel hold_pf 0.65 11.05\n"
    levels, values = blocks.hold_capacitances(log)
    assert list(levels) == [0.65, 0.9]
    assert values == pytest.approx([11.05e-12, 10.95e-12])
    for garbled in ("model hold_pf 0.65 -11\nmodel hold_pf 0.9 11\n", "model hold_pf 0.65 11\n", "model hold_pf 0.65 x\nmodel hold_pf 0.9 11\n"):
        with pytest.raises(ModelError):
            blocks.hold_capacitances(garbled)
    steps = blocks.injections("model injection 0.8 1e-8 0.01\nmodel injection 0.8 1e-9 0.03\n")
    model = parameters()
    model.injection = steps
    # halfway between 1 and 10 nA in log current, halfway between 30 and 10 uV
    assert model.injection_at(0.8, math.sqrt(1e-17)) == pytest.approx(20e-6)
    with pytest.raises(ModelError):
        blocks.injections("model injection 0.8 1e-9 0.03\n")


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


def test_envelope_amplitudes_at_each_crest():
    ramp, step = records.CHECK_POINTS[-2:]
    amplitudes = ramp.amplitudes()
    assert len(amplitudes) == 30
    assert amplitudes[0] == pytest.approx(0.3 * 0.25 / 20)
    assert amplitudes[19] == pytest.approx(0.3 * 19.25 / 20)
    assert amplitudes[20:] == pytest.approx([0.3] * 10)
    assert step.amplitudes() == pytest.approx([0.297] * 10 + [0.3] * 10)
    assert records.AGREEMENT.amplitudes() == pytest.approx([0.2] * 3)


def test_agreement_table_marks_differences_over_the_limit_of_either_sign():
    point = records.AGREEMENT
    rows = {"tt": [(point, 3.0, 0.5, 2.5), (point, 1.0, 2.9, -1.9)], "ff_hot": [(point, -1.0, 1.5, -2.5)]}
    text, over = records.agreement_table(rows)
    assert len(over) == 2
    assert "tt, 200 mV at 10 kHz (+2.50 mV)" in over
    assert "ff_hot, 200 mV at 10 kHz (-2.50 mV)" in over
    assert [line.endswith("yes") for line in text.splitlines() if line.startswith(("tt ", "ff_hot "))] == [True, False, True]
    text, over = records.agreement_table({"tt": [(point, 1.0, 2.9, -1.9)]})
    assert not over and "agree within 2 mV" in text


def test_transistor_points_missing_or_garbled_fail(tmp_path):
    path = tmp_path / records.POINTS_FILE
    measured = {point.name: 1.0 for point in records.CHECK_POINTS}
    records.write_points(path, measured)
    assert records.read_points(path) == measured
    records.write_points(path, dict(list(measured.items())[1:]))
    with pytest.raises(ModelError):
        records.read_points(path)
    path.write_text("name,transistor_error_mv\n" + "".join(f"{name},nan\n" for name in measured))
    with pytest.raises(ModelError):
        records.read_points(path)
    with pytest.raises(ModelError):
        records.read_points(tmp_path / "absent.csv")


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
        blocks.single("model transistor_error_mv 1\nmodel transistor_error_mv 2\n", "transistor", "transistor_error_mv")
    with pytest.raises(ModelError):
        blocks.noise_spectra(str(tmp_path), "model noise 0 1e-9\nmodel noise 1 1e-8\n")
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
    fake.write_text(f"#!/bin/sh\necho '{stepping}'\necho 'model transistor_error_mv 1.25'\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    folder = tmp_path / "run"
    folder.mkdir()
    if fails:
        with pytest.raises(ModelError, match="source stepping"):
            blocks.run("transistor", str(folder), "header.spice", "netlist.spice")
    else:
        log = blocks.run("transistor", str(folder), "header.spice", "netlist.spice")
        assert blocks.single(log, "transistor", "transistor_error_mv") == pytest.approx(1.25)
