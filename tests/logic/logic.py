"""Self-checking logic bench of the control logic: the RTL, its synthesis and the routed netlist."""

import argparse
import json
import os
import random
import re
import shutil
import subprocess
import sys
import tempfile

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.normpath(os.path.join(HERE, "..", ".."))
STDCELL = "ihp-sg13g2/libs.ref/sg13g2_stdcell"
LIBERTY = f"{STDCELL}/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
CELL_SPICE = f"{STDCELL}/spice/sg13g2_stdcell.spice"
SEEDS = 8
DELAY_PS = (10, 100)
INPUTS = ("rst", "test", "preset")
OUTPUTS = ("s1", "s1b", "s2", "s2b", "s3", "s3b", "s4", "s4b", "s5", "s5b")
PORTS = INPUTS + OUTPUTS
PULLED_DOWN = {"test", "preset"}
COUNTS = ("copies", "checks", "changes", "overlaps", "glitches", "failures", "unknown_outputs")
FIGURES = ("failures", "overlaps", "glitches", "unknown_outputs")
END = "logic bench complete"


class BenchError(Exception):
    pass


def run(command, folder, log_name, timeout=600):
    log_path = os.path.join(folder, log_name)
    with open(log_path, "w") as log:
        try:
            result = subprocess.run(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT, timeout=timeout)
        except subprocess.TimeoutExpired:
            raise BenchError(f"{command[0]} ran past {timeout} s, see {log_path}") from None
    with open(log_path) as log:
        text = log.read()
    if result.returncode != 0:
        tail = "\n".join(text.splitlines()[-20:])
        raise BenchError(f"{command[0]} exited with {result.returncode}, see {log_path}\n{tail}")
    return text


# synthesis

def synthesise(rtl, liberty, folder):
    # read_verilog keeps the module hierarchy and its keep_hierarchy attributes,
    # where read_slang elaborates everything into one module
    script = "\n".join([
        f"read_verilog -sv {rtl}",
        "hierarchy -check -top control",
        "synth -flatten -top control",
        f"abc -liberty {liberty}",
        "opt_clean",
        "setattr -mod -unset keep_hierarchy *",
        "flatten",
        "opt_clean -purge",
        "rename -enumerate",
        "stat",
        "write_json netlist.json",
    ])
    with open(os.path.join(folder, "synth.ys"), "w") as handle:
        handle.write(script + "\n")
    run(["yosys", "-q", "-l", "yosys.log", "-s", "synth.ys"], folder, "yosys.out")
    with open(os.path.join(folder, "netlist.json")) as handle:
        modules = json.load(handle).get("modules", {})
    if "control" not in modules:
        raise BenchError("the synthesised netlist has no module control")
    design = modules["control"]
    ports = design.get("ports", {})
    for port in PORTS:
        if port not in ports or len(ports[port]["bits"]) != 1:
            raise BenchError(f"the synthesised netlist lacks the one-bit port {port}")

    def name(bit):
        return f"1'b{bit}" if bit in ("0", "1", "x", "z") else f"net_{bit}"

    aliases = {port: name(ports[port]["bits"][0]) for port in PORTS}
    instances = []
    for label, cell in sorted(design.get("cells", {}).items()):
        if any(len(bits) != 1 for bits in cell["connections"].values()):
            raise BenchError(f"{cell['type']} has a pin wider than one bit")
        pins = {pin: name(bits[0]) for pin, bits in cell["connections"].items()}
        instances.append((re.sub(r"\W", "_", label).strip("_"), cell["type"], pins))
    return aliases, instances


# transistor netlist

def spice_lines(path):
    lines = []
    with open(path) as handle:
        for raw in handle:
            line = raw.split("$")[0].split(";")[0].rstrip().lower()
            if not line.strip() or line.lstrip().startswith("*"):
                continue
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)
    return lines


def subcircuits(path):
    found, current = {}, None
    for line in spice_lines(path):
        words = line.split()
        if words[0] == ".subckt":
            current = words[1]
            found[current] = ([word for word in words[2:] if "=" not in word], [])
        elif words[0] == ".ends":
            current = None
        elif current:
            found[current][1].append(words)
    return found


def pulled_down(devices):
    """Inputs that reach vss through NMOS whose gates sit on vdd."""
    edges = {}
    for words in devices:
        drain, gate, source = words[1:4]
        if gate != "vdd":
            raise BenchError(f"{words[0]}: a transistor in control that is no pull-down")
        edges.setdefault(drain, set()).add(source)
        edges.setdefault(source, set()).add(drain)
    pulled = set()
    for pin in INPUTS:
        seen, frontier = {pin}, [pin]
        while frontier:
            for neighbour in edges.get(frontier.pop(), ()):
                if neighbour not in seen:
                    seen.add(neighbour)
                    frontier.append(neighbour)
        if "vss" in seen:
            pulled.add(pin)
    return pulled


def net_name(node):
    return "net_" + re.sub(r"\W", lambda match: f"_{ord(match.group()):x}_", node)


def read_netlist(netlist, cell_spice):
    circuits = subcircuits(netlist)
    if "control" not in circuits:
        raise BenchError(f"{netlist} has no subcircuit control")
    ports, body = circuits["control"]
    if set(ports) != set(PORTS) | {"vdd", "vss"}:
        raise BenchError(f"control's ports in {netlist} are {' '.join(ports)}")
    library = subcircuits(cell_spice)
    library.update(circuits)
    rails = {"vdd": "1'b1", "vss": "1'b0"}
    instances, devices = [], []
    for words in body:
        if not words[0].startswith("x"):
            raise BenchError(f"{words[0]}: only subcircuit instances are read in control")
        nodes = [word for word in words[1:] if "=" not in word]
        kind = nodes.pop()
        if kind in ("sg13_hv_nmos", "sg13_lv_nmos"):
            devices.append(words)
            continue
        if not kind.startswith("sg13g2_") or kind not in library:
            raise BenchError(f"{words[0]}: {kind} is no standard cell of the kit")
        pins = library[kind][0]
        if len(pins) != len(nodes):
            raise BenchError(f"{words[0]}: {len(nodes)} nodes on {kind}, which has {len(pins)} pins")
        connections = {}
        for pin, node in zip(pins, nodes):
            if pin.upper() in ("VDD", "VSS"):
                if node != pin.lower():
                    raise BenchError(f"{words[0]}: {pin} on {node}")
                continue
            connections[pin.upper()] = rails.get(node, net_name(node))
        instances.append((re.sub(r"\W", "_", words[0]), kind, connections))
    pulled = pulled_down(devices)
    if pulled != PULLED_DOWN:
        raise BenchError(f"the netlist pulls down {', '.join(sorted(pulled)) or 'no input'}, "
                         f"where the bench models pull-downs on test and preset")
    return {port: net_name(port) for port in PORTS}, instances


# gate-level copies

def liberty_functions(liberty, cell_types):
    """Input pins, output pin and Verilog expression of each cell type, from the Liberty file."""
    with open(liberty) as handle:
        text = handle.read()
    starts = [(match.start(), match.group(1)) for match in re.finditer(r"\bcell\s*\(\s*\"?(\w+)\"?\s*\)", text)]
    functions = {}
    for index, (start, name) in enumerate(starts):
        if name not in cell_types:
            continue
        stop = starts[index + 1][0] if index + 1 < len(starts) else len(text)
        block = text[start:stop]
        pins = list(re.finditer(r"\bpin\s*\(\s*\"?(\w+)\"?\s*\)", block))
        inputs, outputs = [], []
        for number, pin in enumerate(pins):
            body = block[pin.end():pins[number + 1].start() if number + 1 < len(pins) else len(block)]
            direction = re.search(r"\bdirection\s*:\s*\"?(\w+)", body)
            function = re.search(r"\bfunction\s*:\s*\"([^\"]*)\"", body)
            if direction and direction.group(1) == "input":
                inputs.append(pin.group(1))
            elif direction and direction.group(1) == "output":
                if not function:
                    raise BenchError(f"{name}: output {pin.group(1)} has no function")
                outputs.append((pin.group(1), verilog_expression(function.group(1), name)))
        if len(outputs) != 1:
            raise BenchError(f"{name}: expected one output, found {len(outputs)}")
        functions[name] = (inputs, outputs[0])
    missing = set(cell_types) - set(functions)
    if missing:
        raise BenchError(f"cells not in the Liberty file: {', '.join(sorted(missing))}")
    return functions


def verilog_expression(function, cell):
    translation = {"!": "~", "*": "&", "+": "|", "^": "^", "(": "(", ")": ")"}
    pieces = []
    for token in re.findall(r"\w+|\S", function):
        if token in translation:
            pieces.append(translation[token])
        elif re.fullmatch(r"[A-Za-z]\w*", token):
            pieces.append(token)
        else:
            raise BenchError(f"{cell}: can't read the function {function!r}")
    return " ".join(pieces)


def cell_models(functions):
    lines = []
    for name, (inputs, (output, expression)) in sorted(functions.items()):
        lines.append(f"module {name} #(parameter integer RISE = 1, parameter integer FALL = 1) (")
        lines.append(",\n".join([f"  input wire {pin}" for pin in inputs] + [f"  output wire {output}"]))
        lines.append(");")
        lines.append(f"  assign #(RISE, FALL) {output} = {expression};")
        lines.append("endmodule")
        lines.append("")
    return "\n".join(lines)


def read_back(aliases, instances, functions):
    """Outputs that some cell reads, which is how the interlocks show in a netlist."""
    read = {signal for _, kind, pins in instances for pin, signal in pins.items() if pin in functions[kind][0]}
    return [port for port in OUTPUTS if aliases[port] in read]


def gate_module(name, aliases, instances, functions, seed):
    generator = random.Random(seed)
    nets = sorted({signal for _, _, pins in instances for signal in pins.values()} | set(aliases.values()))
    lines = [f"module {name} ("]
    lines.append(",\n".join(f"  {'input' if port in INPUTS else 'output'} wire {port}" for port in PORTS))
    lines.append(");")
    lines += [f"  wire {net};" for net in nets if net.startswith("net_")]
    for port in PORTS:
        if port in INPUTS:
            lines.append(f"  assign {aliases[port]} = {port};")
        else:
            lines.append(f"  assign {port} = {aliases[port]};")
    for label, kind, pins in instances:
        known = set(functions[kind][0]) | {functions[kind][1][0]}
        if set(pins) != known:
            raise BenchError(f"{label}: pins {' '.join(sorted(pins))} on {kind}, which has {' '.join(sorted(known))}")
        rise = generator.randint(*DELAY_PS)
        fall = generator.randint(*DELAY_PS)
        connections = ", ".join(f".{pin}({signal})" for pin, signal in sorted(pins.items()))
        lines.append(f"  {kind} #(.RISE({rise}), .FALL({fall})) cell_{label} ({connections});")
    lines.append("endmodule")
    lines.append("")
    return "\n".join(lines)


def write_copies(sources, liberty, folder, seeds):
    """Writes gates.v and gate_copies.svh, and returns the source of each copy, copy 0 being the RTL."""
    types = {kind for _, instances in sources.values() for _, kind, _ in instances}
    if not types:
        raise BenchError("no cells to simulate")
    unmapped = sorted(kind for kind in types if not kind.startswith("sg13g2_"))
    if unmapped:
        raise BenchError(f"cells left unmapped: {', '.join(unmapped)}")
    functions = liberty_functions(liberty, types)
    modules, instances, owners = ["`timescale 1ps / 1ps\n", cell_models(functions)], [], ["rtl"]
    for source, (aliases, cells) in sources.items():
        kinds = sorted({kind for _, kind, _ in cells})
        fed_back = read_back(aliases, cells, functions)
        print(f"{source}: {len(cells)} cells ({', '.join(kinds)}), "
              f"outputs read back by the gates: {' '.join(fed_back) or 'none'}")
        for seed in range(1, seeds + 1):
            copy = len(owners)
            name = f"control_{source}_{seed}"
            modules.append(gate_module(name, aliases, cells, functions, seed))
            pins = ", ".join(f".{port}({port if port in INPUTS else f'outputs[{10 * copy + OUTPUTS.index(port)}]'})"
                             for port in PORTS)
            instances.append(f"{name} {source}_{seed} ({pins});")
            owners.append(f"{source} seed {seed}")
    with open(os.path.join(folder, "gates.v"), "w") as handle:
        handle.write("\n".join(modules))
    with open(os.path.join(folder, "gate_copies.svh"), "w") as handle:
        handle.write("\n".join(instances) + "\n")
    return owners


# simulation

def simulate(rtl, bench, folder, copies):
    command = ["iverilog", "-g2012", "-o", "bench.vvp", "-I", folder,
               f"-DCOPIES={copies}", "-DGATE_COPIES", bench, rtl, "gates.v"]
    run(command, folder, "iverilog.log")
    return run(["vvp", "-n", "bench.vvp"], folder, "vvp.log")


def counts(output):
    lines = [line.strip() for line in output.splitlines()]
    if END not in lines:
        raise BenchError("the simulation did not reach its end")
    values = {}
    for line in lines:
        name, equals, value = line.partition("=")
        name = name.strip()
        if not equals or name not in COUNTS:
            continue
        if name in values:
            raise BenchError(f"{name} printed twice")
        if not re.fullmatch(r"\d+", value.strip()):
            raise BenchError(f"{name} is not a count: {value.strip()!r}")
        values[name] = int(value)
    missing = [name for name in COUNTS if name not in values]
    if missing:
        raise BenchError(f"the simulation printed no {', '.join(missing)}")
    return values


def measure(rtl, bench, netlist, liberty, cell_spice, folder, seeds=SEEDS):
    for path in (rtl, bench, netlist, liberty, cell_spice):
        if not os.path.isfile(path):
            raise BenchError(f"missing file {path}")
    if seeds < 1:
        raise BenchError("at least one seed of cell delays is needed")
    sources = {"synthesis": synthesise(rtl, liberty, folder), "netlist": read_netlist(netlist, cell_spice)}
    owners = write_copies(sources, liberty, folder, seeds)
    output = simulate(rtl, bench, folder, len(owners))
    for line in output.splitlines():
        if line.startswith(("overlap:", "mismatch:", "unknown:", "glitch:")):
            copy = re.match(r"\w+: copy (\d+)", line)
            owner = owners[int(copy.group(1))] if copy and int(copy.group(1)) < len(owners) else "?"
            print(f"{line} [{owner}]")
    values = counts(output)
    if values["copies"] != len(owners):
        raise BenchError(f"the bench ran {values['copies']} copies, not {len(owners)}")
    per_copy = {int(found[0]): [int(value) for value in found[1:]] for found in re.findall(
        r"(?m)^copy (\d+): (\d+) failures, (\d+) overlaps, (\d+) glitches, (\d+) unknown$", output)}
    if sorted(per_copy) != list(range(len(owners))):
        raise BenchError("the simulation did not print every copy's counts")
    for column, name in enumerate(FIGURES):
        if sum(found[column] for found in per_copy.values()) != values[name]:
            raise BenchError(f"the copies' {name.replace('_', ' ')} do not add up to the total")
    for source in ("rtl", *sources):
        totals = [sum(found[column] for copy, found in per_copy.items() if owners[copy].split()[0] == source)
                  for column in range(len(FIGURES))]
        print(f"{source}: {totals[0]} failures, {totals[1]} overlaps, {totals[2]} glitches, "
              f"{totals[3]} unknown outputs")
    print(f"{values['changes']} pin changes and {values['checks']} settled checks on each of {len(owners)} "
          f"copies: the RTL, and the synthesis and the netlist with cell delays of seeds 1 to {seeds}")
    return values


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    pdk = os.environ.get("PDK_ROOT", "")
    parser.add_argument("--rtl", default=os.path.join(ROOT, "rtl", "control.sv"))
    parser.add_argument("--bench", default=os.path.join(ROOT, "tests", "logic", "control_tb.sv"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST")
                        or os.path.join(ROOT, "spice", "control.spice"))
    parser.add_argument("--liberty", default=os.path.join(pdk, LIBERTY))
    parser.add_argument("--cell-spice", default=os.path.join(pdk, CELL_SPICE))
    parser.add_argument("--seeds", type=int, default=SEEDS, help="gate-level copies of each source")
    arguments = parser.parse_args()
    paths = [os.path.abspath(path) for path in (arguments.rtl, arguments.bench, arguments.netlist,
                                                arguments.liberty, arguments.cell_spice)]

    folder = os.environ.get("SIGNOFF_DIR")
    scratch = None
    if not folder:
        scratch = folder = tempfile.mkdtemp(prefix="logic_")
    folder = os.path.join(os.path.abspath(folder), "logic")
    os.makedirs(folder, exist_ok=True)
    try:
        values = measure(*paths, folder, arguments.seeds)
    except (BenchError, OSError, ValueError, KeyError) as error:
        sys.exit(f"logic: {error}")
    finally:
        if scratch:
            shutil.rmtree(scratch, ignore_errors=True)
    for name in FIGURES:
        print(f"{name} = {values[name]}")


if __name__ == "__main__":
    main()
