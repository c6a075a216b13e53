"""The droop testbench carries its own copy of the top level, split by ammeters on the hold node."""

import os

ROOT = os.path.join(os.path.dirname(__file__), "..")
SPLIT_NETS = {"hold_sense": "hold", "hold_core": "hold", "hold_buffer": "hold"}
AMMETERS = {"vsense", "vcore", "vbuffer"}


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


def joined(lines):
    result = set()
    for words in lines:
        if words[0].lower() in AMMETERS:
            continue
        result.add(" ".join(SPLIT_NETS.get(word, word) for word in words))
    return result


def differences(top, split):
    return joined(body(top, "itapek")) ^ joined(body(split, "itapek_split"))


def read(path):
    with open(os.path.join(ROOT, path)) as handle:
        return handle.read()


def test_droop_copy_matches_top_level():
    assert differences(read("spice/itapek.spice"), read("benches/droop.sp")) == set()


def test_a_changed_top_level_is_found():
    top = read("spice/itapek.spice").replace("w=57.7u l=57.7u", "w=50u l=50u", 1)
    assert differences(top, read("benches/droop.sp"))


def test_a_missing_subcircuit_fails():
    import pytest
    with pytest.raises(ValueError):
        differences("* empty\n", read("benches/droop.sp"))
