"""Deterministic extraction: Magic writes the coupling capacitors of a PEX netlist in an order
that changes from run to run, and ngspice's results follow the card order (the 6th digit of a
Liberty energy moved between two runs of one cell).  flow.sim.pex writes them in one order
(canonical_caps): two extractions of one cell give the same text, and a shuffled copy of a
netlist comes back to it."""
import random

from flow.sim import canonical_caps, pex

NET = """* x
.subckt x A B Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.63 l=0.15
R0 A.t0 A.t1 10.5
C0 A Y 0.1f
C1 Y B 0.2f
C2 B A 0.3f
C3 A VGND 0.4f
.ends
"""


def test_shuffled_capacitors_come_back_to_one_order():
    lines = NET.splitlines()
    caps = [l for l in lines if l.startswith("C")]
    rng = random.Random(3)
    for _ in range(5):
        shuffled = caps[:]
        rng.shuffle(shuffled)
        renamed = [f"C{9 - k} " + " ".join(reversed(c.split()[1:3])) + " " + c.split()[3]
                   for k, c in enumerate(shuffled)]
        text = "\n".join(lines[:4] + renamed + lines[-1:]) + "\n"
        assert text != NET
        assert canonical_caps(text) == canonical_caps(NET)
    out = canonical_caps(NET).splitlines()
    assert out[:4] == lines[:4] and out[-1] == ".ends"
    assert out[4:8] == ["C0 A B 0.3f", "C1 A VGND 0.4f", "C2 A Y 0.1f", "C3 B Y 0.2f"]


def test_two_extractions_give_one_netlist(umc_gds, tmp_path):
    a, _ = pex(umc_gds.parent / "umc_xnor2_1.gds", "umc_xnor2_1", tmp_path / "a")
    b, _ = pex(umc_gds.parent / "umc_xnor2_1.gds", "umc_xnor2_1", tmp_path / "b")
    ta, tb = a.read_text(), b.read_text()
    assert sum(l.startswith("C") for l in ta.splitlines()) > 20
    assert ta == tb
