"""Each cell's netlist has the ports of the plan, in order, and the levels above instantiate them so."""

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PORTS = {
    "term": "inp inn vcm vdd vss",
    "bias": "pd ok ib_ctle ib_dac0 ib_dac1 ib_dac2 ib_dac3 ib_dac4 ib_dac5 ib_cal vdd vss",
    "ctle": "inp inn outp outn c4 c3 c2 c1 c0 ib vdd vss",
    "replica": "r4 r3 r2 r1 r0 rst chg cmpclk cmp ib vdd vss",
    "clkbuf": "ckin ckout vdd vss",
    "slicer": "inp inn refp refn clk q qb vdd vss",
    "thdac": "b6 b5 b4 b3 b2 b1 b0 refp refn ib vdd vss",
    "gray": "t0 t1 t2 msb lsb vdd vss",
    "tspc_dff": "d clk q vdd vss",
    "tspc_div2": "clk q qb vdd vss",
    "rotator": "ck0 ck180 ck0r ck180r p6 p5 p4 p3 p2 p1 p0 pd vdd vss",
}


def subckt_ports(text, name):
    text = re.sub(r"\n\+", " ", text)
    match = re.search(rf"(?im)^\.subckt\s+{name}\s+(.*)$", text)
    if not match:
        raise AssertionError(f"no .subckt {name}")
    return [word for word in match[1].split() if "=" not in word]


@pytest.mark.parametrize("cell", sorted(PORTS))
def test_cell_ports(cell):
    path = ROOT / f"build/netlist/{cell}.spice"
    assert path.exists(), f"{path} missing: run make netlist"
    assert subckt_ports(path.read_text(), cell) == PORTS[cell].split()


def instances(text):
    """(instance, nodes, subcircuit) of each X line, continuation lines joined."""
    text = re.sub(r"\n\+", " ", text)
    for line in text.splitlines():
        words = [word for word in line.split() if "=" not in word]
        if words and words[0].lower().startswith("x"):
            yield words[0], words[1:-1], words[-1]


def test_levels_match_their_cells():
    known = {cell: len(ports.split()) for cell, ports in PORTS.items()}
    for level in ("slicer_phase", "demux", "whipcord_rx"):
        text = (ROOT / f"spice/{level}.spice").read_text()
        known[level] = len(subckt_ports(text, level))
    for level in ("slicer_phase", "demux", "whipcord_rx"):
        for name, nodes, cell in instances((ROOT / f"spice/{level}.spice").read_text()):
            if cell.startswith("sky130_fd_pr__"):
                continue
            assert cell in known, f"{level}: {name} uses unknown {cell}"
            assert len(nodes) == known[cell], f"{level}: {name} has {len(nodes)} nodes for {cell}'s {known[cell]} ports"
