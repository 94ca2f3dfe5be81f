"""umcheck: each planted fault (tests/cases/umcheck/plant.py, made from our good library at
test time) is flagged by the check that owns it, naming the cell; the clean library gives
nothing; bad input gives one `file:line: what` line and exit 2."""
import json
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "tests", "cases", "umcheck"))
GDS = os.path.join(ROOT, "build", "gds", "umc.gds")

from umcheck import cli, lefwrite  # noqa: E402


@pytest.fixture(scope="session")
def good(tmp_path_factory):
    if not os.path.exists(GDS):
        subprocess.run([sys.executable, os.path.join(ROOT, "cells", "build.py")], cwd=ROOT)
    if not os.path.exists(GDS):
        pytest.skip("build/gds/umc.gds not built (make cells)")
    d = tmp_path_factory.mktemp("umc")
    lef, site = str(d / "umc.lef"), str(d / "umc_site.lef")
    lefwrite.write(GDS, lef, site_out=site)
    return d, lef, site


def _run(args, out):
    rc = cli.main(["check", *args, "--out", str(out), "-q"])
    js = json.load(open(os.path.join(out, "umcheck.json")))
    return rc, js


def test_clean_library_finds_nothing(good, tmp_path):
    d, lef, site = good
    vs = [os.path.join(ROOT, "verilog", f) for f in os.listdir(os.path.join(ROOT, "verilog")) if f.endswith(".v")]
    args = ["--lef", lef, "--tlef", site, "--gds", GDS]
    if vs:
        args += ["--verilog", ",".join(vs)]
    rc, js = _run(args, tmp_path)
    assert [f for f in js["findings"] if not f["info"]] == []
    assert rc == 0 and js["clean"]
    assert os.path.exists(tmp_path / "umcheck.lyrdb")
    import klayout.rdb as rdb
    rdb.ReportDatabase("x").load(str(tmp_path / "umcheck.lyrdb"))


import plant  # noqa: E402


@pytest.mark.parametrize("fault", sorted(plant.FAULTS))
def test_planted_fault(good, tmp_path, fault):
    d, lef, site = good
    check, cell, _ = plant.FAULTS[fault]
    gds, flef = plant.make(GDS, str(tmp_path / "in"), fault)
    rc, js = _run(["--lef", flef, "--tlef", site, "--gds", gds], tmp_path / "out")
    assert rc == 1
    mine = [f for f in js["findings"] if f["check"] == check and not f["info"]
            and (cell in f["cell"] or cell in str(f.get("suspect", "")))]
    assert mine, f"{fault}: no {check} finding naming {cell}: {js['findings']}"


def test_lef_writer_matches_issue(good):
    d, lef, site = good
    text = open(lef).read()
    assert "SITE umc_site\n  CLASS CORE ;\n  SYMMETRY Y ;\n  SIZE 0.480 BY 3.330 ;" in open(site).read()
    blk = text[text.index("MACRO umc_clkinv_pair"):text.index("END umc_clkinv_pair")]
    for pin in ("CLK", "CLKB"):
        p = blk[blk.index(f"PIN {pin}\n"):blk.index(f"END {pin}\n")]
        assert "USE CLOCK" in p and "DIRECTION OUTPUT" in p and "ANTENNADIFFAREA" in p
    a = blk[blk.index("PIN A\n"):blk.index("END A\n")]
    assert "DIRECTION INPUT" in a and "ANTENNAGATEAREA" in a
    assert "LAYER nwell" in blk and "LAYER pwell" in blk
    if "MACRO umc_tap_1" in text:
        t = text[text.index("MACRO umc_tap_1"):]
        assert t.split("\n")[1].strip() == "CLASS CORE WELLTAP ;"


def _bad(args, capsys):
    rc = cli.main(["check", *args, "-q"])
    err = capsys.readouterr().err.strip().splitlines()
    return rc, err


def test_bad_inputs(good, tmp_path, capsys):
    d, lef, site = good
    rc, err = _bad(["--lef", lef, "--gds", str(tmp_path / "nope.gds")], capsys)
    assert rc == 2 and err == [f"{tmp_path / 'nope.gds'}: no such file"]
    raw = open(GDS, "rb").read()
    tr = tmp_path / "trunc.gds"
    tr.write_bytes(raw[: len(raw) // 2])
    rc, err = _bad(["--lef", lef, "--gds", str(tr)], capsys)
    assert rc == 2 and len(err) == 1 and err[0].startswith(f"{tr}: cannot read GDS")
    ng = tmp_path / "not.gds"
    ng.write_text("hello\n")
    rc, err = _bad(["--lef", lef, "--gds", str(ng)], capsys)
    assert rc == 2 and err == [f"{ng}: not a GDSII file (no HEADER record)"]
    bl = tmp_path / "bad.lef"
    bl.write_text("VERSION 5.8 ;\nMACRO x\n  CLASS CORE ;\n  SIZE 1 2 ;\nEND x\n")
    rc, err = _bad(["--lef", str(bl), "--gds", GDS], capsys)
    assert rc == 2 and err == [f"{bl}:4: SIZE must be '<w> BY <h>' in x"]
    br = tmp_path / "bad.rules"
    br.write_text(open(os.path.join(ROOT, "rules", "umc.rules")).read() + "m1.2 0.14\n")
    n = len(br.read_text().splitlines())
    rc, err = _bad(["--lef", lef, "--gds", GDS, "--rules", str(br)], capsys)
    assert rc == 2 and len(err) == 1 and err[0].startswith(f"{br}:{n}: ")
    assert not (tmp_path / "umcheck.json").exists()
