"""Every edge of rst, test and preset in a whole-circuit deck has a pace instance at its start (benches/pace.inc)."""

import glob
import os
import re

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
PINS = ("vrst", "vtest", "vpreset")


def statements(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            lines.append(line)
    return lines


def edges(text):
    """Start times of the pin sources' edges, as written, also of sources in series on one pin."""
    found = set()
    for line in statements(text):
        words = line.split()
        if not words[0].lower().startswith(PINS) or "pwl(" not in line.lower():
            continue
        points = re.search(r"pwl\((.*)\)", line, re.IGNORECASE).group(1).split()
        if len(points) % 2:
            raise ValueError(f"odd number of pwl values: {line}")
        pairs = list(zip(points[::2], points[1::2]))
        for (time, level), (_, after) in zip(pairs, pairs[1:]):
            if level != after:
                found.add(time)
    return found


def paces(text):
    return {re.search(r"\bt=(\S+)", line).group(1)
            for line in statements(text) if re.match(r"xpace\w*\s+pace\b", line, re.IGNORECASE)}


def unpaced(text):
    return edges(text) - paces(text), paces(text) - edges(text)


DECKS = sorted(glob.glob(os.path.join(ROOT, "benches", "*.sp"))) + [os.path.join(ROOT, "model/decks/transistor.sp")]


@pytest.mark.parametrize("deck", DECKS, ids=os.path.basename)
def test_every_pin_edge_is_paced(deck):
    with open(deck) as handle:
        assert unpaced(handle.read()) == (set(), set())


def test_the_decks_have_edges():
    with open(os.path.join(ROOT, "benches/testpin.sp")) as handle:
        text = handle.read()
    assert edges(text) == {"20u", "340u", "600u", "700u", "1000u", "2000u", "2300u", "3300u"}


def test_a_missing_pace_is_found_in_both_orders():
    text = "vrst rstsrc 0 pwl(0 {vdd} 20u {vdd} 20.005u 0 125u 0 125.005u {vdd})\nxpace1 pace t=20u\n"
    assert unpaced(text) == ({"125u"}, set())
    text = "vrst rstsrc 0 pwl(0 {vdd} 20u {vdd} 20.005u 0)\nxpace1 pace t=20u\nxpace2 pace t=125u\n"
    assert unpaced(text) == (set(), {"125u"})


def test_a_continued_source_is_read():
    text = "vrst rstsrc 0 pwl(0 {vdd} {begin0} {vdd} {begin0+5n} 0\n+ {end0} 0 {end0+5n} {vdd})\n"
    assert edges(text) == {"{begin0}", "{end0}"}


def test_sources_in_series_are_read():
    text = ("vrst0 rstsrc rstmid pwl(0 {vdd*(1-part)} 25u {vdd*(1-part)} 25.005u 0)\n"
            "vrst1 rstmid 0 pwl(0 {vdd*part} 20u {vdd*part} 20.005u 0)\nxpace1 pace t=25u\n")
    assert unpaced(text) == ({"20u"}, set())


def test_a_garbled_source_fails():
    with pytest.raises(ValueError):
        edges("vrst rstsrc 0 pwl(0 {vdd} 20u)\n")
