"""cdl/umc.cdl follows schematics/; cell functions and arcs derived from truth tables."""
import shutil
import subprocess
import sys

from conftest import ROOT
from char import cdl, cells as cells_mod, datasheet
from flow.common import SCHEM_DIR


def test_cdl_is_generated_from_schematics():
    assert (ROOT / "cdl" / "umc.cdl").read_text() == cdl.generate(), \
        "cdl/umc.cdl is stale: python3 -m char.cdl"


def test_cdl_follows_a_schematic_change(tmp_path):
    """A changed device width in a schematic copy changes the generated CDL (and --check fails)."""
    sdir = tmp_path / "schematics"
    shutil.copytree(SCHEM_DIR, sdir)
    f = sdir / "umc_inv_1.spice"
    f.write_text(f.read_text().replace("w=0.65", "w=0.75").replace("w=0.63", "w=0.75"))
    text = cdl.generate(sdir)
    assert text != cdl.generate()
    assert "MN1 Y A VGND VNB nfet_01v8_lvt m=1 w=0.75 l=0.15" in text
    assert "*.PININFO A:I VGND:I VNB:I VPB:I VPWR:I Y:O" in text


def test_cdl_bad_schematic_is_one_line_error(tmp_path):
    (tmp_path / "umc_bad.spice").write_text(".subckt umc_bad A Y VPWR VGND VPB VNB\nXM1 Y A VGND nfet\n.ends\n")
    r = subprocess.run([sys.executable, "-c", "import sys; sys.path.insert(0, '.');"
                        "from char import cdl; from umcheck.errors import InputError\n"
                        f"try:\n cdl.generate('{tmp_path}')\nexcept InputError as e:\n print(e); sys.exit(2)"],
                       capture_output=True, text=True, cwd=ROOT)
    assert r.returncode == 2 and "umc_bad.spice:1:" in r.stdout


def test_function_and_arcs_from_a_truth_table():
    ins = ["A", "B", "C"]
    vecs = [(a, b, c) for a in (0, 1) for b in (0, 1) for c in (0, 1)]
    xor = [a ^ b ^ c for a, b, c in vecs]
    maj = [int(a + b + c >= 2) for a, b, c in vecs]
    cell = cells_mod.Cell("t", None, ins, ["X", "M"], vecs, list(zip(xor, maj)), 1.0, 3.33)
    cell.arcs = cells_mod.arcs(cell)
    # the expression evaluates to the table
    for o, col in (("X", xor), ("M", maj)):
        f = cell.function(o).replace("!", " not ").replace("&", " and ").replace("|", " or ")
        for v, e in zip(vecs, col):
            assert int(eval(f, {}, dict(zip(ins, map(bool, v))))) == e, (o, v)
    senses = {(a.inp, a.out): set() for a in cell.arcs}
    for a in cell.arcs:
        senses[(a.inp, a.out)].add(a.sense)
        assert len(a.sides) == 2
    assert senses[("A", "X")] == {"positive_unate", "negative_unate"}
    assert senses[("A", "M")] == {"positive_unate"}
    assert cells_mod.expression(["A"], [(0,)]) == "(!A)"
    assert cells_mod.expression([], [()]) == "1"


def test_equivalent_wl_from_schematic(tmp_path):
    """Eq. 1 and 2: two parallel W/L=4 pull-downs give 8, two stacked give 2."""
    sch = tmp_path / "t.spice"
    sch.write_text(".subckt t A B Y VGND VNB VPB VPWR\n"
                   "XN1 Y A m VNB sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.15\n"
                   "XN2 m B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.15\n"
                   "XP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.6 l=0.15\n"
                   "XP2 Y B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.6 l=0.15\n.ends\n")
    vecs = [(0, 0), (0, 1), (1, 0), (1, 1)]
    cell = cells_mod.Cell("t", None, ["A", "B"], ["Y"], vecs, [(1,), (1,), (1,), (0,)], 1.0, 3.33)
    rows = dict(datasheet.equivalent_wl(sch, cell))
    assert rows[(0, 0)]["Y"][:2] == (1, "pull-up") and abs(rows[(0, 0)]["Y"][2] - 8.0) < 1e-9
    assert abs(rows[(0, 1)]["Y"][2] - 4.0) < 1e-9
    assert rows[(1, 1)]["Y"][:2] == (0, "pull-down") and abs(rows[(1, 1)]["Y"][2] - 2.0) < 1e-9
