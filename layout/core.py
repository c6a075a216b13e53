import math
import os
import sys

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
    ("xsink",       "nmos",    "2u",   "4u",    "input",   (13,)),
    ("xclamp",      "nmos",    "1u",   "2u",    "input",   (14,)),
    ("xloadp",      "pmos",    "20u",  "2u",    "load",    (0, 3, 4, 7)),
    ("xloadn",      "pmos",    "20u",  "2u",    "load",    (1, 2, 5, 6)),
    ("xpull",       "pmos",    "80u",  "1u",    "pull",    tuple(range(16))),
    ("xsource",     "pmos",    "40u",  "4u",    "source",  (0, 1, 2, 3)),
    ("xlockout",    "pmos",    "1u",   "0.5u",  "source",  (4,)),
    ("xlead",       "pmosHV",  "1u",   "1u",    "match",   (0,)),
    ("xleak",       "nmosHV",  "1u",   "2u",    "match",   (1,)),
    ("xcancel",     "nmosHV",  "1u",   "2u",    "match",   (2,)),
    ("xs1n",        "nmosHV",  "10u",  "0.45u", "match",   (3, 11)),
    ("xs1p",        "pmosHV",  "8u",   "0.4u",  "match",   (4, 10)),
    ("xcharge",     "pmosHV",  "4u",   "1u",    "match",   (5, 9)),
    ("xreplica",    "pmosHV",  "4u",   "1u",    "match",   (6, 8)),
    ("xcascode",    "pmosHV",  "4u",   "1u",    "match",   (7,)),
    ("xcc",         "cmim",    "14u",  "14u",   "passive", (0,)),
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
    "xpull":       ("gate", "first", "vdd", "vdd"),
    "xsink":       ("gate", "nbias", "vss", "vss"),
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

ROWS = ["input", "load", "pull", "source", "match", "passive"]
# devices whose parts must share one centroid
CENTROIDS = [("xinp", "xinn"), ("xloadp", "xloadn"), ("xcharge", "xreplica", "xs1n", "xs1p")]
MATCHED = {name for group in CENTROIDS for name in group}
PORTS = ["vdd", "vss", "vin", "sense", "hold", "g", "nbias", "pbias", "s1", "s1b"]
SUBSTRATE = "vss"

# The hold node must see almost no wiring capacitance to the leakage mirror (replica, leak) or
# to gate, because a 0.3 V step on hold kicks those picoampere nodes and the mirror then takes
# milliseconds to recover. Quiet tracks run on both sides of hold's track. Replica's track runs
# above it, since the replica's pins all lie between the two charge parts and only the cascode's
# gate drop then crosses it. xlead, xleak and xcancel sit at the left end of the match row, so
# none of their drops crosses hold's track.
HOLD = "hold"
ABOVE_HOLD = ("replica",)
QUIET = ("vss", "vdd", "nbias")

# layers
ACTIV, POLY, CONT = (1, 0), (5, 0), (6, 0)
NWELL, THICK_OXIDE = (31, 0), (44, 0)
METAL1, METAL2, METAL3, METAL4, METAL5 = (8, 0), (10, 0), (30, 0), (50, 0), (67, 0)
VIA1, VIA2, VIA3, VIA4 = (19, 0), (29, 0), (49, 0), (66, 0)
TOP_VIA1, TOP_METAL1 = (125, 0), (126, 0)
METAL2_LABEL = (10, 25)

# rules used, in um
GRID = 0.005
PART_GAP = 0.8              # activ to activ inside a well or substrate group
GROUP_GAP = 3.2             # between groups: 0.62 well margins and 1.8 of NW.b1
WELL_MARGIN = 0.62
ROW_GAP = 2.4               # least space between row bodies
TRACK_PITCH, TRACK_WIDTH = 0.6, 0.3
SPINE_PITCH, SPINE_WIDTH = 0.8, 0.3
VIA, VIA_PAD = 0.19, 0.5
DROP = 0.16
TAP_WIDTH = 0.78
TAP_REACH = 18.0          # LU.a and LU.b allow 20
SEGMENT_LEAST = 5.0
SEGMENT_PITCH = "1.5u"


def snap(value):
    return round(value / GRID) * GRID


def microns(text):
    return float(text.rstrip("u"))


def shielded(nets):
    """Track order from the block outwards: nets above hold, a quiet net, hold, a quiet net, the rest by name."""
    if HOLD not in nets:
        return sorted(nets)
    above = sorted(set(nets) & set(ABOVE_HOLD))
    rest = sorted(set(nets) - {HOLD} - set(above))
    quiet = [net for net in QUIET if net in rest][:2]
    if len(quiet) < 1 + bool(above):
        raise SystemExit(f"too few quiet nets to put beside {HOLD} among {', '.join(sorted(nets))}")
    for net in quiet:
        rest.remove(net)
    if above:
        return [*above, quiet[0], HOLD, *quiet[1:], *rest]
    return [HOLD, *quiet, *rest]


class Part:
    """A placed device piece or tap: its cell, its activ extent and its pins as (net, x, y) in its own frame."""

    def __init__(self, cell, width, height, pins, kind, well=None, thick=False, device=None):
        self.cell, self.width, self.height, self.pins = cell, width, height, pins
        self.kind, self.well, self.thick, self.device = kind, well, thick, device
        self.x = self.y = 0.0


class Block:
    """A row or the passives, drawn in a cell of its own: pins in that frame, and the body's lower and upper edges."""

    def __init__(self, cell, pins, lower, upper, parts=()):
        self.cell, self.pins, self.lower, self.upper, self.parts = cell, pins, lower, upper, parts


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("core")
        self.tracks = {}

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
        """One finger with its gate contacted below the channel. Pins: drain on the left, gate, source on the right."""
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

        # gate contact
        x = poly.center().x
        self.box(cell, POLY, poly.left, -0.48, poly.right, poly.bottom)
        self.box(cell, CONT, x - 0.08, -0.41, x + 0.08, -0.25)
        self.box(cell, METAL1, x - 0.08, -0.46, x + 0.08, -0.20)

        pins = [(drain, strips[0].center().x, 0.0), (gate, x, -0.46), (source, strips[1].center().x, 0.0)]
        return Part(cell, body.width(), body.height(), pins, kind, bulk if kind == "p" else None, pcell.endswith("HV"), name)

    def ntap(self, net, height):
        """Hand-drawn, because the kit's ntap1 adds nBuLay and its spacing rules would widen every gap."""
        cell = self.layout.create_cell("ntap")
        self.box(cell, ACTIV, 0, 0, TAP_WIDTH, height)
        count = int((height - 0.3) / 0.36) + 1
        first = (height - (count - 1) * 0.36) / 2
        for n in range(count):
            self.square(cell, CONT, TAP_WIDTH / 2, first + n * 0.36, 0.16)
        bottom = first - 0.13
        self.box(cell, METAL1, TAP_WIDTH / 2 - 0.13, bottom, TAP_WIDTH / 2 + 0.13, first + (count - 1) * 0.36 + 0.13)
        return Part(cell, TAP_WIDTH, height, [(net, TAP_WIDTH / 2, bottom)], "ntap", net)

    def ptap(self, height):
        cell = self.wrapped("ptap", "ptap1", w=f"{TAP_WIDTH:.2f}u", l=f"{height:.3f}u")
        metal = self.shapes(cell, METAL1)[0]
        return Part(cell, TAP_WIDTH, height, [(SUBSTRATE, metal.center().x, metal.bottom)], "ptap")

    # blocks

    def row(self, name, parts):
        """Groups of one well net, or of the substrate, side by side with a tap at each end of each group.

        Matched parts are centred in the row, so that their centroids also meet in y. The others sit
        on its lower edge, which keeps their drops to the channel short.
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
                line.insert(len(line) // 2, tap())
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
        pins = [(net, part.x + px, part.y + py) for part in placed for net, px, py in part.pins]
        return Block(cell, pins, lower, upper, placed)

    def passives(self, devices, width):
        """Capacitors and resistors side by side, with their pins below them, within the given width where they can be."""
        cell = self.layout.create_cell("row_passive")
        pins, x = [], 0.0
        for name, pcell, w, l in devices:
            part, own = self.capacitor(name, w, l) if pcell == "cmim" else self.resistor(name, w, l, width - x)
            box = part.dbbox()
            dx, dy = snap(x - box.left), snap(-box.bottom)
            self.place(cell, part, dx, dy)
            pins += [(net, px + dx, py + dy) for net, px, py in own]
            x = box.right + dx + 3.0
        box = cell.dbbox()
        return Block(cell, pins, box.bottom - 0.3, box.top + 0.3)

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

    def channel(self, pins, top, nets):
        """Metal2 tracks below a block, one for each net, with a Metal1 drop and a Via1 from every pin."""
        for n, net in enumerate(shielded(nets)):
            y = snap(top - n * TRACK_PITCH)
            xs = []
            for other, x, pin_y in pins:
                if other == net:
                    self.box(self.top, METAL1, x - DROP / 2, y - VIA / 2 - 0.05, x + DROP / 2, pin_y)
                    self.box(self.top, METAL1, x - VIA / 2 - 0.01, y - VIA / 2 - 0.05, x + VIA / 2 + 0.01, y + VIA / 2 + 0.05)
                    self.square(self.top, VIA1, x, y, VIA)
                    xs.append(x)
            self.tracks.setdefault(net, []).append((y, min(xs, default=0.0), max(xs, default=1.5)))

    def spines(self, right):
        """Tracks of a net found in several channels run out to the right and meet a Metal3 spine."""
        spread = shielded({net for net, tracks in self.tracks.items() if len(tracks) > 1})
        for net, tracks in self.tracks.items():
            spine = right + 1.0 + spread.index(net) * SPINE_PITCH if net in spread else None
            for y, left, end in tracks:
                end = spine if spine is not None else max(end, left + 1.0)
                self.box(self.top, METAL2, left - 0.25, y - TRACK_WIDTH / 2, end + 0.25, y + TRACK_WIDTH / 2)
                if spine is not None:
                    self.square(self.top, VIA2, spine, y, VIA)
            if spine is not None:
                ys = [y for y, _, _ in tracks]
                self.box(self.top, METAL3, spine - SPINE_WIDTH / 2, min(ys) - 0.25, spine + SPINE_WIDTH / 2, max(ys) + 0.25)

    def labels(self):
        for net in PORTS:
            y, left, _ = self.tracks[net][0]
            self.top.shapes(self.layout.layer(*METAL2_LABEL)).insert(db.DText(net, snap(left), snap(y)))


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

    # stack the blocks, each above a channel that holds its tracks
    unconnected = {net for net in PORTS if not any(net in nets for nets in CONNECTIONS.values())}
    ceiling = None
    for index, block in enumerate(blocks):
        nets = {net for net, _, _ in block.pins} | (unconnected if index == 0 else set())
        height = max(ROW_GAP, len(nets) * TRACK_PITCH + 0.8)
        offset = 0.0 if ceiling is None else snap(ceiling + height - block.lower)
        drawing.place(drawing.top, block.cell, 0, offset)
        pins = [(net, x, y + offset) for net, x, y in block.pins]
        drawing.channel(pins, offset + block.lower - 0.5, nets)
        ceiling = offset + block.upper
        block.offset = offset

    # common centroids
    centres = {}
    for block in blocks:
        for part in block.parts:
            if part.device:
                centre = (part.x + part.width / 2, block.offset + part.y + part.height / 2)
                centres.setdefault(part.device, []).append(centre)
    for group in CENTROIDS:
        points = [tuple(sum(axis) / len(centres[name]) for axis in zip(*centres[name])) for name in group]
        if max(math.dist(point, points[0]) for point in points) > 0.01:
            raise SystemExit(f"centroids of {', '.join(group)} differ: " + ", ".join(f"({x:.3f}, {y:.3f})" for x, y in points))

    drawing.spines(max(block.cell.dbbox().right for block in blocks))
    drawing.labels()
    return drawing


if __name__ == "__main__":
    out = sys.argv[1] if len(sys.argv) > 1 else "build/gds/core.gds"
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    drawing = build()
    options = db.SaveLayoutOptions()
    options.write_context_info = False
    drawing.layout.write(out, options)
    box = drawing.top.dbbox()
    print(f"{out}: {box.width():.2f} x {box.height():.2f} um, {box.width() * box.height():.0f} um2")
