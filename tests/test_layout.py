import math
import os
import sys
import tempfile

import pytest

# the kit's PCell library writes a fixed file name into the temporary folder when it loads
sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "layout"))
saved, tempfile.tempdir = tempfile.tempdir, tempfile.mkdtemp(prefix="layout_")
import core  # noqa: E402
import klayout.db as db  # noqa: E402
tempfile.tempdir = saved


@pytest.fixture(scope="module")
def drawing():
    return core.build()


def neighbours(tracks, index):
    above = next((net for net in reversed(tracks[:index]) if net), None)
    below = next((net for net in tracks[index + 1:] if net), None)
    return above, below


def strip(cell, layout, layer, left, bottom, right, top):
    cell.shapes(layout.layer(*layer)).insert(db.DBox(left, bottom, right, top))


def sketch(shapes):
    """A cell with one box per (layer, left, bottom, right, top), for the coupling check alone."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("sketch")
    for layer, *box in shapes:
        strip(cell, layout, layer, *box)
    return layout, cell


# the drawn core

def test_every_sensitive_track_lies_between_quiet_ones(drawing):
    seen = set()
    for channel in drawing.channels:
        for index, net in enumerate(channel.tracks):
            if net in core.SENSITIVE:
                seen.add(net)
                assert all(side in core.QUIET for side in neighbours(channel.tracks, index)), (channel.name, net)
    assert seen == set(core.SENSITIVE)


def test_every_sensitive_spine_lies_between_quiet_ones(drawing):
    spined = 0
    for columns in drawing.columns.values():
        nets = [net for net, _ in columns]
        for index, net in enumerate(nets):
            if net in core.SENSITIVE:
                spined += 1
                assert 0 < index < len(nets) - 1 and nets[index - 1] in core.QUIET and nets[index + 1] in core.QUIET
    assert spined >= 2


def test_spaced_nets_keep_an_empty_slot_to_their_shields(drawing):
    for channel in drawing.channels:
        for index, net in enumerate(channel.tracks):
            if net in core.SPACED:
                assert channel.tracks[index - 1] is None and channel.tracks[index + 1] is None


def test_allowed_meetings_are_between_nets_of_their_device(drawing):
    nets = {}
    for name, connections in core.CONNECTIONS.items():
        nets[name] = set(connections)
    assert drawing.allowed
    for net, other, device, _, _, estimate in drawing.allowed:
        assert net in core.SENSITIVE and other not in core.QUIET
        assert {net, other} <= nets[device] or other.startswith("island")
        assert 0 <= estimate < 1000


def test_hold_wells_are_the_two_of_s1(drawing):
    count, area = drawing.wells
    assert count == 2
    assert area == pytest.approx(68.4, abs=0.1)


def test_a_signal_beside_gate_is_caught():
    drawing = core.build()
    channel, y = next((channel, y) for channel in drawing.channels for net, y in zip(channel.tracks, channel.ys) if net == "gate")
    start = min(x for x, _ in channel.above.get("gate", []) + channel.below.get("gate", []))
    # a stray Metal2 strip of no net in the empty slot just above gate, 0.3 um from it over 10 um
    strip(drawing.top, drawing.layout, core.METAL2, start, y + 0.45, start + 10, y + 0.75)
    columns = []
    violations, _ = core.couplings(drawing.layout, drawing.top, drawing.probes, columns)
    found = [entry for entry in violations
             if entry[0] == "gate" and entry[1].startswith("island") and entry[4].endswith("beside it on Metal2")]
    assert found
    estimate = sum(entry[5] for entry in found)
    assert estimate == pytest.approx(10 * 40.981 / (0.3 - 0.033), rel=0.02)


def test_tracks_without_shields_fail_the_check(monkeypatch):
    ordered = core.order

    def unshielded(channel, spines):
        sensitive = core.SENSITIVE
        core.SENSITIVE = ()
        try:
            return ordered(channel, spines)
        finally:
            core.SENSITIVE = sensitive

    monkeypatch.setattr(core, "order", unshielded)
    with pytest.raises(SystemExit, match="closer than 0.8 um"):
        core.build()


def test_an_added_device_keeps_the_shielding(monkeypatch):
    monkeypatch.setattr(core, "DEVICES", core.DEVICES + [("xspare", "nmos", "2u", "4u", "pull", (19,)),
                                                         ("xprobe", "nmos", "2u", "1u", "input", (13,))])
    monkeypatch.setitem(core.CONNECTIONS, "xspare", ("gate", "nbias", "vss", "vss"))
    monkeypatch.setitem(core.CONNECTIONS, "xprobe", ("spare", "vin", "tail", "vss"))
    drawing = core.build()
    devices = {part.device for channel in drawing.channels for side in (channel.above, channel.below)
               for pins in side.values() for _, part in pins}
    assert {"xspare", "xprobe"} <= devices
    assert any("spare" in channel.tracks for channel in drawing.channels)


# the coupling rule on sketches

def test_parallel_run_on_one_layer_in_both_orders():
    shapes = [(core.METAL2, 0, 0, 10, 0.3), (core.METAL2, 0, 0.8, 10, 1.1)]
    expected = 10 * 40.981 / (0.5 - 0.033)
    for probes in ([("hold", core.METAL2, 5, 0.15), ("s1", core.METAL2, 5, 0.95)],
                   [("s1", core.METAL2, 5, 0.15), ("hold", core.METAL2, 5, 0.95)]):
        layout, cell = sketch(shapes)
        violations, allowed = core.couplings(layout, cell, probes, [])
        assert not allowed
        assert {(entry[0], entry[1]) for entry in violations} == {("hold", "s1")}
        assert sum(entry[5] for entry in violations) == pytest.approx(expected, rel=0.01)


def test_spacing_beyond_the_clearance_passes():
    layout, cell = sketch([(core.METAL2, 0, 0, 10, 0.3), (core.METAL2, 0, 1.15, 10, 1.45)])
    violations, _ = core.couplings(layout, cell, [("gate", core.METAL2, 5, 0.15), ("first", core.METAL2, 5, 1.3)], [])
    assert violations == []


def test_quiet_and_own_nets_may_come_close():
    layout, cell = sketch([(core.METAL2, 0, 0, 10, 0.3), (core.METAL2, 0, 0.6, 10, 0.9)])
    violations, _ = core.couplings(layout, cell, [("gate", core.METAL2, 5, 0.15), ("vss", core.METAL2, 5, 0.75)], [])
    assert violations == []


def test_crossing_on_the_next_layer_is_caught_and_estimated():
    layout, cell = sketch([(core.METAL2, 0, 0, 10, 0.3), (core.METAL1, 4.92, -2, 5.08, 2)])
    violations, _ = core.couplings(layout, cell, [("leak", core.METAL2, 1, 0.15), ("s1", core.METAL1, 5, 1.5)], [])
    crossings = [entry for entry in violations if entry[4].startswith("crossing")]
    assert len(crossings) == 1
    area, perimeter = 0.16 * 0.3, 2 * (0.16 + 0.3)
    assert crossings[0][5] == pytest.approx(core.OVERLAP * area + core.FRINGE * perimeter / 2, rel=0.01)


def test_crossing_two_layers_apart_passes():
    layout, cell = sketch([(core.METAL2, 0, 0, 10, 0.3), (core.METAL4, 4.85, -2, 5.15, 2)])
    violations, _ = core.couplings(layout, cell, [("leak", core.METAL2, 1, 0.15), ("s1", core.METAL4, 5, 1.5)], [])
    assert violations == []


def test_a_crossing_at_a_device_of_both_nets_is_allowed():
    layout, cell = sketch([(core.METAL2, 0, 0, 10, 0.3), (core.METAL1, 4.92, -2, 5.08, 2)])
    probes = [("hold", core.METAL2, 1, 0.15), ("g", core.METAL1, 5, 1.5)]
    column = [("xs1n", {"hold", "g"}, db.DBox(4.5, -3, 5.6, 3))]
    violations, allowed = core.couplings(layout, cell, probes, column)
    assert violations == [] and allowed and all(entry[2] == "xs1n" for entry in allowed)
    elsewhere = [("xs1n", {"hold", "g"}, db.DBox(7, -3, 8, 3))]
    violations, allowed = core.couplings(layout, cell, probes, elsewhere)
    assert violations and not allowed


def test_a_probe_off_metal_fails():
    layout, cell = sketch([(core.METAL2, 0, 0, 10, 0.3)])
    with pytest.raises(SystemExit, match="no Metal2 of hold"):
        core.couplings(layout, cell, [("hold", core.METAL2, 5, 2.0)], [])


def test_a_short_and_an_open_fail():
    layout, cell = sketch([(core.METAL2, 0, 0, 10, 0.3), (core.METAL2, 0, 3, 10, 3.3)])
    with pytest.raises(SystemExit, match="shorted"):
        core.couplings(layout, cell, [("hold", core.METAL2, 1, 0.15), ("s1", core.METAL2, 9, 0.15)], [])
    with pytest.raises(SystemExit, match="open"):
        core.couplings(layout, cell, [("hold", core.METAL2, 1, 0.15), ("hold", core.METAL2, 1, 3.15)], [])


# track order

def pins(*entries):
    return {net: [(x, core.Part(None, 1.0, 1.0, [core.Pin(net, x, 0.0, 1.0)], "n", device=f"x{n}"))
                  for n, x in enumerate(xs)] for net, xs in entries}


def test_interleaved_sensitive_nets_have_no_order():
    channel = core.Channel("test")
    channel.above = pins(("hold", (0.0, 10.0)), ("leak", (5.0, 15.0)))
    with pytest.raises(core.Blocked, match="hold and leak"):
        core.order(channel, {})


def test_a_signal_reaching_across_a_sensitive_track_goes_above_it():
    channel = core.Channel("test")
    channel.above = pins(("hold", (0.0, 20.0)), ("s1", (10.0,)))
    tracks = core.order(channel, {})
    assert tracks.index("s1") < tracks.index("hold")
    assert all(side in core.QUIET for side in neighbours(tracks, tracks.index("hold")))


def test_facing_pins_keep_the_upper_net_above():
    channel = core.Channel("test")
    channel.above = pins(("comp", (5.0,)))
    channel.below = pins(("first", (5.2,)))
    tracks = core.order(channel, {})
    assert tracks.index("comp") < tracks.index("first")
    channel.above, channel.below = pins(("first", (5.0,))), pins(("comp", (5.2,)))
    tracks = core.order(channel, {})
    assert tracks.index("first") < tracks.index("comp")


def test_vertical_gap_follows_the_stack():
    assert core.vertical_gap(core.METAL2, core.METAL2) == 0
    assert core.vertical_gap(core.METAL1, core.METAL2) == pytest.approx(0.50)
    assert core.vertical_gap(core.METAL3, core.METAL2) == pytest.approx(0.54)
    assert core.vertical_gap(core.METAL2, core.METAL4) == pytest.approx(0.54 + 0.49 + 0.54)
    assert math.sqrt(core.CLEARANCE ** 2 - core.vertical_gap(core.METAL1, core.METAL2) ** 2) < 0.65
