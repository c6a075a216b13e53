#!/usr/bin/env python3
"""Stock OpenROAD flow on the control logic, with its violations and slack."""

import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
import time
from pathlib import Path

CORNERS = ("slow", "fast")
NETLIST_SCRIPT = Path("flow/control_netlist.py")
COMMITTED_NETLIST = Path("spice/control.spice")

STA_SCRIPT = """\
read_db {results}/6_final.odb
read_lef {cuts}/loop_cuts.lef
define_corners {corners}
{liberty}
{replace}
read_spef {results}/6_final.spef
read_sdc {results}/6_final.sdc

foreach corner {{{corners}}} {{
  foreach check {{max min}} {{
    puts "slack $corner $check [sta::worst_slack -corner $corner -$check]"
    puts "begin path $corner $check"
    report_checks -corner $corner -path_delay $check -digits 3
    puts "end path $corner $check"
  }}
}}

puts "begin disabled"
report_disabled_edges
puts "end disabled"
puts "begin loops"
sta::report_loops
puts "end loops"

check_setup -unconstrained_endpoints
check_antennas
"""


class FlowError(Exception):
    pass


def run(command, log, **options):
    with open(log, "w") as stream:
        result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, **options)
    if result.returncode != 0:
        tail = Path(log).read_text(errors="replace").splitlines()[-30:]
        raise FlowError(f"{command[0]} failed (exit {result.returncode}), see {log}:\n" + "\n".join(tail))


def make_variables(make, names, log):
    run([*make, *(f"print-{name}" for name in names)], log)
    values = {}
    for line in Path(log).read_text().splitlines():
        name, _, value = line.partition(": ")
        if name in names:
            values[name] = value.split()
    missing = [name for name in names if not values.get(name)]
    if missing:
        raise FlowError(f"the flow does not define {', '.join(missing)}")
    return values


def route_drc(reports, logs):
    report = reports / "5_route_drc.rpt"
    metrics = logs / "5_2_route.json"
    if not report.is_file() or not metrics.is_file():
        raise FlowError(f"no detailed routing report in {reports} or metrics in {logs}")
    listed = sum(1 for line in report.read_text().splitlines() if line.strip().startswith("violation type"))
    count = json.loads(metrics.read_text()).get("detailedroute__route__drc_errors")
    if not isinstance(count, int):
        raise FlowError(f"{metrics} gives no routing DRC count")
    if count != listed:
        raise FlowError(f"the router counts {count} DRC violations but {report} lists {listed}")
    return count


def section(lines, name):
    begin, end = f"begin {name}", f"end {name}"
    if begin not in lines or end not in lines or lines.index(end) < lines.index(begin):
        raise FlowError(f"OpenSTA did not report its {name}")
    return lines[lines.index(begin) + 1:lines.index(end)]


def disabled_edges(lines):
    """Each disabled timing edge, as (from pin, to pin), with its reasons."""
    edges = {}
    for line in lines:
        # an arc of a cell with a state-dependent table carries its condition
        fields = re.sub(r"\bwhen: \S+", "", line).replace(",", " ").split()
        wire = len(fields) >= 3 and "/" in fields[1]
        if len(fields) < (3 if wire else 4):
            raise FlowError(f"unreadable disabled edge: {line}")
        if wire:
            edge, reasons = (fields[0], fields[1]), set(fields[2:])
        else:
            edge, reasons = (f"{fields[0]}/{fields[1]}", f"{fields[0]}/{fields[2]}"), set(fields[3:])
        if not reasons <= {"constraint", "loop", "constant", "bidirect", "cond_default", "preset_clr"}:
            raise FlowError(f"unreadable disabled edge: {line}")
        edges[edge] = reasons
    return edges


def loops(lines):
    """The loops that OpenSTA found, each as its list of edges."""
    found, pins = [], []
    for line in lines + [""]:
        if line.strip():
            if len(line.split()) != 1:
                raise FlowError(f"unreadable loop pin: {line}")
            pins.append(line.strip())
        elif pins:
            if len(pins) < 3 or pins[0] != pins[-1]:
                raise FlowError(f"unreadable loop: {' '.join(pins)}")
            found.append(list(zip(pins, pins[1:])))
            pins = []
    return found


def worst_path(lines):
    """Start, end, arrival and the cells of one reported path."""
    text = "\n".join(lines)
    start = re.search(r"^Startpoint: (\S+)", text, re.MULTILINE)
    end = re.search(r"^Endpoint: (\S+)", text, re.MULTILINE)
    arrival = re.search(r"^\s*(-?[\d.]+)\s+data arrival time", text, re.MULTILINE)
    if not (start and end and arrival):
        raise FlowError("a worst path report lacks its start, end or arrival")
    cells = re.findall(r"^\s*-?[\d.]+\s+-?[\d.]+ [\^v] (\S+)/\w+ \(", text, re.MULTILINE)
    return start.group(1), end.group(1), float(arrival.group(1)), [cell.rsplit("/", 1)[0] for cell in cells]


def final_timing(output):
    lines = [line.rstrip() for line in output.splitlines()]
    edges = disabled_edges(section(lines, "disabled"))
    cut = sorted(edge for edge, reasons in edges.items() if "constraint" in reasons)
    if not cut:
        raise FlowError("the SDC cuts no arc, so the interlock loops stay closed")
    for edge, reasons in sorted(edges.items()):
        if "loop" in reasons:
            raise FlowError(f"OpenSTA broke a loop that the analysis leaves closed at {edge[0]} -> {edge[1]}")
    found = loops(section(lines, "loops"))
    if found:
        raise FlowError("OpenSTA found a loop that the analysis leaves closed: "
                        + " ".join(pin for pin, _ in found[0]))

    slack, paths = {}, {}
    for match in re.finditer(r"^slack (\w+) (max|min) (\S+)$", output, re.MULTILINE):
        corner, check = match.group(1), match.group(2)
        value = float(match.group(3))
        if not math.isfinite(value) or abs(value) > 1e6:
            raise FlowError(f"no constrained path for {check} at {corner}")
        slack[corner, check] = value
        paths[corner, check] = worst_path(section(lines, f"path {corner} {check}"))
    if len(slack) != 2 * len(CORNERS):
        raise FlowError("OpenSTA did not report setup and hold slack at every corner")

    if re.search(r"unconstrained endpoints", output):
        raise FlowError("some outputs are not constrained")

    antenna = re.search(r"ANT-0002\] Found (\d+) net violations", output)
    if not antenna:
        raise FlowError("check_antennas gave no count")
    return cut, slack, paths, int(antenna.group(1))


# loop cuts for OpenSTA
# This OpenSTA levels its timing graph without regard to set_disable_timing,
# and on a loop it removes an arc of its own choosing, which can lie on the
# longest path. Each instance with a cut input is therefore timed as a copy
# of its cell whose Liberty view lacks the arcs from the cut inputs, with the
# same pins, capacitances and layout, so the graph OpenSTA levels is the one
# the SDC describes and every load stays as routed.

def sdc_cuts(text):
    """Instance and pin of every set_disable_timing in the flow's final SDC."""
    cuts = {}
    for line in text.splitlines():
        if not line.startswith("set_disable_timing"):
            continue
        match = re.fullmatch(r"set_disable_timing \[get_pins \{(\S+)/(\w+)\}\]", line.strip())
        if not match:
            raise FlowError(f"unreadable loop cut in the SDC: {line}")
        cuts.setdefault(match.group(1), set()).add(match.group(2))
    if not cuts:
        raise FlowError("the SDC cuts no loop")
    return cuts


def instance_masters(text):
    masters = {}
    for match in re.finditer(r"^\s*(sg13g2_\w+)\s+\\?(\S+)\s*\(", text, re.MULTILINE):
        masters[match.group(2)] = match.group(1)
    return masters


def group_end(text, start):
    """Index just past the brace that closes the group opened at or after start."""
    depth, index = 0, text.index("{", start)
    while index < len(text):
        if text[index] == "{":
            depth += 1
        elif text[index] == "}":
            depth -= 1
            if depth == 0:
                return index + 1
        index += 1
    raise FlowError("unbalanced braces in a Liberty or LEF view")


def liberty_cell(text, name):
    match = re.search(rf"\bcell\s*\(\s*\"?{name}\"?\s*\)", text)
    if not match:
        raise FlowError(f"cell {name} is not in the Liberty view")
    return text[match.start():group_end(text, match.end())]


def cut_cell(cell, master, variant, pins):
    """The Liberty group of master renamed to variant, without timing from pins."""
    pieces, index, removed = [], 0, 0
    for match in re.finditer(r"\btiming\s*\(\s*\)\s*\{", cell):
        if match.start() < index:
            continue
        end = group_end(cell, match.start())
        related = re.search(r"related_pin\s*:\s*\"?(\w+)\"?", cell[match.start():end])
        if related and related.group(1) in pins:
            pieces.append(cell[index:match.start()])
            index = end
            removed += 1
    pieces.append(cell[index:])
    if not removed:
        raise FlowError(f"{master} has no timing arc from {', '.join(sorted(pins))}")
    text = "".join(pieces)
    return re.sub(rf"\bcell\s*\(\s*\"?{master}\"?\s*\)", f"cell ({variant})", text, count=1)


def lef_macro(text, master, variant):
    match = re.search(rf"^MACRO {master}\s*$.*?^END {master}\s*$", text, re.MULTILINE | re.DOTALL)
    if not match:
        raise FlowError(f"cell {master} is not in the LEF view")
    return match.group(0).replace(f"MACRO {master}", f"MACRO {variant}").replace(f"END {master}", f"END {variant}")


def write_loop_cuts(cuts, masters, liberties, lef, folder):
    """Writes the cut cells' LEF and Liberty views, and returns the replace_cell commands."""
    variants, commands = {}, []
    for instance, pins in sorted(cuts.items()):
        if instance not in masters:
            raise FlowError(f"the SDC cuts {instance}, which the final netlist lacks")
        master = masters[instance]
        variant = f"{master}_cut_{'_'.join(sorted(pins))}"
        variants[variant] = (master, pins)
        commands.append(f"replace_cell {{{instance}}} {variant}")
    lef_text = Path(lef).read_text()
    macros = [lef_macro(lef_text, master, variant) for variant, (master, _) in sorted(variants.items())]
    Path(folder, "loop_cuts.lef").write_text("VERSION 5.8 ;\nBUSBITCHARS \"[]\" ;\nDIVIDERCHAR \"/\" ;\n\n"
                                             + "\n\n".join(macros) + "\n\nEND LIBRARY\n")
    for corner, path in liberties.items():
        text = Path(path).read_text()
        first = re.search(r"\bcell\s*\(", text)
        if not first:
            raise FlowError(f"{path} holds no cell")
        header = re.sub(r"\blibrary\s*\(\s*\"?\w+\"?\s*\)", f"library (loop_cuts_{corner})",
                        text[:first.start()], count=1)
        cells = [cut_cell(liberty_cell(text, master), master, variant, pins)
                 for variant, (master, pins) in sorted(variants.items())]
        Path(folder, f"loop_cuts_{corner}.lib").write_text(header + "\n".join(cells) + "\n}\n")
    return commands


def worst_slack(slack, corner):
    """The lower of the setup and hold slack at one corner."""
    return min(slack[corner, "max"], slack[corner, "min"])


def control_subcircuit(path):
    lines, inside = [], False
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0].lower() == ".subckt":
            inside = fields[1] == "control"
        if inside:
            lines.append(" ".join(fields))
            if fields[0].lower() == ".ends":
                return lines
    raise FlowError(f"{path} holds no complete control subcircuit")


def check_netlist(final_verilog, work):
    """The control netlist that is simulated must be the one the flow gives."""
    generated = work / "control.spice"
    run([sys.executable, str(NETLIST_SCRIPT), str(final_verilog), str(generated)], work / "netlist.log")
    simulated = os.environ.get("SIGNOFF_NETLIST") or COMMITTED_NETLIST
    if control_subcircuit(generated) != control_subcircuit(simulated):
        raise FlowError(f"the control netlist in {simulated} is not the one that the flow gives "
                        f"({generated}), so {COMMITTED_NETLIST} needs make control-netlist")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--keep", type=Path, help="copy the final views and reports to this folder")
    args = parser.parse_args()

    root = Path.cwd()
    config = root / "flow" / "config.mk"
    if not config.is_file() or not (root / "rtl" / "control.sv").is_file():
        raise FlowError("run from the project's root")
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise FlowError("FLOW_HOME is not set")

    signoff_dir = os.environ.get("SIGNOFF_DIR")
    work = Path(signoff_dir) if signoff_dir else Path(tempfile.mkdtemp(prefix="control_flow_"))
    work = work.resolve()
    orfs = work / "orfs"
    if orfs.exists():
        shutil.rmtree(orfs)
    orfs.mkdir(parents=True)

    make = ["make", "-C", flow_home, f"DESIGN_CONFIG={config}", f"WORK_HOME={orfs}", "NUM_CORES=1"]
    names = ["RESULTS_DIR", "REPORTS_DIR", "LOG_DIR", "SLOW_LIB_FILES", "FAST_LIB_FILES"]
    variables = make_variables(make, names, work / "variables.log")
    results, reports, logs = (Path(variables[name][0]) for name in names[:3])

    start = time.monotonic()
    run([*make, "finish"], work / "flow.log")
    print(f"flow run took {time.monotonic() - start:.0f} s, log in {work / 'flow.log'}")

    liberties = {corner: variables[f"{corner.upper()}_LIB_FILES"] for corner in CORNERS}
    if any(len(paths) != 1 for paths in liberties.values()):
        raise FlowError("each corner should have one Liberty file")
    lef = Path(flow_home) / "platforms" / "ihp-sg13g2" / "lef" / "sg13g2_stdcell.lef"
    cuts = sdc_cuts((results / "6_final.sdc").read_text())
    replace = write_loop_cuts(cuts, instance_masters((results / "6_final.v").read_text()),
                              {corner: paths[0] for corner, paths in liberties.items()}, lef, work)
    liberty = "\n".join(f"read_liberty -corner {corner} {path}" for corner in CORNERS
                        for path in (liberties[corner][0], work / f"loop_cuts_{corner}.lib"))
    sta_script = work / "final_sta.tcl"
    sta_script.write_text(STA_SCRIPT.format(results=results, cuts=work, corners=" ".join(CORNERS),
                                            liberty=liberty, replace="\n".join(replace)))
    run(["openroad", "-no_init", "-threads", "1", "-exit", str(sta_script)], work / "final_sta.log")
    cut, slack, paths, antenna = final_timing((work / "final_sta.log").read_text())
    drc = route_drc(reports, logs)

    print(f"{len(cut)} arcs cut by the SDC on {len(cuts)} cells, timed as copies without those arcs, "
          f"and no loop left for OpenSTA to break")
    print(f"routing DRC {drc}, antenna nets {antenna}")
    for corner in CORNERS:
        for check, name in (("max", "setup"), ("min", "hold")):
            start, end, arrival, cells = paths[corner, check]
            print(f"{corner} {name}: slack {slack[corner, check]:.3f} ns, {start} to {end} in "
                  f"{arrival:.3f} ns through {' '.join(cells)}")

    print(f"violations = {drc + antenna}")
    for corner in CORNERS:
        print(f"slack_{corner}_ns = {worst_slack(slack, corner):.3f}")

    if args.keep:
        args.keep.mkdir(parents=True, exist_ok=True)
        for view in sorted(results.glob("6_final.*")):
            shutil.copy2(view, args.keep)
        shutil.copytree(reports, args.keep / "reports", dirs_exist_ok=True)
    else:
        check_netlist(results / "6_final.v", work)

    if not signoff_dir:
        shutil.rmtree(work)


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError, subprocess.SubprocessError) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
