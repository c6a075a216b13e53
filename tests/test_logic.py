import importlib.util
import os
import re
import subprocess
import sys

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
SCRIPT = os.path.join(ROOT, "tests", "logic", "logic.py")
RTL = os.path.join(ROOT, "rtl", "control.sv")
NETLIST = os.path.join(ROOT, "spice", "control.spice")
FAULTS = os.path.join(ROOT, "tests", "faults")

SPEC = importlib.util.spec_from_file_location("logic_bench", SCRIPT)
logic = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(logic)


def run_bench(folder, *options):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, SCRIPT, *options], cwd=folder, env=environment,
                          capture_output=True, text=True, timeout=120)


def figures(result):
    assert result.returncode == 0, result.stderr
    return {name: int(value) for name, value in re.findall(r"^(\w+) = (\d+)$", result.stdout, re.M)}


def source_counts(result, source):
    found = re.search(rf"^{source}: (\d+) failures, (\d+) overlaps, (\d+) glitches, (\d+) unknown outputs$",
                      result.stdout, re.M)
    assert found, result.stdout
    return dict(zip(("failures", "overlaps", "glitches", "unknown"), (int(value) for value in found.groups())))


def edited_rtl(folder, old, new):
    text = open(RTL).read()
    assert old in text
    path = folder / "control.sv"
    path.write_text(text.replace(old, new))
    return str(path)


def patched_rtl(folder, patch):
    (folder / "rtl").mkdir()
    (folder / "rtl" / "control.sv").write_text(open(RTL).read())
    subprocess.run(["patch", "-p1", "-s", "-i", os.path.abspath(os.path.join(FAULTS, patch))],
                   cwd=folder, check=True)
    return str(folder / "rtl" / "control.sv")


CLEAN = {"failures": 0, "overlaps": 0, "glitches": 0, "unknown": 0}


def test_committed_rtl_passes(tmp_path):
    result = run_bench(tmp_path, "--seeds", "2")
    values = figures(result)
    assert set(values) == {"failures", "overlaps", "glitches", "unknown_outputs"}
    assert source_counts(result, "rtl") == CLEAN
    assert source_counts(result, "synthesis") == CLEAN
    # the interlocks survive synthesis only if the drivers' outputs still feed the gates
    assert "outputs read back by the gates: s1 s1b s2 s2b s3 s3b s4 s4b s5 s5b" in result.stdout


def test_preset_over_reset_fails(tmp_path):
    result = run_bench(tmp_path, "--rtl", patched_rtl(tmp_path, "preset_over_reset.patch"), "--seeds", "1")
    assert figures(result)["failures"] > 0
    assert source_counts(result, "rtl")["failures"] > 0


def test_skew_hazard_overlaps(tmp_path):
    # s3 no longer waits for s1, which settles right and shows only with skewed pins
    result = run_bench(tmp_path, "--rtl", patched_rtl(tmp_path, "s3_skips_s1.patch"), "--seeds", "2")
    assert figures(result)["overlaps"] > 0
    assert source_counts(result, "rtl")["failures"] == 0
    assert source_counts(result, "synthesis")["overlaps"] > 0
    assert re.search(r"^overlap: .*pins in the order .*\[synthesis seed \d+\]$", result.stdout, re.M)


def test_planted_glitch_is_counted(tmp_path):
    # s5 closes for 300 ps when test rises under reset, where it should stay open
    rtl = edited_rtl(tmp_path, "switch_read want_s5 (.rst(rst), .read_n(read_n), .want(want5));",
                     "logic want5_read, test_seen;\n  assign #300 test_seen = test;\n"
                     "  assign want5 = want5_read | (rst & test & ~test_seen);\n"
                     "  switch_read want_s5 (.rst(rst), .read_n(read_n), .want(want5_read));")
    result = run_bench(tmp_path, "--rtl", rtl, "--seeds", "1")
    assert figures(result)["glitches"] > 0
    counts = source_counts(result, "rtl")
    assert counts["glitches"] > 0
    assert (counts["failures"], counts["overlaps"]) == (0, 0)
    assert re.search(r"^glitch: copy 0, .*s5b? changed \d+ times, 0 allowed \[rtl\]$", result.stdout, re.M)


def test_unknown_after_rst_is_counted(tmp_path):
    # a claim that holds itself through its ready stays unknown once it has been
    rtl = edited_rtl(tmp_path, "assign claim = ~(want_n & ready_n & start_n & sb);",
                     "assign claim = ~(ready_n & start_n & sb);")
    result = run_bench(tmp_path, "--rtl", rtl, "--seeds", "1")
    assert figures(result)["unknown_outputs"] > 0
    assert source_counts(result, "rtl")["unknown"] > 0


def test_missing_rtl_fails(tmp_path):
    result = run_bench(tmp_path, "--rtl", str(tmp_path / "absent.sv"))
    assert result.returncode != 0
    assert "failures =" not in result.stdout


def test_garbled_rtl_fails(tmp_path):
    rtl = edited_rtl(tmp_path, "  assign held = ~&clear_n;", "  assign held = ~&clear_n")
    result = run_bench(tmp_path, "--rtl", rtl, "--seeds", "1")
    assert result.returncode != 0
    assert "failures =" not in result.stdout


@pytest.mark.parametrize("old, new", [
    ("sg13g2_nand4_1", "sg13g2_nand9_1"),
    (" sg13g2_o21ai_1", " vdd sg13g2_o21ai_1"),
    ("sg13_hv_nmos", "sg13_hv_pmos"),
])
def test_garbled_netlist_fails(tmp_path, old, new):
    text = open(NETLIST).read()
    assert old in text
    netlist = tmp_path / "control.spice"
    netlist.write_text(text.replace(old, new, 1))
    result = run_bench(tmp_path, "--netlist", str(netlist), "--seeds", "1")
    assert result.returncode != 0
    assert "failures =" not in result.stdout


@pytest.mark.parametrize("body", [
    '$display("failures = none"); $display("unknown_outputs = 0"); $display("logic bench complete");',
    '$display("failures = 0"); $display("unknown_outputs = 0");',
])
def test_garbled_output_fails(tmp_path, body):
    bench = tmp_path / "garbled_tb.sv"
    bench.write_text(f"module control_tb;\n  initial begin\n    {body}\n    $finish;\n  end\nendmodule\n")
    result = run_bench(tmp_path, "--bench", str(bench), "--seeds", "1")
    assert result.returncode != 0
    assert "failures =" not in result.stdout


GOOD_COUNTS = "\n".join([f"{name} = {value}" for name, value in zip(logic.COUNTS, (3, 90, 80, 0, 0, 0, 0))]
                        + [logic.END])


def test_counts_reads_every_figure():
    assert logic.counts(GOOD_COUNTS) == dict(zip(logic.COUNTS, (3, 90, 80, 0, 0, 0, 0)))


@pytest.mark.parametrize("edit", [
    lambda text: text.replace(logic.END, ""),
    lambda text: text.replace("glitches = 0", "glitches = many"),
    lambda text: text.replace("overlaps = 0\n", ""),
    lambda text: text + "\noverlaps = 0",
])
def test_counts_fails_on_garbled_output(edit):
    with pytest.raises(logic.BenchError):
        logic.counts(edit(GOOD_COUNTS))
