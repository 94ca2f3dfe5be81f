"""Our own layout-rule checks: clean on the library, and each planted fault caught."""
import subprocess
import sys

import klayout.db as db
import pytest

from conftest import ROOT
from umcheck import layoutrules

sys.path.insert(0, str(ROOT / "tests" / "cases" / "layoutrules"))
import plant_layout  # noqa: E402,F401


def test_library_is_clean(umc_gds):
    per = layoutrules.run(str(umc_gds))
    assert len(per) >= 11
    assert {c: [f.rule for f in fs] for c, fs in per.items() if fs} == {}


@pytest.mark.parametrize("cell,fault,rule", [
    ("umc_inv_1", "npc_short", "licon.15"),
    ("umc_inv_2", "no_lvtn", "device"),
    ("umc_buf_2", "lvtn_short", "lvtn.4b"),
    ("umc_inv_4", "endcap", "poly.8"),
    ("umc_conb_1", "licon_gate", "licon.11"),
    ("umc_clkinv_pair", "implant_short", "nsd.5a"),
    ("umc_inv_1", "licon_low", "licon.5c"),
])
def test_planted_fault_is_caught(umc_gds, tmp_path, cell, fault, rule):
    out = tmp_path / f"{cell}_{fault}.gds"
    subprocess.run([sys.executable, str(ROOT / "tests/cases/layoutrules/plant_layout.py"),
                    str(umc_gds), cell, fault, str(out)], check=True)
    per = layoutrules.run(str(out), cells=[cell])
    rules = {f.rule for f in per[cell]}
    assert rule in rules, f"{fault} not caught by {rule}: {rules}"
    # the CLI fails and writes a marker database naming the cell
    res = subprocess.run([sys.executable, "-m", "umcheck.layoutrules", "--gds", str(out),
                          "--cells", cell, "--out", str(tmp_path / "rep")],
                         capture_output=True, text=True, cwd=ROOT)
    assert res.returncode == 1
    assert cell in res.stdout and rule in res.stdout
    rdb_text = (tmp_path / "rep" / "layout_rules.lyrdb").read_text()
    assert cell in rdb_text and "<item>" in rdb_text


def test_not_gds_is_a_clear_error(tmp_path):
    bad = tmp_path / "bad.gds"
    bad.write_text("this is not a GDS file\n")
    res = subprocess.run([sys.executable, "-m", "umcheck.layoutrules", "--gds", str(bad)],
                         capture_output=True, text=True, cwd=ROOT)
    assert res.returncode == 2
    assert str(bad) in res.stderr and "not a GDS" in res.stderr
    assert len(res.stderr.strip().splitlines()) == 1
