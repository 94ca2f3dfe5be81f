"""umc_block: the whole flow (synthesis, place and route, merge, sign-off) on real views,
and each sign-off check shown to catch a planted fault."""
import json
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from block import run as flow  # noqa: E402
from block import signoff  # noqa: E402
from umcheck import rules as rules_mod  # noqa: E402
from umcheck.errors import InputError  # noqa: E402


@pytest.fixture(scope="module")
def block(tmp_path_factory, umc_gds):
    out = tmp_path_factory.mktemp("block")
    rc = flow.main(["--out", str(out), "--gds", str(umc_gds)])
    res = json.loads((out / "results.json").read_text())
    if (out / "summary.txt").is_file():          # .ci/run prints it (size, cells, STA, times)
        (ROOT / "build").mkdir(exist_ok=True)
        shutil.copy(out / "summary.txt", ROOT / "build" / "block_summary.txt")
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


def _drt_iterations(log: str) -> list[int]:
    """Detailed-route iteration numbers of an openroad log (optimization, guides tiles and
    stubborn tiles iterations are numbered in one sequence)."""
    return [int(n) for n in re.findall(r"DRT-0195\] Start (\d+)(?:st|nd|rd|th) [\w ]*iteration", log)]


def test_route_limits_from_the_table(block):
    """openroad ran with the rule table's counts (rules/umc.rules "run limits by count"):
    detailed route within run.droute_end_iter iterations, global route's extra iterations out
    of run.groute_congestion_iter; the summary states the limits."""
    _, _, out = block
    r = rules_mod.load()
    log = (out / "pnr" / "openroad.log").read_text()
    assert re.search(rf"^DRT_END_ITER {r['run.droute_end_iter']}$", log, re.M)
    iters = _drt_iterations(log)
    assert iters and iters == list(range(len(iters))) and max(iters) < r["run.droute_end_iter"], iters
    for k, n in re.findall(r"Start extra iteration (\d+)/(\d+)", log):
        assert int(n) == r["run.groute_congestion_iter"] and int(k) <= int(n)
    assert f"run.droute_end_iter {r['run.droute_end_iter']}" in (out / "summary.txt").read_text()


def test_detailed_route_stops_at_its_count(block, tmp_path):
    """The count bounds the router: the same globally routed block (umc_block.grt.odb, written
    just before detailed_route) routed with -droute_end_iter 1 stops after iteration 1 with
    violations left, a result the flow reports as a failure; the table's count reached 0."""
    _, res, out = block
    assert res["pnr"]["route_violations"] == 0
    tcl = tmp_path / "drt.tcl"
    tcl.write_text(f"read_db {out / 'pnr' / 'umc_block.grt.odb'}\nset_thread_count {flow.nproc()}\n"
                   "detailed_route -droute_end_iter 1 -verbose 1\n"
                   "puts \"DRT_VIOLATIONS [detailed_route_num_drvs]\"\nexit\n")
    r = subprocess.run([flow.tool("openroad"), "-no_init", "-no_splash", "-exit", str(tcl)], cwd=tmp_path,
                       capture_output=True, text=True)
    log = r.stdout + r.stderr
    assert _drt_iterations(log) == [0, 1], log[-2000:]
    m = re.search(r"^DRT_VIOLATIONS (\d+)", log, re.M)
    assert m and int(m.group(1)) > 0, log[-2000:]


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
    assert res["sim"]["phases"] == 2            # precharge and evaluate both compared
    assert res["sim"]["mismatches"] == 0


def test_every_library_cell_in_routed_netlist(block):
    """The block exercises the whole library: every cell of cells/build.py in the routed
    netlist (logic from synthesis or the RTL, taps and fill from the flow)."""
    sys.path.insert(0, str(ROOT / "cells"))
    from cells.build import cell_names
    _, res, _ = block
    missing = [c for c in cell_names() if not res["cells"].get(c)]
    assert not missing, f"library cells not in the routed block: {missing}"


def test_synthesis_chose_the_logic(block):
    """Most of the logic is chosen by Yosys/ABC, not instantiated by hand: the synthesized
    netlist holds cells the RTL never names, the 8-input static ones among them (wide map)."""
    _, res, _ = block
    rtl = "".join(p.read_text() for p in flow.RTL)
    hand = set(re.findall(r"^\s*(umc_\w+)\s+\w+\s*\(", rtl, re.M))
    chosen = {c for c, n in res["synth"]["cells"].items() if n and c not in hand}
    assert res["synth"]["abc"]
    assert {"umc_nand8_1", "umc_conb_1"} <= chosen, chosen
    assert len(chosen) >= 6, chosen
    synthesized = sum(n for c, n in res["synth"]["cells"].items() if c in chosen)
    assert synthesized > 4 * sum(n for c, n in res["synth"]["cells"].items() if c in hand)


def test_sta_both_corners(block):
    _, res, _ = block
    tt, ss = res["sta"]["tt"], res["sta"]["ss"]
    assert tt["slack"] is not None and ss["slack"] is not None and tt["path"]
    assert ss["arrival"] > tt["arrival"] > 0     # the slow corner is slower
    assert tt["slack"] >= 0 and ss["slack"] >= 0, (tt["path"], tt["slack"], ss["path"], ss["slack"])


def test_sta_reports_a_violated_clock(block, tmp_path):
    """The slack check can fail: the routed block under a clock shorter than its ss arrival."""
    _, res, out = block
    ss = res["sta"]["ss"]
    sdc = tmp_path / "fast.sdc"
    text = flow.SDC.read_text()
    period = round(ss["arrival"] - 0.5, 2)            # output delay 0.5 ns stays: slack < 0
    sdc.write_text(re.sub(r"-period\s+[\d.]+", f"-period {period}", text))
    assert sdc.read_text() != text
    pnr = out / "pnr"
    got = signoff.sta(flow.P.liberty("ss"), pnr / "umc_block.routed.v", flow.TOP, sdc,
                      pnr / "umc_block.spef", tmp_path, "ss")
    assert got["slack"] is not None and got["slack"] < 0, got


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


def test_sim_catches_swapped_clock_pair(block, tmp_path):
    """The clocked check: CLK and CLKB of umc_clkinv_pair swapped in the routed netlist
    makes the detectors evaluate in the wrong phase."""
    _, _, out = block
    v = (out / "pnr" / "umc_block.routed.v").read_text()
    m = re.search(r"umc_clkinv_pair \S+ \((.*?)\);", v, re.S)
    assert m
    body = m.group(1).replace(".CLK(", ".TMP(").replace(".CLKB(", ".CLK(").replace(".TMP(", ".CLKB(")
    bad = tmp_path / "bad.v"
    bad.write_text(v[:m.start(1)] + body + v[m.end(1):])
    res = signoff.simulate(bad, "umc_block", flow.REF, flow.REF_TOP, flow.P.verilog_models(), tmp_path,
                           clock=flow.CLOCK, extra=flow.directed_vectors())
    assert res["evaluate_mismatches"] > 0 and res["precharge_mismatches"] > 0


def _rtl_sim(tmp_path, text=None, defines=()):
    tmp_path.mkdir(parents=True, exist_ok=True)
    rtl = flow.RTL[0]
    if text is not None:
        rtl = tmp_path / "rtl.v"
        rtl.write_text(text)
    return signoff.simulate(rtl, flow.TOP, flow.REF, flow.REF_TOP, flow.P.verilog_models(), tmp_path,
                            clock=flow.CLOCK, extra=flow.directed_vectors(), defines=list(defines))


def test_rtl_with_pdl_and8_equals_reference(tmp_path):
    """The dynamic step: the RTL with `define UMC_PDL_AND8 (umc_pdl_and8 clocked from
    umc_clkinv_pair, its Verilog model) equals the reference in both phases, and the check
    sees a PDL cell clocked with the wrong polarity."""
    ok = _rtl_sim(tmp_path / "ok", defines=["UMC_PDL_AND8"])
    assert ok["vectors"] >= 1000 and ok["mismatches"] == 0
    text = flow.RTL[0].read_text()
    pins = ".A7(a[7]), .CLK(clk), .CLKB(clkb)"
    assert text.count(pins) == 1
    bad = _rtl_sim(tmp_path / "bad", text.replace(pins, ".A7(a[7]), .CLK(clkb), .CLKB(clk)"),
                   defines=["UMC_PDL_AND8"])
    assert bad["mismatches"] > 0


def test_sim_sees_precharge_fault(tmp_path):
    """A detector that is right in evaluate but not precharged (its terms not clock-gated)
    fails only in the precharge phase."""
    text = flow.RTL[0].read_text()
    old = "wire [31:0] t_eq = ~(clk_bit & (a ^ b));"
    assert old in text
    bad = _rtl_sim(tmp_path, text.replace(old, "wire [31:0] t_eq = ~(a ^ b);"))
    assert bad["precharge_mismatches"] > 0 and bad["evaluate_mismatches"] == 0


def test_pdl_define_needs_every_view(tmp_path):
    """UMC_PDL_AND8 is set only when LEF, Liberty, CDL and Verilog model all have the cell."""
    from types import SimpleNamespace
    lib, cdl, model = tmp_path / "x.lib", tmp_path / "x.cdl", tmp_path / "umc_pdl_and8.v"
    lib.write_text('library (x) {\n  cell ("umc_pdl_and8") {\n  }\n}\n')
    cdl.write_text(".SUBCKT umc_pdl_and8 A0 Y\n.ENDS\n")
    model.write_text("module umc_pdl_and8; endmodule\n")
    full = dict(cells=["umc_pdl_and8"], libs={"tt": lib}, cdl=cdl, models=[model])
    assert flow.pdl_cells(SimpleNamespace(**full)) == ["umc_pdl_and8"]
    for key, empty in (("cells", []), ("models", [])):
        assert flow.pdl_cells(SimpleNamespace(**dict(full, **{key: empty}))) == []
    lib2 = tmp_path / "y.lib"
    lib2.write_text('library (x) {\n  cell ("umc_and8_1") {\n  }\n}\n')
    assert flow.pdl_cells(SimpleNamespace(**dict(full, libs={"tt": lib2}))) == []
    cdl2 = tmp_path / "y.cdl"
    cdl2.write_text(".SUBCKT umc_and8_1 A0 Y\n.ENDS\n")
    assert flow.pdl_cells(SimpleNamespace(**dict(full, cdl=cdl2))) == []


def test_netlist_to_spice_rejects_unknown_cell(block, tmp_path):
    _, _, out = block
    v = (out / "pnr" / "umc_block.routed_pg.v").read_text().replace("umc_inv_1 ", "umc_nosuch_1 ", 1)
    bad = tmp_path / "bad.v"
    bad.write_text(v)
    with pytest.raises(InputError, match="no .subckt umc_nosuch_1"):
        signoff.verilog_to_spice(bad, "umc_block", flow.P.cdl(), tmp_path / "x.spice", "VPWR", "VGND")
