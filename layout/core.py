import math
import os
import sys
from itertools import product

import klayout.db as db

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path[:0] = [KIT, os.path.join(KIT, "pycell4klayout-api/source/python")]
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library

# devices
# Each device is drawn as one part per slot, of width w / len(slots), and the parts of a row
# are placed in slot order, so matched devices interleave (xinp and xinn run ABBA three times).
# A device with ng in the schematic gets one slot per finger.
DEVICES = [
    # instance      cell       w       l        row        slots
    ("xtail",       "nmos",    "2u",   "4u",    "input",   (0,)),
    ("xinp",        "nmos",    "30u",  "1u",    "input",   (1, 4, 5, 8, 9, 12)),
    ("xinn",        "nmos",    "30u",  "1u",    "input",   (2, 3, 6, 7, 10, 11)),
    ("xhold",       "nmos",    "0.5u", "0.5u",  "input",   (13,)),
    ("xholdsink",   "nmos",    "2u",   "4u",    "input",   (14,)),
    ("xloadp",      "pmos",    "20u",  "2u",    "load",    (0, 3, 4, 7)),
    ("xloadn",      "pmos",    "20u",  "2u",    "load",    (1, 2, 5, 6)),
    ("xsource",     "pmos",    "16u",  "4u",    "source",  (0, 1, 2, 3)),
    ("xpull",       "pmos",    "10u",  "0.5u",  "pull",    (0, 1)),
    ("xlockout",    "pmos",    "1u",   "0.5u",  "pull",    (2,)),
    ("xmirroroff",  "pmos",    "0.5u", "0.4u",  "pull",    (3,)),
    ("xsinkcopy",   "pmos",    "5u",   "2u",    "pull",    (4,)),
    ("xsink",       "nmos",    "7u",   "4u",    "pull",    (5, 6)),
    ("xsinkdiode",  "nmos",    "1u",   "4u",    "pull",    (7,)),
    ("xclamp",      "nmos",    "4u",   "1u",    "pull",    (8,)),
    ("xlead",       "pmosHV",  "1u",   "1u",    "match",   (0,)),
    ("xleak",       "nmosHV",  "1u",   "2u",    "match",   (1,)),
    ("xcancel",     "nmosHV",  "1u",   "2u",    "match",   (2,)),
    ("xcascode",    "pmosHV",  "4u",   "1u",    "match",   (3,)),
    ("xs1n",        "nmosHV",  "10u",  "0.45u", "match",   (4, 11)),
    ("xs1p",        "pmosHV",  "8u",   "0.4u",  "match",   (5, 10)),
    ("xcharge",     "pmosHV",  "4u",   "1u",    "match",   (6, 9)),
    ("xreplica",    "pmosHV",  "4u",   "1u",    "match",   (7, 8)),
    ("xcc",         "cmim",    "10u",  "10u",   "passive", (0,)),
    ("xrz",         "rhigh",   "0.5u", "456u",  "passive", (1,)),
]

# connections
# MOS: drain gate source bulk, cap_cmim: top bottom, rhigh: ends and bulk.
# The drain is drawn on the left. LVS takes drain and source as interchangeable, so xcancel lists
# its source first to put its hold pin at the right end of the leakage mirror.
# The comparator is flattened: its mirror is lead and its out is gate.
CONNECTIONS = {
    "xtail":       ("tail", "nbias", "vss", "vss"),
    "xinp":        ("lead", "vin", "tail", "vss"),
    "xinn":        ("first", "sense", "tail", "vss"),
    "xloadp":      ("lead", "lead", "vdd", "vdd"),
    "xloadn":      ("first", "lead", "vdd", "vdd"),
    "xclamp":      ("vdd", "gate", "first", "vss"),
    "xmirroroff":  ("lead", "s1b", "vdd", "vdd"),
    "xhold":       ("first", "s1", "holdsink", "vss"),
    "xholdsink":   ("holdsink", "nbias", "vss", "vss"),
    "xpull":       ("gate", "first", "vdd", "vdd"),
    "xsink":       ("gate", "sinkd", "vss", "vss"),
    "xsinkdiode":  ("sinkd", "sinkd", "vss", "vss"),
    "xsinkcopy":   ("sinkd", "lead", "vdd", "vdd"),
    "xcc":         ("first", "comp"),
    "xrz":         ("comp", "gate", "vss"),
    "xsource":     ("source", "pbias", "vdd", "vdd"),
    "xcharge":     ("hold", "gate", "source", "source"),
    "xreplica":    ("replica", "source", "source", "source"),
    "xlead":       ("lead", "gate", "vdd", "vdd"),
    "xcascode":    ("leak", "hold", "replica", "replica"),
    "xleak":       ("leak", "leak", "vss", "vss"),
    "xcancel":     ("vss", "leak", "hold", "vss"),
    "xlockout":    ("gate", "s1b", "vdd", "vdd"),
    "xs1n":        ("hold", "s1", "g", "vss"),
    "xs1p":        ("hold", "s1b", "g", "hold"),
}

# The second stage (pull) sits right under the match row, so gate leaves both through the one
# channel between them.
ROWS = ["source", "input", "load", "pull", "match", "passive"]
# devices whose parts must share one centroid
CENTROIDS = [("xinp", "xinn"), ("xloadp", "xloadn"), ("xcharge", "xreplica", "xs1n", "xs1p")]
MATCHED = {name for group in CENTROIDS for name in group}
PORTS = ["vdd", "vss", "vin", "sense", "hold", "g", "nbias", "pbias", "s1", "s1b"]
SUBSTRATE = "vss"

# shielding
# A step on any neighbour couples straight into these nets: hold and the leakage mirror (leak)
# are picoampere nodes that take milliseconds to recover, gate sets the charge current and lead
# carries its copy back into the comparator. Their tracks and spines run between quiet ones, and
# the drawing stops when any other metal comes closer than CLEARANCE.
SENSITIVE = ("hold", "gate", "leak", "first")
QUIET = ("vss", "vdd", "nbias")
HOLD = "hold"
# gate and lead must also move fast, so their shields stand one empty slot away, which cuts their
# wiring capacitance to about a third. With its shields right beside it gate carried 44 fF, and the
# crest release of the function testbench read +5.6 mV instead of -0.7 mV.
SPACED = ("gate", "lead")

# Each row sends its sensitive and quiet nets into the channel on one side and every other net into
# the channel on the other, so the drop of a signal never passes a sensitive track. Passives have
# pins on their lower side only.

# layers
ACTIV, POLY, CONT = (1, 0), (5, 0), (6, 0)
NWELL, THICK_OXIDE = (31, 0), (44, 0)
METAL1, METAL2, METAL3, METAL4, METAL5 = (8, 0), (10, 0), (30, 0), (50, 0), (67, 0)
VIA1, VIA2, VIA3, VIA4 = (19, 0), (29, 0), (49, 0), (66, 0)
TOP_VIA1, TOP_METAL1 = (125, 0), (126, 0)
METAL2_LABEL = (10, 25)
METAL_NAMES = {METAL1: "Metal1", METAL2: "Metal2", METAL3: "Metal3", METAL4: "Metal4", METAL5: "Metal5",
               TOP_METAL1: "TopMetal1"}

# rules used, in um
GRID = 0.005
PART_GAP = 0.8              # activ to activ inside a well or substrate group
GROUP_GAP = 3.2             # between groups: 0.62 well margins and 1.8 of NW.b1
WELL_MARGIN = 0.62
ROW_GAP = 2.4               # least space between row bodies
TRACK_PITCH, TRACK_WIDTH = 0.6, 0.3
TRACK_CLEARANCE = 0.65      # row body to the centre of its nearest track
SPINE_PITCH, SPINE_WIDTH = 0.8, 0.3
SPINE_MARGIN = 1.0
VIA, VIA_PAD, VIA_SPACE = 0.19, 0.5, 0.22
DROP = 0.16
TAP_WIDTH = 0.78
TAP_REACH = 18.0          # LU.a and LU.b allow 20
SEGMENT_LEAST = 5.0
SEGMENT_PITCH = "1.5u"
FACING = 0.6              # pins from both sides of a channel closer than this must not pass each other

# coupling rule
# Two metals closer than CLEARANCE couple. On the next metal layer up or down the 0.50 to 0.54 um
# of oxide counts towards it, so metal there must stay 0.59 to 0.62 um away in plan and a crossing
# is always too close, while a crossing two layers apart (1.5 um of oxide and more) never is.
CLEARANCE = 0.8
METALS = [METAL1, METAL2, METAL3, METAL4, METAL5, TOP_METAL1]
OXIDE_ABOVE = [0.50, 0.54, 0.54, 0.54, 0.85]     # kit's ITF stack, metal top to the next metal's bottom
THICKNESS = [0.42, 0.49, 0.49, 0.49, 0.49, 2.0]
# estimates from the kit's Magic extraction rules, in aF: sidewall per um over (spacing + offset),
# overlap per um2 and fringe per um of the next layer
SIDEWALL = {METAL1: (28.735, -0.057), METAL2: (40.981, -0.033), METAL3: (37.679, -0.045),
            METAL4: (49.526, 0.004), METAL5: (53.129, 0.021)}
OVERLAP, FRINGE = 67.225, 43.0


def snap(value):
    return round(value / GRID) * GRID


def microns(text):
    return float(text.rstrip("u"))


def vertical_gap(lower, upper):
    """Oxide between two metal layers, in um: zero for the same layer."""
    first, second = sorted((METALS.index(lower), METALS.index(upper)))
    return sum(OXIDE_ABOVE[first:second]) + sum(THICKNESS[first + 1:second])


class Pin:
    """A terminal's metal as a point: its net, x, and the lowest and highest y that a drop can leave from."""

    def __init__(self, net, x, bottom, top=None, part=None):
        self.net, self.x, self.bottom, self.top, self.part = net, x, bottom, top, part

    def moved(self, dx, dy):
        top = None if self.top is None else self.top + dy
        return Pin(self.net, self.x + dx, self.bottom + dy, top, self.part)


class Part:
    """A placed device piece or tap: its cell, its activ extent and its pins in its own frame."""

    def __init__(self, cell, width, height, pins, kind, well=None, thick=False, device=None):
        self.cell, self.width, self.height, self.pins = cell, width, height, pins
        self.kind, self.well, self.thick, self.device = kind, well, thick, device
        self.x = self.y = 0.0
        self.poly = None
        for pin in pins:
            pin.part = self

    @property
    def nets(self):
        return {pin.net for pin in self.pins}


class Block:
    """A row or the passives, drawn in a cell of its own: pins in that frame, and the body's lower and upper edges."""

    def __init__(self, name, cell, pins, lower, upper, parts=()):
        self.name, self.cell, self.pins, self.lower, self.upper, self.parts = name, cell, pins, lower, upper, parts
        self.offset = 0.0


class Blocked(Exception):
    pass


class Channel:
    """The tracks between two blocks: pins reaching down from the block above and up from the block below."""

    def __init__(self, name):
        self.name = name
        self.above, self.below = {}, {}
        self.tracks, self.ys = [], []

    @property
    def nets(self):
        return set(self.above) | set(self.below)

    def y(self, net, rising=False):
        """The track of a net nearest the side that a drop comes from, where a quiet net has several."""
        found = [y for other, y in zip(self.tracks, self.ys) if other == net]
        return found[-1] if rising else found[0]


def span(channel, net, spines):
    if net in QUIET:
        return -math.inf, math.inf
    xs = [x for x, _ in channel.above.get(net, []) + channel.below.get(net, [])]
    if not xs:
        return math.inf, -math.inf
    low, high = min(xs), max(xs)
    if spines.get(net) == "left":
        low = -math.inf
    elif spines.get(net) == "right":
        high = math.inf
    return low, high


def passing(drops, reach, net):
    """Drops inside a track's reach that belong to no device of that track's net."""
    low, high = reach
    margin = 0.25 + math.sqrt(CLEARANCE ** 2 - OXIDE_ABOVE[0] ** 2) + DROP / 2
    return [(x, part) for x, part in drops if low - margin <= x <= high + margin and net not in part.nets]


def order(channel, spines):
    """Tracks from the top of the channel down, with a quiet track on each side of every sensitive one."""
    nets = sorted(channel.nets)
    reach = {net: span(channel, net, spines) for net in nets}
    before = {net: set() for net in nets}

    # pins that face each other across the channel
    for upper in nets:
        for lower in nets:
            if upper == lower:
                continue
            facing = any(abs(x - other) < FACING for x, _ in channel.above.get(upper, [])
                         for other, _ in channel.below.get(lower, []))
            if facing:
                before[lower].add(upper)

    # drops that would pass a sensitive track, or a sensitive drop that would pass a signal's track
    for index, first in enumerate(nets):
        for second in nets[index + 1:]:
            if first in QUIET or second in QUIET or not {first, second} & set(SENSITIVE):
                continue
            over = passing(channel.above.get(second, []), reach[first], first) + \
                passing(channel.below.get(first, []), reach[second], second)
            under = passing(channel.above.get(first, []), reach[second], second) + \
                passing(channel.below.get(second, []), reach[first], first)
            if over and under:
                x, part = (over + under)[0]
                raise Blocked(f"{first} and {second} cross in the channel {channel.name} whichever runs above "
                              f"(at x = {x:.2f}, {part.device or part.kind})")
            if over:
                before[first].add(second)
            elif under:
                before[second].add(first)

    shield = QUIET[0]
    tracks, done, left = [], set(), set(nets)

    def take(net):
        tracks.append(net)
        done.add(net)
        left.discard(net)

    def quiet(ready):
        spare = [net for net in QUIET if net in ready]
        if spare:
            take(spare[0])
        else:
            tracks.append(shield)

    # a quiet track before and after every sensitive one, added where none is free
    while left:
        ready = {net for net in left if before[net] <= done}
        if not ready:
            raise Blocked(f"the channel {channel.name} has no order for {', '.join(sorted(left))}")
        last = tracks[-1] if tracks else None
        sensitive = [net for net in SENSITIVE if net in ready]
        if last in SENSITIVE:
            quiet(ready)
        elif sensitive:
            if last in QUIET:
                take(sensitive[0])
            else:
                quiet(ready)
        else:
            signals = sorted(net for net in ready if net not in QUIET)
            take(signals[0] if signals else sorted(ready)[0])
    if tracks and tracks[-1] in SENSITIVE:
        tracks.append(shield)
    slots = []
    for net in tracks:
        slots += [None, net, None] if net in SPACED else [net]
    return slots


def length(channel, net, spines, left, right):
    low, high = span(channel, net, spines)
    return min(high, right) - max(low, left) if high >= low else 0.0


def distribute(blocks, flips, unconnected):
    """Channels filled with each row's pins. In a flipped row the sensitive and quiet nets leave upwards and the rest downwards."""
    channels = [Channel(f"under {blocks[0].name}")]
    channels += [Channel(f"{below.name}/{above.name}") for below, above in zip(blocks, blocks[1:])]
    channels.append(Channel(f"over {blocks[-1].name}"))
    for net in unconnected:
        channels[0].above[net] = []
    rising = {}
    for index, (block, flip) in enumerate(zip(blocks, flips)):
        for net in sorted({pin.net for pin in block.pins}):
            pins = [pin for pin in block.pins if pin.net == net]
            guarded = net in SENSITIVE or net in QUIET
            up = guarded == flip and all(pin.top is not None for pin in pins)
            rising[block.name, net] = up
            side = channels[index + 1].below if up else channels[index].above
            side.setdefault(net, []).extend((pin.x, pin.part) for pin in pins)
    return channels, rising


def plan(blocks, left, right, unconnected):
    """Row sides, spine sides and track orders, the cheapest of every combination that can be shielded.

    A plan costs the length of its sensitive tracks, 10 um for each track slot and a tenth of the
    length of its signal tracks, because sensitive wiring is capacitance on nodes that must move fast
    or not at all.
    """
    best, failure, cache = None, None, {}
    flippable = [any(pin.top is not None for pin in block.pins) for block in blocks]
    for flips in product((False, True), repeat=len(blocks)):
        if any(flip and not movable for flip, movable in zip(flips, flippable)):
            continue
        channels, rising = distribute(blocks, flips, unconnected)
        where = {}
        for channel in channels:
            for net in channel.nets:
                where.setdefault(net, []).append(channel)
        shared = sorted(net for net, found in where.items() if len(found) > 1 and net not in QUIET)
        if len(shared) <= 10:
            choices = product(("left", "right"), repeat=len(shared))
        else:
            def nearer(net):
                xs = [x for channel in where[net] for x, _ in channel.above.get(net, []) + channel.below.get(net, [])]
                return "left" if sum(xs) / len(xs) < (left + right) / 2 else "right"
            choices = [tuple(nearer(net) for net in shared)]
        for choice in choices:
            spines = dict(zip(shared, choice))
            orders, cost = [], 0.0
            try:
                for index, channel in enumerate(channels):
                    key = (index, flips[max(index - 1, 0):index + 1],
                           tuple(sorted((net, side) for net, side in spines.items() if net in channel.nets)))
                    if key not in cache:
                        try:
                            cache[key] = order(channel, spines)
                        except Blocked as error:
                            cache[key] = error
                    if isinstance(cache[key], Blocked):
                        raise cache[key]
                    orders.append(cache[key])
            except Blocked as error:
                failure = failure or error
                continue
            for channel, tracks in zip(channels, orders):
                cost += 10.0 * len(tracks)
                for net in channel.nets:
                    if net in SENSITIVE:
                        cost += length(channel, net, spines, left, right)
                    elif net not in QUIET:
                        cost += 0.1 * length(channel, net, spines, left, right)
            if best is None or cost < best[0]:
                best = (cost, channels, spines, rising, orders)
    if best is None:
        raise SystemExit(f"no track order shields {', '.join(SENSITIVE)}: {failure}")
    _, channels, spines, rising, orders = best
    for channel, tracks in zip(channels, orders):
        channel.tracks = tracks
    return channels, spines, rising


def couplings(layout, cell, probes, columns):
    """Metal of a sensitive net closer than CLEARANCE to a net that is neither itself nor quiet.

    probes name the metal: (net, layer, x, y) on each net's own routing. columns are (device, nets,
    box) for each device part, inside which its own nets may meet on Metal1 at its pins. Returns the
    violations and the allowed meetings, each as (net, other, device, box, description, estimate in aF).
    """
    flat = db.Layout()
    flat.dbu = layout.dbu
    top = flat.create_cell(cell.name)
    top.copy_tree(cell)
    top.flatten(True)
    stack = [METAL1, VIA1, METAL2, VIA2, METAL3, VIA3, METAL4, VIA4, METAL5, TOP_VIA1, TOP_METAL1]
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(flat, top, []))
    regions = {layer: extractor.make_layer(flat.layer(*layer), f"layer{layer[0]}") for layer in stack}
    for layer in stack:
        extractor.connect(regions[layer])
    for lower, upper in zip(stack, stack[1:]):
        extractor.connect(regions[lower], regions[upper])
    extractor.extract_netlist()
    circuit = extractor.netlist().circuit_by_name(top.name)

    names, clusters = {}, {}
    for net, layer, x, y in probes:
        found = extractor.probe_net(regions[layer], db.DPoint(x, y))
        if found is None:
            raise SystemExit(f"no {METAL_NAMES[layer]} of {net} at ({x:.2f}, {y:.2f})")
        other = names.setdefault(found.cluster_id, net)
        if other != net:
            raise SystemExit(f"{net} and {other} are shorted at ({x:.2f}, {y:.2f})")
        if clusters.setdefault(net, found.cluster_id) != found.cluster_id:
            raise SystemExit(f"{net} is open: its metal at ({x:.2f}, {y:.2f}) is a piece of its own")

    metal = {}
    own = [(device, set(nets), box) for device, nets, box in columns]
    for net in circuit.each_net():
        name = names.get(net.cluster_id, f"island {net.cluster_id}")
        metal[name] = {layer: extractor.shapes_of_net(net, regions[layer], True) for layer in METALS}
        if name not in names.values():
            extent = db.Region()
            for shapes in metal[name].values():
                extent += shapes
            centre = extent.bbox().center().to_dtype(flat.dbu)
            for _, nets, box in own:
                if box.contains(centre):
                    nets.add(name)

    violations, allowed = [], []
    for net in SENSITIVE:
        if net not in metal:
            continue
        for other, shapes in metal.items():
            if other == net or other in QUIET or (other in SENSITIVE and SENSITIVE.index(other) < SENSITIVE.index(net)):
                continue
            for mine in METALS:
                for theirs in METALS:
                    gap = vertical_gap(mine, theirs)
                    if gap >= CLEARANCE or metal[net][mine].is_empty() or shapes[theirs].is_empty():
                        continue
                    reach = math.sqrt(CLEARANCE ** 2 - gap ** 2)
                    found = []
                    for pair in metal[net][mine].separation_check(shapes[theirs], round(reach / flat.dbu)).each():
                        distance = pair.distance() * flat.dbu
                        if mine != theirs and distance == 0:
                            continue
                        run = parallel_run(pair) * flat.dbu
                        if mine == theirs:
                            sidewall, offset = SIDEWALL.get(mine, (50.0, 0.0))
                            estimate = run * sidewall / max(distance + offset, 0.05)
                            what = f"{distance:.2f} um beside it on {METAL_NAMES[mine]}"
                        else:
                            estimate = run * FRINGE * gap / math.hypot(gap, distance)
                            what = f"{math.hypot(gap, distance):.2f} um from it, {METAL_NAMES[theirs]} to {METAL_NAMES[mine]}"
                        found.append((pair.bbox().to_dtype(flat.dbu), what, estimate))
                    if mine != theirs:
                        for polygon in (metal[net][mine] & shapes[theirs]).each():
                            box = polygon.bbox().to_dtype(flat.dbu)
                            estimate = OVERLAP * polygon.area() * flat.dbu ** 2 + FRINGE * polygon.perimeter() * flat.dbu / 2
                            found.append((box, f"crossing {METAL_NAMES[theirs]} over or under {METAL_NAMES[mine]}", estimate))
                    for box, what, estimate in found:
                        device = None
                        if METAL1 in (mine, theirs):
                            device = next((name for name, nets, column in own
                                           if {net, other} <= nets and column.contains(box.center())), None)
                        entry = (net, other, device, box, what, estimate)
                        (allowed if device else violations).append(entry)
    return violations, allowed


def parallel_run(pair):
    """Length over which the two edges of a pair face each other, in database units."""
    first, second = pair.first, pair.second
    if first.dy() == 0 and second.dy() == 0:
        low = max(min(first.x1, first.x2), min(second.x1, second.x2))
        high = min(max(first.x1, first.x2), max(second.x1, second.x2))
    elif first.dx() == 0 and second.dx() == 0:
        low = max(min(first.y1, first.y2), min(second.y1, second.y2))
        high = min(max(first.y1, first.y2), max(second.y1, second.y2))
    else:
        return 0
    return max(high - low, 0)


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("core")
        self.channels, self.probes = [], []
        self.sides, self.rising, self.columns = {}, {}, {}

    def box(self, cell, layer, left, bottom, right, top):
        cell.shapes(self.layout.layer(*layer)).insert(db.DBox(snap(left), snap(bottom), snap(right), snap(top)))

    def square(self, cell, layer, x, y, size):
        self.box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def place(self, parent, child, x, y):
        parent.insert(db.DCellInstArray(child.cell_index(), db.DTrans(snap(x), snap(y))))

    def wrapped(self, name, pcell, **params):
        """A kit PCell inside a cell of our own, so that added shapes never touch the shared variant."""
        variant = self.layout.create_cell(pcell, "SG13_dev", params)
        if variant is None:
            raise SystemExit(f"the kit's library has no PCell {pcell}")
        cell = self.layout.create_cell(name)
        self.place(cell, variant, 0, 0)
        return cell

    def shapes(self, cell, layer):
        region = db.Region(cell.begin_shapes_rec(self.layout.layer(*layer))).merged()
        return [polygon.bbox().to_dtype(self.layout.dbu) for polygon in region.each()]

    # parts

    def transistor(self, name, pcell, w, l, parts, index):
        """One finger, its gate contacted later above or below the channel. Pins: drain on the left, gate, source on the right."""
        drain, gate, source, bulk = CONNECTIONS[name]
        kind = "p" if pcell.startswith("pmos") else "n"
        if kind == "n" and bulk != SUBSTRATE:
            raise SystemExit(f"{name}: an NMOS with its bulk off {SUBSTRATE} needs an isolated well")
        width = snap(microns(w) / parts)
        cell = self.wrapped(f"{name}_{index}", pcell, w=f"{width:.3f}u", l=l, ng="1")
        body = max(self.shapes(cell, ACTIV), key=lambda box: box.area())
        strips = sorted(self.shapes(cell, METAL1), key=lambda box: box.left)
        poly = self.shapes(cell, POLY)[0]
        if len(strips) != 2 or poly.width() < 0.4 - 1e-6:
            raise SystemExit(f"{name}: only single fingers with l of 0.4 um or more are drawn")

        height = body.height()
        pins = [Pin(drain, strips[0].center().x, 0.0, height), Pin(gate, poly.center().x, -0.46, height + 0.46),
                Pin(source, strips[1].center().x, 0.0, height)]
        part = Part(cell, body.width(), height, pins, kind, bulk if kind == "p" else None, pcell.endswith("HV"), name)
        part.poly = poly
        return part

    def contact(self, part, up):
        x, poly = part.poly.center().x, part.poly
        if up:
            edge = part.height
            self.box(part.cell, POLY, poly.left, poly.top, poly.right, edge + 0.48)
            self.box(part.cell, CONT, x - 0.08, edge + 0.25, x + 0.08, edge + 0.41)
            self.box(part.cell, METAL1, x - 0.08, edge + 0.20, x + 0.08, edge + 0.46)
        else:
            self.box(part.cell, POLY, poly.left, -0.48, poly.right, poly.bottom)
            self.box(part.cell, CONT, x - 0.08, -0.41, x + 0.08, -0.25)
            self.box(part.cell, METAL1, x - 0.08, -0.46, x + 0.08, -0.20)

    def ntap(self, net, height):
        """Hand-drawn, because the kit's ntap1 adds nBuLay and its spacing rules would widen every gap."""
        cell = self.layout.create_cell("ntap")
        self.box(cell, ACTIV, 0, 0, TAP_WIDTH, height)
        count = int((height - 0.3) / 0.36) + 1
        first = (height - (count - 1) * 0.36) / 2
        for n in range(count):
            self.square(cell, CONT, TAP_WIDTH / 2, first + n * 0.36, 0.16)
        bottom, top = first - 0.13, first + (count - 1) * 0.36 + 0.13
        self.box(cell, METAL1, TAP_WIDTH / 2 - 0.13, bottom, TAP_WIDTH / 2 + 0.13, top)
        return Part(cell, TAP_WIDTH, height, [Pin(net, TAP_WIDTH / 2, bottom, top)], "ntap", net)

    def ptap(self, height):
        cell = self.wrapped("ptap", "ptap1", w=f"{TAP_WIDTH:.2f}u", l=f"{height:.3f}u")
        metal = self.shapes(cell, METAL1)[0]
        return Part(cell, TAP_WIDTH, height, [Pin(SUBSTRATE, metal.center().x, metal.bottom, metal.top)], "ptap")

    # blocks

    def row(self, name, parts):
        """Groups of one well net, or of the substrate, side by side with a tap at each end of each group.

        Matched parts are centred in the row, so that their centroids also meet in y. The others sit
        on its lower edge, which keeps their drops to the channel below short.
        """
        cell = self.layout.create_cell(f"row_{name}")
        hv = any(part.thick for part in parts)
        height = max(part.height for part in parts)
        groups = []
        for part in parts:
            key = (part.kind, part.well)
            if groups and groups[-1][0] == key:
                groups[-1][1].append(part)
            else:
                groups.append((key, [part]))

        placed, x = [], 0.0
        for (kind, well), members in groups:
            tap = (lambda: self.ntap(well, height)) if kind == "p" else (lambda: self.ptap(height))
            line = [tap(), *members, tap()]
            if sum(part.width + PART_GAP for part in line) > 2 * TAP_REACH:
                # a middle tap goes between the two central matched parts, so it keeps their centroid
                matched = [n for n, part in enumerate(line) if part.device in MATCHED]
                line.insert(matched[len(matched) // 2] if matched else len(line) // 2, tap())
            start = x
            for part in line:
                part.x, part.y = x, snap((height - part.height) / 2) if part.device in MATCHED else 0.0
                x = snap(x + part.width + PART_GAP)
            end = x - PART_GAP
            taps = [part for part in line if part.kind in ("ntap", "ptap")]
            for part in members:
                reach = min(max(abs(tap.x - part.x - part.width), abs(tap.x + tap.width - part.x)) for tap in taps)
                if reach > TAP_REACH:
                    raise SystemExit(f"row {name}: a device lies {reach:.1f} um from its nearest tap (LU.a, LU.b)")
            if kind == "p":
                self.box(cell, NWELL, start - WELL_MARGIN, -WELL_MARGIN, end + WELL_MARGIN, height + WELL_MARGIN)
            placed += line
            x = snap(end + GROUP_GAP)

        for part in placed:
            self.place(cell, part.cell, part.x, part.y)
        lower, upper, right = -WELL_MARGIN, height + WELL_MARGIN, x - GROUP_GAP + WELL_MARGIN
        if hv:
            lower, upper = lower - 0.3, upper + 0.3
            self.box(cell, THICK_OXIDE, -WELL_MARGIN - 0.3, lower, right + 0.3, upper)
        pins = [pin.moved(part.x, part.y) for part in placed for pin in part.pins]
        return Block(name, cell, pins, lower, upper, placed)

    def passives(self, devices, width):
        """Capacitors and resistors side by side, with their pins below them, within the given width where they can be."""
        cell = self.layout.create_cell("row_passive")
        parts, x = [], 0.0
        for name, pcell, w, l in devices:
            child, own = self.capacitor(name, w, l) if pcell == "cmim" else self.resistor(name, w, l, width - x)
            box = child.dbbox()
            dx, dy = snap(x - box.left), snap(-box.bottom)
            self.place(cell, child, dx, dy)
            part = Part(child, box.width(), box.height(), [Pin(net, px, py) for net, px, py in own], "passive", device=name)
            part.x, part.y = dx + box.left, 0.0
            parts.append((part, dx, dy))
            x = box.right + dx + 3.0
        box = cell.dbbox()
        pins = [pin.moved(dx, dy) for part, dx, dy in parts for pin in part.pins]
        return Block("passive", cell, pins, box.bottom - 0.3, box.top + 0.3, [part for part, _, _ in parts])

    def capacitor(self, name, w, l):
        """cap_cmim with both plates brought down to Metal1 pads below it."""
        top_net, bottom_net = CONNECTIONS[name]
        cell = self.wrapped(name, "cmim", w=w, l=l)
        plate = self.shapes(cell, METAL5)[0]
        base = plate.bottom

        # bottom plate: a Metal5 tab and a via stack
        self.box(cell, METAL5, 1.0, base - 2.0, 2.0, base)
        self.stack(cell, 1.5, base - 1.5)

        # top plate: a TopMetal1 tab down to a TopVia1 on a Metal5 island of its own
        self.box(cell, TOP_METAL1, 4.0, base - 3.8, 6.0, 1.0)
        self.square(cell, TOP_VIA1, 5.0, base - 3.0, 0.42)
        self.box(cell, METAL5, 4.5, base - 3.6, 7.0, base - 2.4)
        self.stack(cell, 6.5, base - 3.0)
        return cell, [(top_net, 6.5, base - 3.0 - VIA_PAD / 2), (bottom_net, 1.5, base - 1.5 - VIA_PAD / 2)]

    def resistor(self, name, w, l, room):
        """rhigh folded into an even number of series segments, so that both ends are at the bottom."""
        first, second, bulk = CONNECTIONS[name]
        if bulk != SUBSTRATE:
            raise SystemExit(f"{name}: rhigh sits on the substrate, so its bulk must be {SUBSTRATE}")
        total = microns(l)
        segments = 2 * int(room / microns(SEGMENT_PITCH) / 2)
        segments = max(2, min(segments, 2 * int(total / SEGMENT_LEAST / 2)))
        cell = self.wrapped(name, "rhigh", w=w, l=f"{snap(total / segments):.3f}u", NumberOfSegments=segments,
                            SegmentConnection="Serial", SegmentSpacing=SEGMENT_PITCH)
        heads = sorted((box for box in self.shapes(cell, METAL1) if box.bottom < 0 and box.width() < 1.0), key=lambda box: box.left)
        if len(heads) != 2:
            raise SystemExit(f"{name}: both ends of rhigh should be at the bottom")
        return cell, [(first, heads[0].center().x, heads[0].bottom), (second, heads[1].center().x, heads[1].bottom)]

    def stack(self, cell, x, y):
        """Vias from Metal5 down to Metal1 at one point."""
        for metal in (METAL1, METAL2, METAL3, METAL4, METAL5):
            self.square(cell, metal, x, y, VIA_PAD)
        for via in (VIA1, VIA2, VIA3, VIA4):
            self.square(cell, via, x, y, VIA)

    # routing

    def stacked(self, blocks):
        """Blocks placed bottom up, each channel as tall as its tracks."""
        y = 0.0
        for index, channel in enumerate(self.channels):
            count = len(channel.tracks)
            if index == 0:
                bottom = 0.0
            else:
                below = blocks[index - 1]
                bottom = below.offset + below.upper + (TRACK_CLEARANCE if count else ROW_GAP)
            channel.ys = [snap(bottom + (count - 1 - n) * TRACK_PITCH) for n in range(count)]
            y = bottom + (count - 1) * TRACK_PITCH + TRACK_CLEARANCE if count else bottom
            if index < len(blocks):
                block = blocks[index]
                block.offset = snap(y - block.lower)
                self.place(self.top, block.cell, 0, block.offset)

    def drops(self, blocks):
        """A Metal1 drop and a Via1 from every pin to its net's track.

        Drops from both sides that land on one track within a via spacing of each other share one
        Via1, and a Metal1 pad joins them (V1.a, V1.b).
        """
        vias = {}
        for index, block in enumerate(blocks):
            for pin in block.pins:
                up = pin.top is not None and self.rising[block.name, pin.net]
                channel = self.channels[index + 1] if up else self.channels[index]
                y = channel.y(pin.net, rising=up)
                start = block.offset + (pin.top if up else pin.bottom)
                reach = y + VIA / 2 + 0.05 if up else y - VIA / 2 - 0.05
                self.box(self.top, METAL1, pin.x - DROP / 2, min(start, reach), pin.x + DROP / 2, max(start, reach))
                placed = vias.setdefault(y, [])
                near = next((x for x in placed if abs(x - pin.x) < VIA + VIA_SPACE), None)
                x = pin.x if near is None else near
                self.box(self.top, METAL1, min(x, pin.x) - VIA / 2 - 0.01, y - VIA / 2 - 0.05,
                         max(x, pin.x) + VIA / 2 + 0.01, y + VIA / 2 + 0.05)
                if near is None:
                    self.square(self.top, VIA1, pin.x, y, VIA)
                    placed.append(pin.x)

    def arrange_spines(self, left, right):
        """Spine columns on each side, from the core outwards: each sensitive spine between quiet ones."""
        counts = {}
        for channel in self.channels:
            for net in filter(None, channel.tracks):
                counts[net] = counts.get(net, 0) + 1
        quiet = [net for net in QUIET if counts.get(net, 0) > 1]
        columns = {}
        for side in ("left", "right"):
            sensitive = [net for net in SENSITIVE if self.sides.get(net) == side]
            signals = sorted(net for net, chosen in self.sides.items() if chosen == side and net not in SENSITIVE)
            nets = []
            if sensitive:
                if not quiet:
                    raise SystemExit(f"no quiet net has tracks in two channels to shield the spines of {', '.join(sensitive)}")
                for n, net in enumerate(sensitive):
                    nets += [quiet[n % len(quiet)], net]
                nets.append(quiet[len(sensitive) % len(quiet)])
            if side == "right":
                nets += [net for net in quiet if net not in nets]
            nets += signals
            sign = -1 if side == "left" else 1
            x, placed = (left - SPINE_MARGIN if side == "left" else right + SPINE_MARGIN), []
            for n, net in enumerate(nets):
                if n:
                    x += sign * SPINE_PITCH * (2 if net in SPACED or nets[n - 1] in SPACED else 1)
                placed.append((net, snap(x)))
            columns[side] = placed
        return columns

    def route(self, left, right):
        """Metal2 tracks, Metal4 spines and their via stacks. Quiet tracks run the full width, past every spine."""
        columns = self.arrange_spines(left, right)
        xs = [x for side in columns.values() for _, x in side]
        low, high = min(xs + [left]) - 0.25, max(xs + [right]) + 0.25
        ys = [y for channel in self.channels for y in channel.ys]
        self.columns = columns

        for channel in self.channels:
            for net, y in zip(channel.tracks, channel.ys):
                if net is None:
                    continue
                pins = [x for x, _ in channel.above.get(net, []) + channel.below.get(net, [])]
                spines = [x for side in columns.values() for other, x in side if other == net]
                if net in QUIET:
                    start, end = low, high
                elif net in self.sides:
                    start, end = min(pins + spines) - 0.25, max(pins + spines) + 0.25
                else:
                    start = min(pins, default=left) - 0.25
                    end = max(max(pins, default=left + 1.5) + 0.25, start + 1.0)
                self.box(self.top, METAL2, start, y - TRACK_WIDTH / 2, end, y + TRACK_WIDTH / 2)
                self.probes.append((net, METAL2, (start + end) / 2, y))
                for x in spines:
                    self.square(self.top, VIA2, x, y, VIA)
                    self.box(self.top, METAL3, x - VIA_PAD / 2, y - TRACK_WIDTH / 2, x + VIA_PAD / 2, y + TRACK_WIDTH / 2)
                    self.square(self.top, VIA3, x, y, VIA)

        for side in columns.values():
            for net, x in side:
                own = [y for channel in self.channels for other, y in zip(channel.tracks, channel.ys) if other == net]
                bottom, top = (min(ys), max(ys)) if net in QUIET else (min(own), max(own))
                self.box(self.top, METAL4, x - SPINE_WIDTH / 2, bottom - 0.25, x + SPINE_WIDTH / 2, top + 0.25)
                self.probes.append((net, METAL4, x, (bottom + top) / 2))

    def labels(self):
        for net in PORTS:
            found = [(channel, y) for channel in self.channels for other, y in zip(channel.tracks, channel.ys) if other == net]
            if not found:
                raise SystemExit(f"port {net} has no track")
            channel, y = found[0]
            pins = [x for x, _ in channel.above.get(net, []) + channel.below.get(net, [])]
            x = min(pins) if pins else 0.0
            self.top.shapes(self.layout.layer(*METAL2_LABEL)).insert(db.DText(net, snap(x), snap(y)))

    # checks

    def check(self, blocks):
        """Stops on any coupling into a sensitive net and returns the allowed ones at device pins."""
        columns = []
        for index, block in enumerate(blocks):
            lower = self.channels[index].ys
            upper = self.channels[index + 1].ys
            bottom = min(lower) - 0.5 if lower else block.offset + block.lower
            top = max(upper) + 0.5 if upper else block.offset + block.upper
            for part in block.parts:
                if part.device:
                    box = db.DBox(part.x - 0.05, bottom, part.x + part.width + 0.05, top)
                    columns.append((part.device, part.nets, box))
        violations, allowed = couplings(self.layout, self.top, self.probes, columns)
        if violations:
            lines = [f"{net}: {other} {what} at ({box.center().x:.2f}, {box.center().y:.2f})"
                     for net, other, _, box, what, _ in violations[:12]]
            more = f"\n  and {len(violations) - 12} more" if len(violations) > 12 else ""
            raise SystemExit(f"{len(violations)} couplings into {', '.join(SENSITIVE)} closer than {CLEARANCE} um:\n  "
                             + "\n  ".join(lines) + more)
        return allowed

    def hold_wells(self, blocks):
        """The n-wells whose taps are on hold: their count and drawn area in um2."""
        wells = db.Region(self.top.begin_shapes_rec(self.layout.layer(*NWELL))).merged()
        taps = [db.DPoint(part.x + part.width / 2, block.offset + part.y + part.height / 2)
                for block in blocks for part in block.parts if part.kind == "ntap" and part.well == HOLD]
        found = [polygon for polygon in wells.each()
                 if any(polygon.inside(tap.to_itype(self.layout.dbu)) for tap in taps)]
        return len(found), sum(polygon.area() for polygon in found) * self.layout.dbu ** 2


def build():
    drawing = Drawing()
    members = {name: [] for name in ROWS}
    for name, pcell, w, l, row, slots in DEVICES:
        for index, slot in enumerate(slots):
            members[row].append((slot, index, name, pcell, w, l, len(slots)))

    blocks = {}
    for row in ROWS:
        parts = sorted(members[row])
        if row != "passive":
            devices = [drawing.transistor(name, pcell, w, l, count, index) for _, index, name, pcell, w, l, count in parts]
            blocks[row] = drawing.row(row, devices)
    width = max(block.cell.dbbox().right for block in blocks.values())
    blocks["passive"] = drawing.passives([(name, pcell, w, l) for _, _, name, pcell, w, l, _ in sorted(members["passive"])], width)
    blocks = [blocks[row] for row in ROWS]

    # sides, spines and track orders
    left = min(block.cell.dbbox().left for block in blocks)
    right = max(block.cell.dbbox().right for block in blocks)
    unconnected = [net for net in PORTS if not any(net in nets for nets in CONNECTIONS.values())]
    drawing.channels, drawing.sides, drawing.rising = plan(blocks, left, right, unconnected)
    for block in blocks:
        for part in block.parts:
            if part.poly is not None:
                gate = part.pins[1].net
                drawing.contact(part, drawing.rising[block.name, gate])

    drawing.stacked(blocks)
    drawing.drops(blocks)
    drawing.route(left, right)

    # common centroids
    centres = {}
    for block in blocks:
        for part in block.parts:
            if part.device and part.kind != "passive":
                centre = (part.x + part.width / 2, block.offset + part.y + part.height / 2)
                centres.setdefault(part.device, []).append(centre)
    for group in CENTROIDS:
        points = [tuple(sum(axis) / len(centres[name]) for axis in zip(*centres[name])) for name in group]
        if max(math.dist(point, points[0]) for point in points) > 0.01:
            raise SystemExit(f"centroids of {', '.join(group)} differ: " + ", ".join(f"({x:.3f}, {y:.3f})" for x, y in points))

    drawing.labels()
    drawing.allowed = drawing.check(blocks)
    drawing.wells = drawing.hold_wells(blocks)
    return drawing


def summary(drawing):
    lines = [f"shielding: {', '.join(SENSITIVE)} between {', '.join(QUIET)}; no other metal within {CLEARANCE} um, "
             f"the oxide to the next metal layer counted"]
    for channel in drawing.channels:
        if channel.tracks:
            lines.append(f"  channel {channel.name}: {' '.join(net or '-' for net in channel.tracks)}")
    for side, columns in drawing.columns.items():
        if columns:
            lines.append(f"  spines {side}, outwards: {' '.join(net for net, _ in columns)}")
    meetings = {}
    for net, other, device, _, _, estimate in drawing.allowed:
        pairs = meetings.setdefault(device, {})
        pairs[net, other] = pairs.get((net, other), 0.0) + estimate
    lines.append(f"  at their own pins, {len(drawing.allowed)} places in {len(meetings)} devices (aF):")
    for device, pairs in sorted(meetings.items()):
        lines.append(f"    {device}: " + ", ".join(f"{net}-{other} {total:.0f}" if total >= 1 else f"{net}-{other} <1"
                                             for (net, other), total in sorted(pairs.items())))
    count, area = drawing.wells
    lines.append(f"n-well on {HOLD}: {count} wells, {area:.1f} um2")
    return "\n".join(lines)


if __name__ == "__main__":
    out = sys.argv[1] if len(sys.argv) > 1 else "build/gds/core.gds"
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    drawing = build()
    options = db.SaveLayoutOptions()
    options.write_context_info = False
    drawing.layout.write(out, options)
    print(summary(drawing))
    box = drawing.top.dbbox()
    print(f"{out}: {box.width():.2f} x {box.height():.2f} um, {box.width() * box.height():.0f} um2")
