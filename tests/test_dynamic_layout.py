"""Dynamic cells whose layout is finished (cells/dynamic.py LAID): built from source, they
pass Magic and KLayout DRC between taps and in the abutment array, LVS against the
hand-written schematic, our own layout rules, and every margin test (function, swing,
keeper hold, noise, clock overlap) at tt, ss and ff on the Magic R+C extracted netlist.
Their LEF declares their clock pins (CLK, CLKB; umc_sss_nand8 has CLKB only) USE CLOCK.
A copy with one gate contact removed fails LVS."""
from __future__ import annotations

import re
import shutil
import subprocess
import sys

import klayout.db as db
import pytest

from conftest import ROOT, run_tree
from cells import dynamic

LAID = dynamic.LAID


def _py(args, cwd=ROOT):
    r = run_tree([sys.executable, "-m"] + args, cwd=cwd)
    return r.returncode, r.stdout + r.stderr


@pytest.fixture(scope="module")
def laid(umc_gds, tmp_path_factory):
    """A GDS folder with the LAID cells (built from source) and our tap cell."""
    from cells.template import Template, new_layout
    from umcheck import rules
    d = tmp_path_factory.mktemp("dyn")
    t = Template(rules.load())
    for name in LAID:
        ly = new_layout()
        dynamic.build(ly, t, only={name})
        ly.write(str(d / f"{name}.gds"))
    shutil.copy(umc_gds.parent / "umc_tap_1.gds", d / "umc_tap_1.gds")
    return d


def test_laid_cells_are_the_routed_specs():
    assert LAID and set(LAID) <= set(dynamic.PENDING)


def test_drc_lvs_clean(laid, tmp_path):
    rc, out = _py(["flow.signoff", "--cells", *LAID, "--gds-dir", str(laid), "--out", str(tmp_path),
                   "--steps", "drc,kdrc,lvs"])
    assert rc == 0, out
    for name in LAID:
        for step in ("drc", "kdrc", "lvs"):
            assert re.search(rf"^\[{step}\s*\] {name}\s+PASS", out, re.M), out


def test_layout_rules_clean(laid, tmp_path):
    for name in LAID:
        rc, out = _py(["umcheck.layoutrules", "--gds", str(laid / f"{name}.gds"), "--out", str(tmp_path)])
        assert rc == 0 and "0 finding(s)" in out, out


@pytest.mark.parametrize("name", LAID)
def test_margins_on_extraction(laid, tmp_path, name):
    rc, out = _py(["flow.margins", "--cells", name, "--gds", str(laid / f"{name}.gds"), "--work", str(tmp_path)])
    assert rc == 0 and "margins: all pass" in out, out
    for corner in ("tt", "ss", "ff"):
        line = [l for l in out.splitlines() if l.startswith(f"{corner} {name}:")]
        assert line and all(f"{k}: ok" in line[0] for k in ("function", "swing", "hold", "noise")), out


def test_lef_declares_clock_pins(laid, tmp_path):
    for name in LAID:
        lef = tmp_path / f"{name}.lef"
        r = subprocess.run(["umcheck", "lef", "--gds", str(laid / f"{name}.gds"), "--out", str(lef),
                            "--site-lef", str(tmp_path / "site.lef")], capture_output=True, text=True, cwd=ROOT)
        assert r.returncode == 0, r.stderr
        text = lef.read_text()
        clocks = [p for p in ("CLK", "CLKB") if p in dynamic.PENDING[name][1]]   # SSS: CLKB only
        assert clocks, name
        for pin in clocks:
            body = re.search(rf"PIN {pin}\b(.*?)END {pin}\b", text, re.S)
            assert body and "USE CLOCK" in body[1], text


def test_removed_gate_contact_fails_lvs(laid, tmp_path):
    """Planted fault: the licon of the CLK gate pad removed (the kind of open a router bug
    left in this cell before): LVS must report it."""
    name = LAID[0]
    ly = db.Layout()
    ly.read(str(laid / f"{name}.gds"))
    top = ly.cell(name)
    lic, poly, diff = ly.find_layer(66, 44), ly.find_layer(66, 20), ly.find_layer(65, 20)
    polyr = db.Region(top.begin_shapes_rec(poly))
    diffr = db.Region(top.begin_shapes_rec(diff))
    pads = [s for s in top.shapes(lic).each()
            if not (db.Region(s.box) & polyr).is_empty() and (db.Region(s.box) & diffr).is_empty()]
    assert pads, "no gate pad licon found"
    top.shapes(lic).erase(pads[0])
    d = tmp_path / "g"
    d.mkdir()
    ly.write(str(d / f"{name}.gds"))
    shutil.copy(laid / "umc_tap_1.gds", d / "umc_tap_1.gds")
    rc, out = _py(["flow.signoff", "--cells", name, "--gds-dir", str(d), "--out", str(tmp_path / "o"),
                   "--steps", "lvs"])
    assert rc == 1 and re.search(rf"^\[lvs\s*\] {name}\s+FAIL", out, re.M), out
