"""umc_block: the whole flow (synthesis, place and route, merge, sign-off) on real views,
and each sign-off check shown to catch a planted fault."""
import json
import re
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from block import run as flow  # noqa: E402
from block import signoff  # noqa: E402
from umcheck.errors import InputError  # noqa: E402


@pytest.fixture(scope="module")
def block(tmp_path_factory, umc_gds):
    out = tmp_path_factory.mktemp("block")
    rc = flow.main(["--out", str(out), "--gds", str(umc_gds)])
    res = json.loads((out / "results.json").read_text())
    return rc, res, out


def test_flow_passes(block):
    rc, res, out = block
    assert res["fail"] == [], res["fail"]
    assert rc == 0
    assert not res["views"]["standin"], "signed off on stand-in views"


def test_route_clean_and_sized(block):
    _, res, _ = block
    assert res["pnr"]["route_violations"] == 0
    assert 0 < res["pnr"]["utilization_pct"] < 100
    logic = {k: v for k, v in res["cells"].items() if "fill" not in k and "tap" not in k}
    assert sum(logic.values()) > 50
    assert res["cells"].get("umc_tap_1", 0) > 0 and any("fill" in k for k in res["cells"])
    assert res["cells"].get("umc_conb_1", 0) > 0


def test_drc_zero(block):
    _, res, _ = block
    assert res["magic_drc"]["errors"] == 0
    assert res["klayout_drc"]["errors"] == 0


def test_lvs_match(block):
    _, res, _ = block
    assert res["lvs"]["match"], res["lvs"]["detail"]


def test_sim_equal(block):
    _, res, _ = block
    assert res["sim"]["vectors"] >= 1000
    assert res["sim"]["mismatches"] == 0


def test_sta_both_corners(block):
    _, res, _ = block
    tt, ss = res["sta"]["tt"], res["sta"]["ss"]
    assert tt["slack"] is not None and ss["slack"] is not None and tt["path"]
    assert ss["arrival"] > tt["arrival"] > 0     # the slow corner is slower


# ---------------------------------------------------------------- planted faults
def test_drc_catches_planted_fault(block, tmp_path):
    import klayout.db as db
    _, _, out = block
    ly = db.Layout()
    ly.read(str(out / "gds" / "umc_block.gds"))
    top = ly.top_cell()
    m1 = ly.layer(68, 20)
    # a 0.10 um wide met1 sliver in the empty margin: below min width (m1.1)
    top.shapes(m1).insert(db.Box(1000, 1000, 1100, 3000))
    bad = tmp_path / "bad.gds"
    ly.write(str(bad))
    n_magic, _ = signoff.magic_drc(bad, top.name, tmp_path / "m")
    n_kl, _, cats = signoff.klayout_drc(bad, top.name, tmp_path / "k", 2)
    assert n_magic > 0
    assert n_kl > 0 and any(c.startswith("m1") for c in cats), cats


def test_lvs_catches_planted_fault(block, tmp_path):
    _, _, out = block
    sch = (out / "lvs" / "umc_block.schematic.spice").read_text()
    lines = sch.splitlines()
    i = next(k for k, l in enumerate(lines) if l.endswith(" umc_inv_1"))
    f = lines[i].split()
    f[1], f[2] = f[2], f[1]                     # swap two pins of one inverter
    lines[i] = " ".join(f)
    bad = tmp_path / "bad.spice"
    bad.write_text("\n".join(lines) + "\n")
    ok, why = signoff.lvs(out / "gds" / "umc_block.gds", "umc_block", bad, tmp_path)
    assert not ok, why


def test_sim_catches_planted_fault(block, tmp_path):
    _, _, out = block
    v = (out / "pnr" / "umc_block.routed.v").read_text()
    m = re.search(r"umc_inv_1 (\S+)\s+\(\.A\(([^)]*)\),\s*\.Y\(", v)
    assert m
    bad_v = v[:m.start()] + f"umc_buf_2 {m.group(1)} (.A({m.group(2)}),\n    .X(" + v[m.end():]
    bad = tmp_path / "bad.v"
    bad.write_text(bad_v)
    res = signoff.simulate(bad, "umc_block", flow.REF, flow.REF_TOP, flow.P.verilog_models(), tmp_path)
    assert res["mismatches"] > 0


def test_netlist_to_spice_rejects_unknown_cell(block, tmp_path):
    _, _, out = block
    v = (out / "pnr" / "umc_block.routed_pg.v").read_text().replace("umc_inv_1 ", "umc_nosuch_1 ", 1)
    bad = tmp_path / "bad.v"
    bad.write_text(v)
    with pytest.raises(InputError, match="no .subckt umc_nosuch_1"):
        signoff.verilog_to_spice(bad, "umc_block", flow.P.cdl(), tmp_path / "x.spice", "VPWR", "VGND")
