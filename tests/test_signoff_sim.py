"""Simulation step: the extracted cell must reproduce its Verilog model."""
from __future__ import annotations

import shutil
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent / "cases" / "signoff"))
import helpers  # noqa: E402

from flow import sim, vref  # noqa: E402

VDIR = helpers.REPO / "verilog"


def test_verilog_reference_enumerates_all_vectors(tmp_path):
    ins, outs, vecs, exp = vref.expected("umc_clkinv_pair", tmp_path)
    assert ins == ["A"] and sorted(outs) == ["CLK", "CLKB"]
    assert {v for v in vecs} == {(0,), (1,)}
    for v, e in zip(vecs, exp):
        assert dict(zip(outs, e)) == {"CLK": v[0], "CLKB": 1 - v[0]}
    assert vref.expected("umc_conb_1", tmp_path)[3] == [(1, 0)]
    # an 8-input AND: all 256 vectors, and its one-vector output both rises and falls
    ins, outs, vecs, exp = vref.expected("umc_and8_1", tmp_path)
    assert len(set(vecs)) == 256 and vecs[0] == vecs[-1]
    ys = [e[0] for e in exp]
    assert sum(a < b for a, b in zip(ys, ys[1:])) == 1 and sum(a > b for a, b in zip(ys, ys[1:])) == 1


def test_cut_output_fails(tmp_path):
    d, what = helpers.broken_dir(tmp_path, "cut_out", "umc_inv_1")
    ok, msg, _ = sim.check_cell("umc_inv_1", d / "umc_inv_1.gds", tmp_path / "w")
    assert not ok, (what, msg)
    assert "A=1): Y=" in msg and "expected 0" in msg


def test_wrong_verilog_model_fails(tmp_path):
    # the good inverter layout against a model that says buffer: the model is the reference
    v = tmp_path / "v"
    v.mkdir()
    text = (VDIR / "umc_inv_1.v").read_text().replace("not (Y, A);", "buf (Y, A);")
    assert "buf (Y, A);" in text
    (v / "umc_inv_1.v").write_text(text)
    ok, msg, _ = sim.check_cell("umc_inv_1", helpers.good_gds() / "umc_inv_1.gds", tmp_path / "w", vdir=v)
    assert not ok and "expected" in msg, msg


def test_tap_tie_checked(tmp_path):
    # the fill cell has no well ties: checked as a tap it must fail
    gds = helpers.good_gds()
    d = tmp_path / "g"
    d.mkdir()
    shutil.copy(gds / "umc_fill_1.gds", d / "umc_fill_1.gds")
    ok, msg, _ = sim.check_cell("umc_fill_1", d / "umc_fill_1.gds", tmp_path / "w", model="umc_tap_1")
    assert not ok and "not tied" in msg, msg


def test_fill_with_devices_fails(tmp_path):
    ok, msg, _ = sim.check_cell("umc_fill_1", helpers.good_gds() / "umc_inv_1.gds", tmp_path / "w",
                                model="umc_fill_1", top="umc_inv_1")
    assert not ok and "devices" in msg, msg


def test_dynamic_cell_clocked_walk_catches_wrong_model(tmp_path, umc_gds):
    """pdl_and8 is walked one clock cycle per vector (precharge, then evaluate) against its
    model; a model that evaluates OR instead of AND must fail in evaluate, not in precharge."""
    from flow.margins import SPECS
    s = SPECS["umc_pdl_and8"]
    ins, outs, vecs, epre, eev = vref.expected_clocked("umc_pdl_and8", tmp_path, list(s.clocks), s.pre)
    assert len(set(vecs)) == 256 and set(epre) == {(1,)} and sum(e[0] for e in eev) == 1  # only 0xFF evaluates high
    v = tmp_path / "v"
    v.mkdir()
    src = (VDIR / "umc_pdl_and8.v").read_text()
    bad = src.replace("!(A0 & A1 & A2 & A3 & A4 & A5 & A6 & A7)", "!(A0 | A1 | A2 | A3 | A4 | A5 | A6 | A7)")
    assert bad != src
    (v / "umc_pdl_and8.v").write_text(bad)
    ok, msg, _ = sim.check_cell("umc_pdl_and8", umc_gds.parent / "umc_pdl_and8.gds", tmp_path / "w", vdir=v)
    assert not ok, msg
    assert "evaluate" in msg and "expected 1" in msg and "precharge (" not in msg, msg


def test_walk_exhaustive_up_to_the_limit_stated_beyond(tmp_path):
    """Every cell of the library with at most vref.EXHAUSTIVE_MAX inputs keeps the walk of
    every vector (vref.vectors, unchanged); umc_eq8_1's 16 inputs get the stated set of
    vref.stated(): per bit pair (Ai, Bi) the closed Gray walk 00 10 11 01 00 with the other
    bits at a base under which Y follows the pair, all 0, all 1, vref.RANDOM_VECTORS seeded
    random vectors and the first again; the same set on every run."""
    from flow.common import CELLS
    from flow.margins import SPECS      # the clocked cells walk vref.expected_clocked (unchanged)
    for cell in [c for c in CELLS if c not in SPECS]:
        ins, outs, vecs, exp = vref.expected(cell, tmp_path / cell)
        assert len(ins) <= vref.EXHAUSTIVE_MAX, cell
        assert vecs == vref.vectors(len(ins)), cell
    ins, outs, vecs, exp = vref.expected("umc_eq8_1", tmp_path / "eq8")
    assert len(ins) == 16 > vref.EXHAUSTIVE_MAX and outs == ["Y"]
    assert len(vecs) == 8 * 5 + 2 + vref.RANDOM_VECTORS + 1 == 139 and vecs[0] == vecs[-1]
    assert vecs == vref.expected("umc_eq8_1", tmp_path / "again")[2]
    for i in range(8):
        a, b = ins.index(f"A{i}"), ins.index(f"B{i}")
        walk = vecs[5 * i:5 * i + 5]
        assert [(v[a], v[b]) for v in walk] == [(0, 0), (1, 0), (1, 1), (0, 1), (0, 0)], i
        assert all(v[k] == walk[0][k] for v in walk for k in range(16) if k not in (a, b)), i
        assert [e[0] for e in exp[5 * i:5 * i + 5]] == [1, 0, 1, 0, 1], i      # Y follows the pair
    assert (0,) * 16 in vecs and (1,) * 16 in vecs
    ys = [e[0] for e in exp]
    assert sum(a < b for a, b in zip(ys, ys[1:])) >= 20 and sum(a > b for a, b in zip(ys, ys[1:])) >= 20


def test_four_input_cell_walks_all_16_vectors(tmp_path):
    """umc_par4 (4 inputs) in the sign-off simulation: all 16 vectors and the first again at
    both corners, as before the stated walk of the wide cells, with its four supply ports."""
    ok, msg, _ = sim.check_cell("umc_par4", helpers.good_gds() / "umc_par4.gds", tmp_path / "w")
    assert ok, msg
    assert "tt: 17 vectors ok" in msg and "ss: 17 vectors ok" in msg, msg
    assert "stated" not in msg and "own taps" not in msg, msg
    deck = (tmp_path / "w" / "tt" / "umc_par4.tt.sp").read_text()
    assert all(f"V{p.lower()} {p} 0" in deck for p in ("VPWR", "VPB", "VGND", "VNB")), deck[:800]


def test_no_well_pins_without_taps_refused(tmp_path):
    """umc_inv_1 with its VPB and VNB labels removed (a copy): its extracted subckt has only
    VPWR and VGND, but it carries no taps of its own (latch-up on the cell alone fails), so the
    simulation refuses it, naming the missing ports and the diffusion out of reach."""
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(helpers.good_gds() / "umc_inv_1.gds"))
    top = ly.top_cell()
    n = 0
    for li in ly.layer_indexes():
        for s in list(top.shapes(li).each()):
            if s.is_text() and s.text_string in ("VPB", "VNB"):
                top.shapes(li).erase(s)
                n += 1
    assert n == 2
    ly.write(str(tmp_path / "umc_inv_1.gds"))
    ok, msg, _ = sim.check_cell("umc_inv_1", tmp_path / "umc_inv_1.gds", tmp_path / "w")
    assert not ok, msg
    assert "lacks ports ['VPB', 'VNB'] and the cell carries no taps of its own" in msg, msg
    assert "LU.2 n-diffusion to p-tap" in msg and "umc_inv_1.gds" in msg, msg
    assert not list((tmp_path / "w").rglob("*.sp")), "simulated anyway"
