import re

from titlay import netlist
from titlay.description import Block


def test_pair_netlist():
    block = Block("pair", ports="da db ga gb tail vss")
    block.device("ma", "nmos_hv", d="da", g="ga", s="tail", b="vss", w=5, l=1, m=8)
    block.device("mb", "pmos_hv", d="db", g="gb", s="tail", b="vss", w=2.5, l=0.5, m=3)
    text = netlist.subcircuit(block, "sky130A")
    lines = text.splitlines()
    assert lines[0] == ".subckt pair da db ga gb tail vss"
    assert lines[-1] == ".ends pair"
    devices = lines[1:-1]
    assert len(devices) == 11
    assert devices[0] == "Xma_0 da ga tail vss sky130_fd_pr__nfet_g5v0d10v5 W=5 L=1"
    assert devices[7] == "Xma_7 da ga tail vss sky130_fd_pr__nfet_g5v0d10v5 W=5 L=1"
    assert devices[8] == "Xmb_0 db gb tail vss sky130_fd_pr__pfet_g5v0d10v5 W=2.5 L=0.5"
    assert len(set(line.split()[0] for line in devices)) == 11


def test_no_multiplier_anywhere():
    block = Block("pair", ports="d g s b")
    block.device("m1", "nmos_hv", d="d", g="g", s="s", b="b", w=5, l=1, m=8)
    text = netlist.subcircuit(block, "sky130A")
    assert not re.search(r"\b(m|mult)\s*=", text, re.I)
