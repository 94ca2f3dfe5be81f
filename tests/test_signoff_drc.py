"""DRC step: the structures are what they claim, and a spacing cut below m1.2 is caught
by both Magic and the kit's KLayout deck while the same shape at m1.2 is not."""
from __future__ import annotations

import sys
from pathlib import Path

import klayout.db as db
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent / "cases" / "signoff"))
import helpers  # noqa: E402

from flow import arrays, drc  # noqa: E402
from flow.common import CELLS, TAP_CELL  # noqa: E402
from umcheck import rules  # noqa: E402


def test_euler_walk_covers_every_ordered_pair():
    cells = ["a", "b", "c", "d"]
    walk = arrays.euler_pairs(cells)
    pairs = list(zip(walk, walk[1:]))
    assert sorted(pairs) == sorted((x, y) for x in cells for y in cells)


def test_abutment_array_rows_taps_and_flip(tmp_path):
    gds = helpers.good_gds()
    files = {c: gds / f"{c}.gds" for c in CELLS}
    top, info = arrays.abutment_array(CELLS, TAP_CELL, files, tmp_path / "a.gds")
    r = rules.load()
    assert info["pairs"] >= len(CELLS) ** 2
    assert 0 < info["max_tap_pitch_nm"] <= r.nm("tap.pitch")
    ly = db.Layout()
    ly.read(str(tmp_path / "a.gds"))
    t = ly.top_cell()
    assert t.name == top and t.child_cells() == 0          # flat: every error is a top error
    h = r.nm("site.height")
    # VGND labels of row 0 and of the flipped row 1 both sit on y = 0 (shared rail)
    lbl = ly.find_layer(68, 5)
    ys = {s.text_pos.y for s in t.shapes(lbl).each() if s.is_text() and s.text_string == "VGND"}
    assert 0 in ys and -2 * h in ys
    assert info["rows"] >= 2
    bb = t.bbox()
    assert bb.bottom < -h + 1                               # a row below y = 0 exists (flipped)


@pytest.fixture(scope="module")
def spacing(tmp_path_factory):
    r = rules.load()
    tmp = tmp_path_factory.mktemp("drc")
    bad, what = helpers.broken_dir(tmp / "bad", "m1_space", "umc_inv_1")
    ok, _ = helpers.broken_dir(tmp / "ok", "m1_space", "umc_inv_1", gap_nm=r.nm("m1.2"))
    out = {}
    for name, d in (("bad", bad), ("ok", ok)):
        files = {c: d / f"{c}.gds" for c in ("umc_inv_1", TAP_CELL)}
        top = arrays.sandwich("umc_inv_1", TAP_CELL, files, d / "sw.gds")
        out[name] = (d / "sw.gds", top)
    return out


def test_magic_catches_m1_spacing(spacing, tmp_path):
    gds, top = spacing["bad"]
    n, rpt = drc.magic_drc(gds, top, tmp_path)
    assert n > 0
    assert "met1.2" in Path(rpt).read_text()
    gds, top = spacing["ok"]
    n, rpt = drc.magic_drc(gds, top, tmp_path / "ok")
    assert n == 0, Path(rpt).read_text()


def test_klayout_catches_m1_spacing(spacing, tmp_path):
    gds, top = spacing["bad"]
    n, rpt = drc.klayout_drc(gds, top, tmp_path)
    assert n > 0
    assert "RULE 1 m1.2" in (tmp_path / f"{top}.klayout_drc.rpt").read_text()
    gds, top = spacing["ok"]
    n, rpt = drc.klayout_drc(gds, top, tmp_path / "ok")
    assert n == 0


def test_magic_flags_cell_without_taps(tmp_path):
    # the sandwich is needed: a lone cell has latch-up / nwell tap errors
    gds = helpers.good_gds() / "umc_inv_1.gds"
    n, rpt = drc.magic_drc(gds, "umc_inv_1", tmp_path)
    assert n > 0 and "LU." in Path(rpt).read_text()


def test_driver_fails_on_broken_cell(spacing, tmp_path):
    d = spacing["bad"][0].parent
    rc, out = helpers.signoff(d, tmp_path / "out", ["umc_inv_1"], "drc,kdrc")
    assert rc == 1, out
    assert "[drc ] umc_inv_1        FAIL" in out and "[kdrc] umc_inv_1        FAIL" in out
