"""Comparison bench (flow/compare.py): real delays on a short run, a planted wrong side input
that must fail as "no transition", and bad input giving exit 2 with one line."""
import os
import re
import subprocess
import sys

import pytest

from conftest import ROOT, need_files

HD = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.ref", "sky130_fd_sc_hd", "gds",
                  "sky130_fd_sc_hd.gds")


@pytest.fixture(autouse=True)
def _kit():
    need_files(HD)


def _cli(*args):
    return subprocess.run([sys.executable, "-m", "flow.compare", "-j", "2", *args],
                          capture_output=True, text=True, cwd=ROOT)


def _row(text, cell):
    rows = [l for l in text.splitlines() if l.startswith(f"| {cell} |")]
    assert len(rows) == 1, (cell, text)
    return [f.strip() for f in rows[0].strip("|").split("|")]


def test_xor2_against_hd(umc_gds, tmp_path):
    out = tmp_path / "compare.md"
    res = _cli("--cells", "umc_xor2_1", "--corners", "tt", "--out", str(out), "--work", str(tmp_path / "w"))
    assert res.returncode == 0, res.stdout + res.stderr
    text = out.read_text()
    for cell in ("umc_xor2_1", "sky130_fd_sc_hd__xor2_1"):
        name, area, d5, d20, energy = _row(text, cell)
        area, d5, d20, energy = map(float, (area, d5, d20, energy))
        assert area > 0 and energy > 0
        assert 10 < d5 < 2000 and 10 < d20 < 2000, (cell, d5, d20)
        assert d20 > d5, (cell, d5, d20)
    assert "umc_xor2_1 / sky130_fd_sc_hd__xor2_1" in text
    assert "ngspice" in text and "sky130.lib.spice" in text
    assert "## PDL/SSS vs static twins" in text


def test_wrong_side_input_fails(umc_gds, tmp_path):
    """A planted model: nand8 described as nor8, so its 'sensitizing' side inputs are all 0 and
    the real nand8 output never moves. The bench must say so, not print a delay."""
    vdir = tmp_path / "v"
    vdir.mkdir()
    src = (ROOT / "verilog" / "umc_nand8_1.v").read_text()
    bad = src.replace("~(A0 & A1 & A2 & A3 & A4 & A5 & A6 & A7)", "~(A0 | A1 | A2 | A3 | A4 | A5 | A6 | A7)")
    assert bad != src
    (vdir / "umc_nand8_1.v").write_text(bad)
    out = tmp_path / "compare.md"
    res = _cli("--cells", "umc_nand8_1", "--corners", "tt", "--out", str(out),
               "--verilog", str(vdir), "--work", str(tmp_path / "w"))
    assert res.returncode == 1, res.stdout + res.stderr
    assert "no transition" in res.stdout
    text = out.read_text()
    name, area, d5, d20, energy = _row(text, "umc_nand8_1")
    assert d5 == d20 == energy == "FAIL"
    assert re.search(r"umc_nand8_1 tt: .*no transition", text)
    # the hd reference beside it is still measured
    assert float(_row(text, "sky130_fd_sc_hd__nand4_1")[2]) > 0


def test_missing_gds_exit_2(tmp_path):
    """An empty GDS folder: the missing cell is named, nothing is simulated or written."""
    out = tmp_path / "compare.md"
    res = _cli("--cells", "umc_xor2_1", "--gds-dir", str(tmp_path), "--out", str(out))
    assert res.returncode == 2
    lines = res.stderr.strip().splitlines()
    assert len(lines) == 1 and "umc_xor2_1.gds: missing GDS" in lines[0], res.stderr
    assert not out.exists() and not list(tmp_path.glob(".compare.*"))


def test_pdk_root_unset_exit_2(tmp_path):
    env = {k: v for k, v in os.environ.items() if k != "PDK_ROOT"}
    out = tmp_path / "compare.md"
    res = subprocess.run([sys.executable, "-m", "flow.compare", "--out", str(out)],
                         capture_output=True, text=True, cwd=ROOT, env=env)
    assert res.returncode == 2
    assert len(res.stderr.strip().splitlines()) == 1 and "PDK_ROOT" in res.stderr
    assert not out.exists()


def test_pdl_and8_against_static_twin(umc_gds, tmp_path):
    """The dynamic bench: pdl_and8 clocked, against and8_1; real delays and a clock share of the
    energy."""
    out = tmp_path / "compare.md"
    res = _cli("--cells", "umc_pdl_and8", "--corners", "tt", "--out", str(out), "--work", str(tmp_path / "w"))
    assert res.returncode == 0, res.stdout + res.stderr
    text = out.read_text()
    row = [l for l in text.splitlines() if l.startswith("| umc_pdl_and8 | umc_and8_1 |")]
    assert len(row) == 1, text
    f = [x.strip() for x in row[0].strip("|").split("|")]
    d5 = [float(x) for x in f[3].split(" / ")]
    d20 = [float(x) for x in f[4].split(" / ")]
    assert all(10 < x < 2000 for x in d5 + d20) and d20[0] > d5[0] and d20[1] > d5[1], f
    e = re.match(r"([\d.]+) \(([\d.]+)\) / ([\d.]+)", f[5])
    edyn, eclk, etwin = map(float, e.groups())
    assert 0 < eclk < edyn and etwin > 0, f


def test_dynamic_wrong_precharge_value_fails(umc_gds, tmp_path):
    """A planted wrong clocking model: pdl_and8's inputs declared low in precharge (they are high),
    so the input rises in evaluate and Y never falls. The bench must say so, not print a delay."""
    from flow import compare_dynamic
    twin, clocks, pre, side = compare_dynamic.DYNAMIC["umc_pdl_and8"]
    old = compare_dynamic.DYNAMIC["umc_pdl_and8"]
    compare_dynamic.DYNAMIC["umc_pdl_and8"] = (twin, clocks, 1 - pre, side)
    try:
        x = compare_dynamic.bench("umc_pdl_and8", "tt", tmp_path, umc_gds.parent, 50.0, (5.0,))
    finally:
        compare_dynamic.DYNAMIC["umc_pdl_and8"] = old
    assert x["delay"] == {} and x["energy"] is None
    assert x["errors"] and all("no transition" in e for e in x["errors"]), x["errors"]
