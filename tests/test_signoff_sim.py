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
