import re
from pathlib import Path

import pytest
import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
GDS = ROOT / "build" / "gds"
BLOCKS = ["birail_detector", "birail_comparator", "birail_reference", "birail_divider", "birail_deglitch", "birail_output"]
DRAWN = BLOCKS + ["birail"]
METALS = {8, 10, 30, 50, 67, 126, 134}


def instances(text):
    """Instance name to subcircuit, for every instance of a drawn block in a netlist or deck."""
    found = {}
    for line in text.lower().splitlines():
        words = line.split()
        if words and words[0].startswith("x") and words[-1] in BLOCKS:
            found[words[0]] = words[-1]
    return found


def inner_nets(text, names):
    """Nets probed or given guesses inside the named instances, e.g. v(xdut.xdet.nx)."""
    nets = set()
    for instance, cell in names.items():
        for net in re.findall(rf"\b{re.escape(instance)}\.(\w+)", text.lower()):
            nets.add((cell, net))
    return nets


def top_nets(text, macro):
    """Nets of the macro itself probed in a deck, e.g. v(xdut.det_ok), but not v(xdut.xdet.nx)."""
    if not macro:
        return set()
    return {("birail", net) for net in re.findall(r"\bxdut\.(\w+)\b(?!\.)", text.lower())}


def holds_the_macro(text):
    return any(line.split()[:1] == ["xdut"] and line.split()[-1] == "birail" for line in text.lower().splitlines())


def wanted_labels():
    top = instances((ROOT / "cells" / "birail.spice").read_text())
    wanted = set()
    for path in sorted(BENCHES.glob("*.inc")) + sorted(BENCHES.glob("*.sp")):
        text = path.read_text()
        wanted |= inner_nets(text, top)
        wanted |= inner_nets(text, instances(text))
        wanted |= top_nets(text, path.suffix == ".inc" or holds_the_macro(text))
    return wanted


def ports(cell):
    text = (ROOT / "cells" / f"{cell}.spice").read_text().lower()
    line = re.search(rf"^\.subckt\s+{cell}\s+(.*)$", text, re.M).group(1)
    return {word for word in line.split() if "=" not in word}


def top_labels(cell):
    path = GDS / f"{cell}.gds"
    if not path.exists():
        pytest.fail(f"{path} is missing: run make gds")
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cells()
    assert len(top) == 1, f"{path}: one top cell expected"
    labels = set()
    for index in layout.layer_indexes():
        if layout.get_info(index).layer in METALS:
            for shape in top[0].shapes(index).each():
                if shape.is_text():
                    labels.add(shape.text_string.lower())
    return labels


def test_the_benches_name_inner_nets_of_the_blocks():
    # the divider's inner nets are neither probed nor guessed
    cells = {cell for cell, _ in wanted_labels()}
    assert cells == set(DRAWN) - {"birail_divider"}


def test_instances_and_nets_are_read():
    text = "xdut a b c birail\nx7 n1 n2 n3 n4 birail_detector\n.nodeset v(x7.nx)=0.06 v(xdut.x7.inb)=0 v(xdut.tap)=0.4\n"
    assert instances(text) == {"x7": "birail_detector"}
    assert inner_nets(text, instances(text)) == {("birail_detector", "nx"), ("birail_detector", "inb")}
    assert top_nets(text, holds_the_macro(text)) == {("birail", "tap")}
    assert top_nets("xdut a b c birail_deglitch\nsave v(xdut.cf)\n", False) == set()


@pytest.mark.parametrize("cell", DRAWN)
def test_every_probed_net_is_labelled(cell):
    labels = top_labels(cell)
    missing = sorted(net for owner, net in wanted_labels() if owner == cell and net not in labels)
    assert not missing, f"{cell}: no label on metal in the top cell for {missing}"


@pytest.mark.parametrize("cell", DRAWN)
def test_every_port_is_labelled(cell):
    missing = sorted(ports(cell) - top_labels(cell))
    assert not missing, f"{cell}: no label on metal in the top cell for ports {missing}"
