"""umcheck: each planted fault (tests/cases/umcheck/plant.py, made from our good library at
test time) is flagged by the check that owns it, naming the cell; the clean library gives
nothing; bad input gives one `file:line: what` line and exit 2."""
import json
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "tests", "cases", "umcheck"))
GDS = os.path.join(ROOT, "build", "gds", "umc.gds")
VDIR = os.path.join(ROOT, "verilog")

from umcheck import cli, lefwrite  # noqa: E402


@pytest.fixture(scope="session")
def good(umc_gds, tmp_path_factory):
    """The good library's LEF. build/gds comes from the umc_gds fixture (conftest.py): built
    from source under build/.gds.lock when missing, once for every worker; a build that does
    not leave umc.gds fails here, naming the file."""
    assert os.path.samefile(umc_gds.parent, os.path.dirname(GDS)), (umc_gds, GDS)
    assert os.path.isfile(GDS), f"{GDS}: missing after cells/build.py (the umc_gds fixture)"
    d = tmp_path_factory.mktemp("umc")
    lef, site = str(d / "umc.lef"), str(d / "umc_site.lef")
    lefwrite.write(GDS, lef, site_out=site)
    return d, lef, site


def verilog_models(vdir=VDIR) -> list[str]:
    """The library's Verilog models; none is an error (the clean run checks pins against them)."""
    vs = sorted(os.path.join(vdir, f) for f in os.listdir(vdir) if f.endswith(".v"))
    assert vs, f"{vdir}: no Verilog models (*.v)"
    return vs


def test_verilog_models_missing_is_an_error(tmp_path):
    with pytest.raises(AssertionError, match="no Verilog models"):
        verilog_models(str(tmp_path))
    assert len(verilog_models()) >= 20


def _run(args, out):
    rc = cli.main(["check", *args, "--out", str(out), "-q"])
    js = json.load(open(os.path.join(out, "umcheck.json")))
    return rc, js


def test_clean_library_finds_nothing(good, tmp_path):
    d, lef, site = good
    args = ["--lef", lef, "--tlef", site, "--gds", GDS, "--verilog", ",".join(verilog_models())]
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


def lef_problems(text: str, site_text: str) -> list[str]:
    """What the written LEF gets wrong against the issue (empty: nothing)."""
    bad = []
    if "SITE umc_site\n  CLASS CORE ;\n  SYMMETRY Y ;\n  SIZE 0.480 BY 3.330 ;" not in site_text:
        bad.append("site")
    if "MACRO umc_clkinv_pair\n" not in text:
        return bad + ["no umc_clkinv_pair"]
    blk = text[text.index("MACRO umc_clkinv_pair"):text.index("END umc_clkinv_pair")]
    for pin in ("CLK", "CLKB"):
        p = blk[blk.index(f"PIN {pin}\n"):blk.index(f"END {pin}\n")] if f"PIN {pin}\n" in blk else ""
        if not ("USE CLOCK" in p and "DIRECTION OUTPUT" in p and "ANTENNADIFFAREA" in p):
            bad.append(f"clkinv_pair {pin}")
    a = blk[blk.index("PIN A\n"):blk.index("END A\n")] if "PIN A\n" in blk else ""
    if not ("DIRECTION INPUT" in a and "ANTENNAGATEAREA" in a):
        bad.append("clkinv_pair A")
    if not ("LAYER nwell" in blk and "LAYER pwell" in blk):
        bad.append("clkinv_pair wells")
    # the library has a tap cell (flow.common.TAP_CELL): its macro must be there, a WELLTAP
    if "MACRO umc_tap_1\n" not in text:
        bad.append("no umc_tap_1")
    elif text[text.index("MACRO umc_tap_1\n"):].split("\n")[1].strip() != "CLASS CORE WELLTAP ;":
        bad.append("umc_tap_1 class")
    return bad


def test_lef_writer_matches_issue(good):
    d, lef, site = good
    text, st = open(lef).read(), open(site).read()
    assert lef_problems(text, st) == []
    # every check catches its planted fault
    tap, ck = text.index("MACRO umc_tap_1\n"), text.index("MACRO umc_clkinv_pair\n")
    plants = {
        "site": (text, st.replace("SYMMETRY Y ;", "SYMMETRY X Y ;")),
        "clkinv_pair CLK": (text[:ck] + text[ck:].replace("USE CLOCK", "USE SIGNAL", 1), st),
        "clkinv_pair A": (text.replace("ANTENNAGATEAREA", "ANTENNAXAREA"), st),
        "clkinv_pair wells": (text.replace("LAYER pwell", "LAYER pw"), st),
        "no umc_tap_1": (text[:tap] + text[text.index("END umc_tap_1\n", tap) + 15:], st),
        "umc_tap_1 class": (text[:tap] + text[tap:].replace("CLASS CORE WELLTAP ;", "CLASS CORE ;", 1), st),
    }
    for want, (t, s) in plants.items():
        assert want in lef_problems(t, s), (want, lef_problems(t, s))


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
