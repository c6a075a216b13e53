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
NETLIST_SCRIPT = Path("scripts/control_netlist.py")
COMMITTED_NETLIST = Path("spice/control.spice")

STA_SCRIPT = """\
read_db {results}/6_final.odb

# every interlock loop runs through a state detector, so the loops are opened
# at the detectors' inputs before the timing graph is built. OpenSTA would
# otherwise break each loop where its search meets it, which can be a decode path
foreach inst [[ord::get_db_block] getInsts] {{
  if {{ [string match state* [$inst getName]] || [string match closure* [$inst getName]] }} {{
    foreach iterm [$inst getITerms] {{
      if {{ [$iterm isInputSignal] }} {{
        puts "opened [$inst getName]/[[$iterm getMTerm] getName]"
        $iterm disconnect
      }}
    }}
  }}
}}

define_corners {corners}
{liberty}
read_spef {results}/6_final.spef
read_sdc {results}/6_final.sdc

puts "begin disabled"
report_disabled_edges
puts "end disabled"

foreach corner {{{corners}}} {{
  foreach check {{max min}} {{
    puts "slack $corner $check [sta::worst_slack -corner $corner -$check]"
  }}
}}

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


def final_timing(output):
    lines = output.splitlines()
    if "begin disabled" not in lines or "end disabled" not in lines:
        raise FlowError("OpenSTA did not report its disabled edges")
    disabled = lines[lines.index("begin disabled") + 1:lines.index("end disabled")]

    cut = []
    for line in disabled:
        fields = line.split()
        if len(fields) < 3:
            raise FlowError(f"unreadable disabled edge: {line}")
        if "/" in fields[1]:
            continue
        reason = " ".join(fields[3:])
        if "constraint" in reason:
            cut.append(f"{fields[0]} {fields[1]} -> {fields[2]}")
        elif "loop" in reason:
            raise FlowError(f"OpenSTA broke a loop that the analysis leaves closed: {line}")
    opened = re.findall(r"^opened (\S+)$", output, re.MULTILINE)
    if not opened:
        raise FlowError("no state detector input was opened, so the interlock loops stay closed")

    slack = {}
    for match in re.finditer(r"^slack (\w+) (max|min) (\S+)$", output, re.MULTILINE):
        value = float(match.group(3))
        if not math.isfinite(value) or abs(value) > 1e6:
            raise FlowError(f"no constrained path for {match.group(2)} at {match.group(1)}")
        slack[match.group(1), match.group(2)] = value
    if len(slack) != 2 * len(CORNERS):
        raise FlowError("OpenSTA did not report setup and hold slack at every corner")

    if re.search(r"unconstrained endpoints", output):
        raise FlowError("some outputs are not constrained")

    antenna = re.search(r"ANT-0002\] Found (\d+) net violations", output)
    if not antenna:
        raise FlowError("check_antennas gave no count")
    return opened, cut, slack, int(antenna.group(1))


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

    liberty = "\n".join(f"read_liberty -corner {corner} {path}"
                        for corner in CORNERS for path in variables[f"{corner.upper()}_LIB_FILES"])
    sta_script = work / "final_sta.tcl"
    sta_script.write_text(STA_SCRIPT.format(results=results, corners=" ".join(CORNERS), liberty=liberty))
    run(["openroad", "-no_init", "-threads", "1", "-exit", str(sta_script)], work / "final_sta.log")
    opened, cut, slack, antenna = final_timing((work / "final_sta.log").read_text())
    drc = route_drc(reports, logs)

    for pin in opened:
        print(f"loop opened at {pin}")
    for arc in cut:
        print(f"untimed by the SDC: {arc}")
    print(f"routing DRC {drc}, antenna nets {antenna}")
    for corner in CORNERS:
        print(f"{corner}: setup slack {slack[corner, 'max']:.3f} ns, hold slack {slack[corner, 'min']:.3f} ns")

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
