import os
import re
import subprocess
import sys

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
SCRIPT = os.path.join(ROOT, "scripts", "logic.py")
RTL = os.path.join(ROOT, "rtl", "control.sv")


def run_bench(folder, *options):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, SCRIPT, *options], cwd=folder, env=environment,
                          capture_output=True, text=True, timeout=120)


def figures(result):
    assert result.returncode == 0, result.stderr
    return {name: int(value) for name, value in re.findall(r"^(\w+) = (\d+)$", result.stdout, re.M)}


def edited_rtl(folder, old, new):
    text = open(RTL).read()
    assert old in text
    path = folder / "control.sv"
    path.write_text(text.replace(old, new))
    return str(path)


def source_counts(result, source):
    found = re.search(rf"^{source}: (\d+) failures, (\d+) unknown outputs, (\d+) glitches$", result.stdout, re.M)
    assert found, result.stdout
    return tuple(int(value) for value in found.groups())


def test_committed_rtl_passes(tmp_path):
    # the transistor netlist of control is judged by the logic_bench row, not here
    result = run_bench(tmp_path)
    figures(result)
    assert source_counts(result, "rtl")[:2] == (0, 0)
    assert source_counts(result, "synthesis")[:2] == (0, 0)
    # the interlocks survive synthesis only if every output still feeds the gates
    assert "outputs read back by the gates: s1 s1b s2 s2b s3 s3b s4 s4b s5 s5b" in result.stdout


def test_planted_fault_fails(tmp_path):
    text = open(RTL).read()
    (tmp_path / "rtl").mkdir()
    (tmp_path / "rtl" / "control.sv").write_text(text)
    patch = os.path.abspath(os.path.join(ROOT, "tests", "faults", "preset_over_reset.patch"))
    subprocess.run(["patch", "-p1", "-s", "-i", patch], cwd=tmp_path, check=True)
    result = run_bench(tmp_path, "--rtl", str(tmp_path / "rtl" / "control.sv"))
    assert figures(result)["failures"] > 0
    assert source_counts(result, "rtl")[0] > 0


def test_missing_interlock_overlaps(tmp_path):
    # s3 no longer waits for s1, which settles right and shows only with gate delays
    rtl = edited_rtl(tmp_path, "assign on3 = ~select & open1 & open2 & open4;",
                     "assign on3 = ~select & open2 & open4;")
    result = run_bench(tmp_path, "--rtl", rtl)
    assert figures(result)["overlaps"] > 0
    assert source_counts(result, "rtl")[0] == 0
    assert source_counts(result, "synthesis")[0] > 0
    assert re.search(r"^overlap: .*\[synthesis seed \d+\]$", result.stdout, re.M)


def test_unknown_in_reset(tmp_path):
    # s5 without rst follows an unknown test level during reset
    rtl = edited_rtl(tmp_path, "assign on5 = ~rst & test & ~preset & open4;",
                     "assign on5 = test & ~preset & open4;")
    values = figures(run_bench(tmp_path, "--rtl", rtl))
    assert values["unknown_outputs"] > 0


def test_missing_rtl_fails(tmp_path):
    result = run_bench(tmp_path, "--rtl", str(tmp_path / "absent.sv"))
    assert result.returncode != 0
    assert "failures =" not in result.stdout


@pytest.mark.parametrize("body", [
    '$display("failures = none"); $display("unknown_outputs = 0"); $display("logic bench complete");',
    '$display("failures = 0"); $display("unknown_outputs = 0");',
])
def test_garbled_output_fails(tmp_path, body):
    bench = tmp_path / "garbled_tb.sv"
    bench.write_text(f"module control_tb;\n  initial begin\n    {body}\n    $finish;\n  end\nendmodule\n")
    result = run_bench(tmp_path, "--bench", str(bench))
    assert result.returncode != 0
    assert "failures =" not in result.stdout
