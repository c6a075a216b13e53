import importlib.util
import json
import os

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SPEC = importlib.util.spec_from_file_location("flow_run", os.path.join(ROOT, "flow", "run.py"))
flow = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(flow)


def path_report(corner, check, start, end, stages):
    lines = [f"begin path {corner} {check}",
             f"Startpoint: {start} (input port clocked by tester)",
             f"Endpoint: {end} (output port clocked by tester)",
             f"Path Type: {check}",
             f"Corner: {corner}",
             "",
             "   Delay     Time   Description",
             "-----------------------------------------------------------",
             "   0.000    0.000   clock tester (rise edge)",
             f"   0.000    0.000 ^ {start} (in)"]
    time = 0.0
    for delay, edge, pin, master in stages:
        time += delay
        lines.append(f"   {delay:.3f}    {time:.3f} {edge} {pin} ({master})")
    lines += [f"   0.002    {time + 0.002:.3f} v {end} (out)",
              f"            {time + 0.002:.3f}   data arrival time",
              f"end path {corner} {check}"]
    return "\n".join(lines)


LONG = [(0.594, "v", "normal_mode/_0_/Y", "sg13g2_a21oi_2"),
        (0.480, "^", "claim_s3/_0_/Y", "sg13g2_nand4_1"),
        (0.300, "v", "grant_s3_s1/_0_/Y", "sg13g2_o21ai_1"),
        (0.250, "^", "driver_s4b/_0_/Y", "sg13g2_nor2b_2_cut_A")]
SHORT = [(0.214, "^", "ready_s2/_0_/Y", "sg13g2_nand2_2"),
         (0.196, "^", "start_s2/_0_/X", "sg13g2_or3_1"),
         (0.139, "v", "driver_s2/_0_/Y", "sg13g2_nor2_2_cut_B")]

GOOD = "\n".join([
    "slack slow max 15.404",
    path_report("slow", "max", "preset", "s4b", LONG),
    "slack slow min 0.552",
    path_report("slow", "min", "rst", "s2", SHORT),
    "slack fast max 18.093",
    path_report("fast", "max", "test", "s4b", LONG),
    "slack fast min 0.200",
    path_report("fast", "min", "rst", "s2", SHORT[:2]),
    "begin disabled",
    "driver_s1b/_0_/Y claim_s1/_0_/D constraint",
    "grant_s2_s3/_0_ B1 Y when: !A1*A2 constraint",
    "end disabled",
    "begin loops",
    "end loops",
    "[INFO ANT-0002] Found 0 net violations.",
    "",
])

LOOP = """\
 clear_s1_s3/_0_/Y
 held_s1/_0_/A
 held_s1/_0_/Y
 grant_s1_s3/_0_/A2
 grant_s1_s3/_0_/Y
 clear_s1_s3/_0_/A_N
 clear_s1_s3/_0_/Y
"""


def test_final_timing_reads_a_good_report():
    cut, slack, paths, antenna = flow.final_timing(GOOD)
    assert cut == [("driver_s1b/_0_/Y", "claim_s1/_0_/D"), ("grant_s2_s3/_0_/B1", "grant_s2_s3/_0_/Y")]
    assert slack["slow", "max"] == pytest.approx(15.404)
    assert slack["fast", "min"] == pytest.approx(0.2)
    start, end, arrival, cells = paths["slow", "max"]
    assert (start, end) == ("preset", "s4b")
    assert arrival == pytest.approx(1.626)
    assert cells == ["normal_mode", "claim_s3", "grant_s3_s1", "driver_s4b"]
    assert paths["fast", "min"][3] == ["ready_s2", "start_s2"]
    assert antenna == 0


def test_worst_slack_in_either_order():
    assert flow.worst_slack({("slow", "max"): 3.0, ("slow", "min"): -0.5}, "slow") == -0.5
    assert flow.worst_slack({("slow", "max"): -0.5, ("slow", "min"): 3.0}, "slow") == -0.5


@pytest.mark.parametrize("edit", [
    # loops that OpenSTA breaks or finds itself
    lambda text: text.replace("end disabled", "clear_s1_s3/_0_ A_N Y loop\nend disabled"),
    lambda text: text.replace("when: !A1*A2 constraint", "when: !A1*A2 constraint, loop"),
    lambda text: text.replace("begin loops\n", "begin loops\n" + LOOP),
    lambda text: text.replace("begin loops\n", "begin loops\n clear_s1_s3/_0_/Y\n held_s1/_0_/A\n"),
    # missing or garbled parts
    lambda text: text.replace("begin disabled\n", ""),
    lambda text: text.replace("end loops\n", ""),
    lambda text: text.replace("begin path fast max\n", ""),
    lambda text: text.replace("driver_s1b/_0_/Y claim_s1/_0_/D constraint\n", "")
                     .replace("grant_s2_s3/_0_ B1 Y when: !A1*A2 constraint\n", ""),
    lambda text: text.replace("claim_s1/_0_/D constraint", "claim_s1/_0_/D"),
    lambda text: text.replace("claim_s1/_0_/D constraint", "claim_s1/_0_/D disabled"),
    lambda text: text.replace("slack fast min 0.200\n", ""),
    lambda text: text.replace("slack slow max 15.404", "slack slow max 1e+30"),
    lambda text: text.replace("Endpoint: s2", "Endpoint s2"),
    lambda text: text.replace("data arrival time", "arrival"),
    lambda text: text.replace("[INFO ANT-0002] Found 0 net violations.\n", ""),
    lambda text: text + "Warning: There are 2 unconstrained endpoints.\n",
])
def test_final_timing_fails_on_a_loop_or_a_missing_part(edit):
    broken = edit(GOOD)
    assert broken != GOOD
    with pytest.raises(flow.FlowError):
        flow.final_timing(broken)


def test_route_drc_counts_and_cross_checks(tmp_path):
    reports, logs = tmp_path / "reports", tmp_path / "logs"
    reports.mkdir()
    logs.mkdir()
    (reports / "5_route_drc.rpt").write_text("violation type: Short\n  bbox\nviolation type: Cut spacing\n")
    (logs / "5_2_route.json").write_text(json.dumps({"detailedroute__route__drc_errors": 2}))
    assert flow.route_drc(reports, logs) == 2
    (logs / "5_2_route.json").write_text(json.dumps({"detailedroute__route__drc_errors": 0}))
    with pytest.raises(flow.FlowError):
        flow.route_drc(reports, logs)
    (logs / "5_2_route.json").unlink()
    with pytest.raises(flow.FlowError):
        flow.route_drc(reports, logs)


# loop cuts

SDC = """\
set_load 0.03 [get_ports {s1}]
set_disable_timing [get_pins {claim_s1/_0_/B}]
set_disable_timing [get_pins {claim_s1/_0_/D}]
set_disable_timing [get_pins {driver_s1/_0_/B}]
"""

VERILOG = """\
 sg13g2_nand4_1 \\claim_s1/_0_  (.A(normal),
    .B(ready1_n),
    .Y(claim1));
 sg13g2_nor2_2 \\driver_s1/_0_  (.A(start1_n),
    .B(s1b),
    .Y(s1));
"""

LIBERTY = """\
library (sg13g2_stdcell_slow) {
  time_unit : "1ns";
  cell (sg13g2_nor2_1) {
    area : 7.2576;
    pin (A) { direction : input; capacitance : 0.003; }
    pin (B) { direction : input; capacitance : 0.004; }
    pin (Y) {
      direction : output;
      function : "!(A+B)";
      timing () { related_pin : "A"; cell_rise (t) { values ("0.1"); } }
      timing () { related_pin : "B"; cell_rise (t) { values ("0.2"); } }
    }
  }
  cell (sg13g2_nor2_2) {
    area : 9.072;
    pin (A) { direction : input; capacitance : 0.006; }
    pin (B) { direction : input; capacitance : 0.007; }
    pin (Y) {
      direction : output;
      function : "!(A+B)";
      timing () { related_pin : "A"; cell_rise (t) { values ("0.1"); } }
      timing () { related_pin : "B"; cell_rise (t) { values ("0.2"); } }
    }
  }
}
"""

LEF = """\
MACRO sg13g2_nor2_2
  CLASS CORE ;
  SIZE 2.88 BY 3.78 ;
END sg13g2_nor2_2

MACRO sg13g2_nor2_2x
  SIZE 9 BY 3.78 ;
END sg13g2_nor2_2x
"""


def test_sdc_cuts_collects_the_pins_of_each_instance():
    assert flow.sdc_cuts(SDC) == {"claim_s1/_0_": {"B", "D"}, "driver_s1/_0_": {"B"}}


@pytest.mark.parametrize("text", [
    "set_load 0.03 [get_ports {s1}]\n",
    SDC + "set_disable_timing [get_cells {claim_s2/_0_}]\n",
    SDC + "set_disable_timing -from A -to Y [get_cells {claim_s2/_0_}]\n",
])
def test_sdc_cuts_fails_on_no_cut_or_an_unread_one(text):
    with pytest.raises(flow.FlowError):
        flow.sdc_cuts(text)


def test_instance_masters_reads_escaped_names():
    assert flow.instance_masters(VERILOG) == {"claim_s1/_0_": "sg13g2_nand4_1", "driver_s1/_0_": "sg13g2_nor2_2"}


def test_cut_cell_drops_only_the_arcs_from_cut_pins():
    cell = flow.liberty_cell(LIBERTY, "sg13g2_nor2_2")
    assert "area : 9.072" in cell and "sg13g2_nor2_1" not in cell
    cut = flow.cut_cell(cell, "sg13g2_nor2_2", "sg13g2_nor2_2_cut_B", {"B"})
    assert cut.startswith("cell (sg13g2_nor2_2_cut_B)")
    assert 'related_pin : "A"' in cut
    assert 'related_pin : "B"' not in cut
    assert "capacitance : 0.007" in cut
    assert cut.count("{") == cut.count("}")


def test_cut_cell_fails_without_an_arc_to_cut():
    cell = flow.liberty_cell(LIBERTY, "sg13g2_nor2_2")
    with pytest.raises(flow.FlowError):
        flow.cut_cell(cell, "sg13g2_nor2_2", "sg13g2_nor2_2_cut_C", {"C"})


def test_liberty_cell_fails_on_a_missing_cell_or_open_braces():
    with pytest.raises(flow.FlowError):
        flow.liberty_cell(LIBERTY, "sg13g2_nor3_1")
    with pytest.raises(flow.FlowError):
        flow.liberty_cell(LIBERTY.rsplit("}", 3)[0], "sg13g2_nor2_2")


def test_lef_macro_renames_one_whole_macro():
    macro = flow.lef_macro(LEF, "sg13g2_nor2_2", "sg13g2_nor2_2_cut_B")
    assert macro.splitlines() == ["MACRO sg13g2_nor2_2_cut_B", "  CLASS CORE ;", "  SIZE 2.88 BY 3.78 ;",
                                  "END sg13g2_nor2_2_cut_B"]
    with pytest.raises(flow.FlowError):
        flow.lef_macro(LEF, "sg13g2_nor2_1", "sg13g2_nor2_1_cut_B")


def test_write_loop_cuts(tmp_path):
    (tmp_path / "slow.lib").write_text(LIBERTY)
    (tmp_path / "cells.lef").write_text(LEF)
    cuts = {"driver_s1/_0_": {"B"}}
    masters = flow.instance_masters(VERILOG)
    commands = flow.write_loop_cuts(cuts, masters, {"slow": tmp_path / "slow.lib"}, tmp_path / "cells.lef", tmp_path)
    assert commands == ["replace_cell {driver_s1/_0_} sg13g2_nor2_2_cut_B"]
    library = (tmp_path / "loop_cuts_slow.lib").read_text()
    assert library.startswith("library (loop_cuts_slow)")
    assert 'time_unit : "1ns"' in library
    assert "cell (sg13g2_nor2_2_cut_B)" in library and "sg13g2_nor2_1" not in library
    assert library.count("{") == library.count("}")
    assert "MACRO sg13g2_nor2_2_cut_B" in (tmp_path / "loop_cuts.lef").read_text()
    with pytest.raises(flow.FlowError):
        flow.write_loop_cuts({"driver_s9/_0_": {"B"}}, masters, {"slow": tmp_path / "slow.lib"},
                             tmp_path / "cells.lef", tmp_path)
