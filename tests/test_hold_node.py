"""The model's crest decks carry their own copy of the top level's hold node, without the control logic.

Its switch lines come from ideal sources, so the top level's control instance and the wire loads on the
switch lines have no counterpart there; every other instance must match, with vss as ground.
"""

import os

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
SWITCH_LINES = {f"s{n}{half}" for n in range(1, 6) for half in ("", "b")}


def top_instances(text):
    lines, inside = set(), False
    for line in text.splitlines():
        words = line.split()
        if words[:2] == [".subckt", "itapek"]:
            inside = True
            continue
        if inside and words[:1] == [".ends"]:
            return lines
        if not inside or not words or not words[0].lower().startswith("x"):
            continue
        if words[-1] == "control" or (words[-2:-1] == ["cparasitic"] and words[1] in SWITCH_LINES):
            continue
        lines.add(" ".join("0" if word == "vss" else word for word in words))
    raise ValueError("no subcircuit itapek")


def copy_instances(text):
    lines = {" ".join(line.split()) for line in text.splitlines() if line.lower().startswith("x")}
    if not lines:
        raise ValueError("no instances in the hold node's copy")
    return lines


def differences(top, copy):
    return top_instances(top) ^ copy_instances(copy)


def read(path):
    with open(os.path.join(ROOT, path)) as handle:
        return handle.read()


def test_hold_node_copy_matches_top_level():
    assert differences(read("spice/itapek.spice"), read("model/decks/hold_node.inc")) == set()


def test_a_changed_top_level_is_found():
    top = read("spice/itapek.spice").replace("w=5.848u l=5.848u", "w=5u l=5u", 1)
    assert differences(top, read("model/decks/hold_node.inc"))


def test_a_changed_copy_is_found():
    copy = read("model/decks/hold_node.inc").replace("c=30f", "c=3f", 1)
    assert differences(read("spice/itapek.spice"), copy)


def test_a_missing_subcircuit_or_copy_fails():
    with pytest.raises(ValueError):
        differences("* empty\n", read("model/decks/hold_node.inc"))
    with pytest.raises(ValueError):
        differences(read("spice/itapek.spice"), "* empty\n")
