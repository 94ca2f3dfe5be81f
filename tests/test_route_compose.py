"""Composed static cells (cells/compose.py; static.COMPOSED, in the library or LAID): built from source, they
pass Magic and KLayout DRC between taps and in the abutment array, LVS against
schematics/<cell>.spice, our own layout rules and the extracted-netlist simulation against
verilog/<cell>.v at tt and ss.  The nets between blocks run on met1 trunks: a copy with the
x1 trunk of umc_cmp2 cut in the middle fails LVS.  Existing cells do not change (the new
compile_cell options are opt-in): tests/test_build_deterministic.py and the sign-off tests
cover them."""
from __future__ import annotations

import re
import shutil

import klayout.db as db
import pytest

from cells import static
from test_dynamic_layout import _py

# every composed cell whose layout is finished: the library's and the pending LAID ones
LAID = sorted(static.COMPOSED & (set(static.CELLS) | set(static.LAID)))


def _row(names, files, out):
    """TAP | names... | TAP flat in one row, as flow/arrays.py builds a run, without its
    latch-up check (a planted fault must reach the DRC tools).  Returns the top cell name."""
    from flow import arrays
    lib = arrays.Library({n: files[n] for n in set(names)})
    top = lib.ly.create_cell("row")
    x = 0
    for n in names:
        lib.place(top, n, x, 0, False, lib.height(n))
        x += lib.width(n)
    top.flatten(True)
    for c in list(lib.ly.top_cells()):
        if c.cell_index() != top.cell_index():
            c.delete()
    lib.ly.write(str(out))
    return "row"


@pytest.fixture(scope="module")
def laid(umc_gds, tmp_path_factory):
    """The LAID cells built from source next to our tap cell."""
    from cells.template import Template, new_layout
    from umcheck import rules
    d = tmp_path_factory.mktemp("cmp")
    shutil.copy(umc_gds.parent / "umc_tap_1.gds", d / "umc_tap_1.gds")
    for name in LAID:
        ly = new_layout()
        static.build(ly, Template(rules.load()), only={name})
        ly.write(str(d / f"{name}.gds"))
    return d


def test_laid_cells_are_pending_and_composed():
    assert LAID and set(static.LAID) <= set(static.PENDING) and not set(static.LAID) & set(static.CELLS)
    assert set(static.LAID) <= static.COMPOSED


def test_latchup_next_to_itself_between_taps(laid, tmp_path):
    """flow/arrays.py puts a cell next to itself between two taps.  Not a width limit but the
    latch-up condition itself (flow.arrays.latchup: every diffusion within tap.max_distance of
    a contacted tap of its well, Manhattan): it holds for TAP | cell | cell | TAP, and a cell
    that carries its own taps (umc_eq8_1, 37.44 um, wider than the rule) is latch-up clean on
    its own, with no tap cell at all."""
    from flow import arrays
    from flow.common import TAP_CELL
    from umcheck import rules
    lu = rules.load().nm("tap.max_distance")
    files = {n: laid / f"{n}.gds" for n in LAID + [TAP_CELL]}
    own = []
    for name in LAID:
        cell = db.Layout()
        cell.read(str(files[name]))
        tapped = cell.find_layer(65, 44) is not None and not cell.top_cell().bbox_per_layer(
            cell.find_layer(65, 44)).empty()
        for k, names in enumerate(([TAP_CELL, name, name, TAP_CELL], [name] if tapped else [])):
            if not names:
                continue
            top = _row(names, files, tmp_path / f"{name}_{k}.gds")
            ly = db.Layout()
            ly.read(str(tmp_path / f"{name}_{k}.gds"))
            bad = arrays.latchup(ly, ly.cell(top), lu)
            assert not bad, (name, names, bad[:3])
        if tapped:
            own.append((name, cell.top_cell().bbox().width()))
    # umc_eq8_1 carries its own taps and is wider than the latch-up distance
    assert any(n == "umc_eq8_1" and w > lu for n, w in own), own


def test_removed_internal_tap_fails_latchup(laid, tmp_path):
    """Planted fault: umc_eq8_1 with one of its two internal tap columns removed (the tap
    diffusion of the left one deleted in a copy).  Next to itself between two tap cells, part
    of the second copy is then out of reach of every tap: flow/arrays.py refuses to build the
    abutment array (latch-up, not width), and Magic's drc(full) reports LU.2 / LU.3 on the
    same row built without that check."""
    from flow import arrays, drc
    from flow.common import TAP_CELL
    from umcheck.errors import InputError
    name = "umc_eq8_1"
    ly = db.Layout()
    ly.read(str(laid / f"{name}.gds"))
    top = ly.cell(name)
    tap = ly.find_layer(65, 44)
    w = top.bbox().width()
    gone = [s for s in top.shapes(tap).each() if s.bbox().center().x < w // 2]
    assert len(gone) == 2, "expected the p+ and n+ tap of the left tap column"
    boxes = [s.bbox() for s in gone]
    licon = ly.find_layer(66, 44)
    for s in [s for s in top.shapes(licon).each() if any(b.contains(s.bbox().center()) for b in boxes)]:
        top.shapes(licon).erase(s)             # its licons go with it
    for s in gone:
        top.shapes(tap).erase(s)
    d = tmp_path / "cut"
    d.mkdir()
    shutil.copy(laid / f"{TAP_CELL}.gds", d / f"{TAP_CELL}.gds")
    ly.write(str(d / f"{name}.gds"))
    files = {n: d / f"{n}.gds" for n in (name, TAP_CELL)}
    with pytest.raises(InputError, match=r"LU\.[23]"):
        arrays.abutment_array([name], TAP_CELL, files, tmp_path / "a.gds")
    row = _row([TAP_CELL, name, name, TAP_CELL], files, tmp_path / "row.gds")
    n, rpt = drc.magic_drc(tmp_path / "row.gds", row, tmp_path / "drc")
    text = open(rpt).read()
    assert n > 0 and re.search(r"RULE \d+ .*\(LU\.[23]\)", text), text[:2000]
    # the sign-off sim refuses it: without VPB / VNB pins it must carry taps that cover it
    from flow import sim
    ok, msg, _ = sim.check_cell(name, d / f"{name}.gds", tmp_path / "sim")
    assert not ok and "lacks ports ['VPB', 'VNB'] and its own taps (2 contacted tap shape(s)) do not cover it" in msg, msg
    assert "LU.2" in msg or "LU.3" in msg, msg
    # the intact cell in the same row: no latch-up error
    good = {n2: laid / f"{n2}.gds" for n2 in (name, TAP_CELL)}
    row = _row([TAP_CELL, name, name, TAP_CELL], good, tmp_path / "row_ok.gds")
    n, rpt = drc.magic_drc(tmp_path / "row_ok.gds", row, tmp_path / "drc_ok")
    assert n == 0, open(rpt).read()[:2000]


def test_drc_lvs_sim_clean(laid, tmp_path):
    """The whole sign-off (python3 -m flow.signoff, steps drc, kdrc, lvs, sim) of every laid
    composed cell: DRC (both decks, between taps and in one abutment array of all of them), LVS,
    and the extracted R+C simulation at tt and ss against the Verilog model on the cell's walk
    (flow/vref.py walk(): every vector up to vref.EXHAUSTIVE_MAX inputs, umc_cmp2's 4 inputs:
    17; the stated set of vref.stated() for umc_eq8_1's 16 inputs: 139).  umc_eq8_1 carries its
    own taps: simulated with VPWR and VGND only, its extracted subckt has no VPB / VNB and every
    body on its rail (flow/sim.py supply_ports())."""
    from flow import netlist, vref
    rc, out = _py(["flow.signoff", "--cells", *LAID, "--gds-dir", str(laid), "--out", str(tmp_path),
                   "--steps", "drc,kdrc,lvs,sim", "-j", "2"])
    assert rc == 0, out
    for name in LAID:
        for step in ("drc", "kdrc", "lvs"):
            assert re.search(rf"^\[{step}\s*\] {name}\s+PASS", out, re.M), out
        sim = re.search(rf"^\[sim\s*\] {name}\s+PASS (.*tt: (\d+) vectors ok.*ss: (\d+) vectors ok.*)$", out, re.M)
        assert sim, out
        ins, _, vecs, _ = vref.expected(name, tmp_path / "vref")
        n = len(vecs)
        assert int(sim[2]) == int(sim[3]) == n, (name, n, sim[1])
        if len(ins) <= vref.EXHAUSTIVE_MAX:
            assert vecs == vref.vectors(len(ins)) and n == 2 ** len(ins) + 1 and "stated" not in sim[1], sim[1]
        else:
            assert n == len(vref.stated(ins, lambda v: [(0,)] * len(v))) and "stated walk" in sim[1], sim[1]
        ports = netlist.subckt(tmp_path / "sim" / name / f"{name}.pex.spice", name)["ports"]
        if name == "umc_eq8_1":
            assert "own taps: VPB=VPWR, VNB=VGND" in sim[1], sim[1]
            assert {"VPWR", "VGND"} <= set(ports) and not {"VPB", "VNB"} & set(ports), ports
            assert n == 8 * 5 + 2 + vref.RANDOM_VECTORS + 1, n
        else:
            assert {"VPWR", "VGND", "VPB", "VNB"} <= set(ports) and "own taps" not in sim[1], (ports, sim[1])


def test_layout_rules_clean(laid, tmp_path):
    for name in LAID:
        rc, out = _py(["umcheck.layoutrules", "--gds", str(laid / f"{name}.gds"), "--out", str(tmp_path)])
        assert rc == 0 and "0 finding(s)" in out, out


def test_cut_trunk_fails_lvs(laid, tmp_path):
    """Planted fault: the x1 met1 trunk of umc_cmp2 (row 1665, from the first block to the
    last) cut in the middle of the cell: LVS must report the open."""
    name = "umc_cmp2"
    ly = db.Layout()
    ly.read(str(laid / f"{name}.gds"))
    top = ly.cell(name)
    m1 = ly.find_layer(68, 20)
    reg = db.Region(top.begin_shapes_rec(m1))
    xm = top.bbox().center().x
    cut = db.Box(xm - 100, 1665 - 115, xm + 100, 1665 + 115)
    assert (db.Region(cut) - reg).is_empty(), "no trunk under the cut"
    top.shapes(m1).clear()
    top.shapes(m1).insert(reg - db.Region(cut))
    cutdir = shutil.copytree(laid, tmp_path / "cut")      # the tap cell and the cells, then the cut one
    ly.write(str(cutdir / f"{name}.gds"))
    rc, out = _py(["flow.signoff", "--steps", "lvs", "--cells", name, "--gds-dir", str(cutdir),
                   "--out", str(tmp_path / "o")])
    lvs = re.search(rf"^\[lvs\s*\] {name}\s+(PASS|FAIL)", out, re.M)
    assert rc == 1 and lvs and lvs[1] == "FAIL", out


def test_composed_build_ignores_hash_salt(laid, tmp_path):
    """The composed cells are a pure function of the source too: rebuilt under another str
    hash salt they equal the fixture's build shape for shape."""
    import os
    import subprocess
    import sys
    from conftest import ROOT
    code = ("import sys; sys.path.insert(0, '.'); from cells import static; "
            "from cells.template import Template, new_layout; from umcheck import rules; "
            f"ly = new_layout(); static.build(ly, Template(rules.load()), only=set({LAID!r})); "
            f"ly.write({str(tmp_path / 'h.gds')!r})")
    subprocess.run([sys.executable, "-c", code], cwd=ROOT, check=True, env={**os.environ, "PYTHONHASHSEED": "77"})
    rebuilt = db.Layout()
    rebuilt.read(str(tmp_path / "h.gds"))
    for name in LAID:
        one = db.Layout()
        one.read(str(laid / f"{name}.gds"))
        a, b = one.cell(name), rebuilt.cell(name)
        for li in one.layer_indexes():
            lb = rebuilt.find_layer(one.get_info(li))
            ra = db.Region(a.begin_shapes_rec(li))
            rb = db.Region(b.begin_shapes_rec(lb)) if lb is not None else db.Region()
            assert (ra ^ rb).is_empty(), f"{name} layer {one.get_info(li)} differs"


def _swapped_signoff_sim(laid, tmp_path, name, swap, least):
    """The sign-off sim step on a copy of `name` with its pin labels exchanged by `swap`
    (at least `least` labels): (exit code, output, the cell's [sim] line match)."""
    ly = db.Layout()
    ly.read(str(laid / f"{name}.gds"))
    top = ly.cell(name)
    n = 0
    for li in ly.layer_indexes():
        for s in list(top.shapes(li).each()):
            if s.is_text() and s.text_string in swap:
                t = s.text.dup()
                t.string = swap[t.string]
                s.text = t
                n += 1
    assert n >= least, "no pin labels swapped"
    d = shutil.copytree(laid, tmp_path / "swap")
    ly.write(str(d / f"{name}.gds"))
    rc, out = _py(["flow.signoff", "--steps", "sim", "--cells", name, "--gds-dir", str(d),
                   "--out", str(tmp_path / "o")])
    return rc, out, re.search(rf"^\[sim\s*\] {name}\s+(PASS|FAIL)(.*)$", out, re.M)


def test_swapped_gt_inputs_fail_simulation(laid, tmp_path):
    """Planted fault (issue 5): umc_cmp2 with A and B swapped (the pin labels A1<->B1 and
    A0<->B0 exchanged in a copy) computes B > A on GT; EQ is symmetric and stays right.  The
    extracted-netlist simulation against verilog/umc_cmp2.v must fail, on GT."""
    name = "umc_cmp2"
    rc, out, sim = _swapped_signoff_sim(laid, tmp_path, name, {"A1": "B1", "B1": "A1", "A0": "B0", "B0": "A0"}, 4)
    assert rc == 1 and sim and sim[1] == "FAIL", out
    assert "GT" in sim[2], sim[2]


def test_eq8_swapped_bits_fail_signoff_simulation(laid, tmp_path):
    """Planted fault: umc_eq8_1 with its pins A0 and A1 exchanged (labels swapped in a copy)
    compares {A1, A0} with {B1, B0} crossed; the sign-off's own sim step (its stated walk,
    flow/vref.py stated()) must fail it against the model."""
    name = "umc_eq8_1"
    rc, out, sim = _swapped_signoff_sim(laid, tmp_path, name, {"A0": "A1", "A1": "A0"}, 2)
    assert rc == 1 and sim and sim[1] == "FAIL", out
    # failed on the logic (a wrong Y at tt and at ss), not on a port or a tool
    assert re.search(r"tt: vector \d+ \(.*\): Y=[0-9.]+ V, expected [01]", sim[2]), sim[2]
    assert re.search(r"ss: vector \d+ \(.*\): Y=[0-9.]+ V, expected [01]", sim[2]), sim[2]
