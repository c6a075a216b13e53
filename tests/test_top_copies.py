"""Two decks carry their own copy of the top level of spice/itapek.spice, and each must match it.

The droop testbench splits the hold node by ammeters at each block. The model's crest decks
(model/decks/hold_node.inc) run without the control logic, with ideal sources on the switch lines, so
the control instance and the switch lines' wire loads have no counterpart there, and vss is ground.
"""

import os

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
SPLIT_NETS = {"hold_sense": "hold", "hold_core": "hold", "hold_buffer": "hold"}
AMMETERS = {"vsense", "vcore", "vbuffer"}
SWITCH_LINES = {f"s{n}{half}" for n in range(1, 6) for half in ("", "b")}


def read(path):
    with open(os.path.join(ROOT, path)) as handle:
        return handle.read()


def body(text, name):
    lines, inside = [], False
    for line in text.splitlines():
        words = line.split()
        if words[:2] == [".subckt", name]:
            inside = True
            continue
        if inside and words[:1] == [".ends"]:
            return lines
        if inside and words and not line.startswith("*"):
            lines.append(words)
    raise ValueError(f"no subcircuit {name}")


def split_differences(top, split):
    def joined(lines):
        return {" ".join(SPLIT_NETS.get(word, word) for word in words)
                for words in lines if words[0].lower() not in AMMETERS}
    return joined(body(top, "itapek")) ^ joined(body(split, "itapek_split"))


def hold_node_differences(top, copy):
    kept = set()
    for words in body(top, "itapek"):
        if words[-1] == "control" or (words[-2] == "cparasitic" and words[1] in SWITCH_LINES):
            continue
        kept.add(" ".join("0" if word == "vss" else word for word in words))
    copied = {" ".join(line.split()) for line in copy.splitlines() if line.lower().startswith("x")}
    if not copied:
        raise ValueError("no instances in the hold node's copy")
    return kept ^ copied


def test_droop_copy_matches_top_level():
    assert split_differences(read("spice/itapek.spice"), read("benches/droop.sp")) == set()


def test_hold_node_copy_matches_top_level():
    assert hold_node_differences(read("spice/itapek.spice"), read("model/decks/hold_node.inc")) == set()


def test_a_changed_top_level_is_found():
    top = read("spice/itapek.spice")
    assert split_differences(top.replace("w=57.7u l=57.7u", "w=50u l=50u", 1), read("benches/droop.sp"))
    assert hold_node_differences(top.replace("w=5.848u l=5.848u", "w=5u l=5u", 1),
                                 read("model/decks/hold_node.inc"))


def test_a_changed_copy_is_found():
    copy = read("model/decks/hold_node.inc").replace("c=30f", "c=3f", 1)
    assert hold_node_differences(read("spice/itapek.spice"), copy)
    split = read("benches/droop.sp").replace("c=30f", "c=3f", 1)
    assert split_differences(read("spice/itapek.spice"), split)


def test_a_missing_subcircuit_or_copy_fails():
    with pytest.raises(ValueError):
        split_differences("* empty\n", read("benches/droop.sp"))
    with pytest.raises(ValueError):
        hold_node_differences("* empty\n", read("model/decks/hold_node.inc"))
    with pytest.raises(ValueError):
        hold_node_differences(read("spice/itapek.spice"), "* empty\n")
