"""Make deliberately broken copies of a good cell GDS (for tests/test_signoff_*.py).

    python3 tests/cases/signoff/break_cell.py KIND IN.gds OUT.gds [--gap-nm N]

KIND
  m1_space  add a legal-size met1 island above the VGND rail, `gap` nm away from it
            (default m1.2 - 20 nm: a spacing error; m1.2 itself: legal)
  no_licon  delete every licon under the li1 shape of the output pin (first output
            label found), so the drains lose their only contact to the output net
  no_lvtn   delete the lvtn layer: the nfets become nfet_01v8, not _lvt
  cut_out   cut the output li1 (and its pin shape) between the nfet and the pfet
            drains, keeping the label on the pfet part: the output no longer falls
Figures come from the rule table (umcheck.rules).
"""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parents[3]))
from umcheck import rules as rules_mod  # noqa: E402

LI, LI_PIN, LI_LBL = (67, 20), (67, 16), (67, 5)
LICON, M1, LVTN = (66, 44), (68, 20), (125, 44)
OUTPUTS = ("Y", "X", "CLKB", "CLK", "LO", "HI")


def _load(src):
    ly = db.Layout()
    ly.read(str(src))
    return ly, ly.top_cell()


def _label(ly, top, names=OUTPUTS):
    li = ly.find_layer(*LI_LBL)
    found = {s.text_string: s.text_pos for s in top.shapes(li).each() if s.is_text()} if li is not None else {}
    for n in names:
        if n in found:
            return n, found[n]
    raise SystemExit(f"no output label {names} in cell")


def _net_poly(ly, top, pt):
    reg = db.Region(top.begin_shapes_rec(ly.layer(*LI))).merged()
    for p in reg.each():
        if p.inside(pt):
            return p
    raise SystemExit(f"no li1 shape under {pt}")


def m1_space(ly, top, r, gap_nm=None):
    gap = r.nm("m1.2") - 20 if gap_nm is None else gap_nm
    m1 = db.Region(top.begin_shapes_rec(ly.layer(*M1))).merged()
    bb = top.bbox()
    rail = [p.bbox() for p in m1.each() if p.bbox().bottom < 0 < p.bbox().top]
    if not rail:
        raise SystemExit("no VGND met1 rail across y=0")
    rail = max(rail, key=lambda b: b.width())
    w, length = max(r.nm("m1.1"), 200), 500                 # 0.2 x 0.5 um: width and area legal
    x0 = max(bb.left + 50, (bb.left + bb.right) // 2 - length // 2)
    y0 = rail.top + gap
    top.shapes(ly.layer(*M1)).insert(db.Box(x0, y0, x0 + length, y0 + w))
    return f"met1 island {gap} nm above the VGND rail"


def no_licon(ly, top, r):
    name, pt = _label(ly, top)
    poly = db.Region(_net_poly(ly, top, pt))
    lic = ly.layer(*LICON)
    n = 0
    for s in list(top.shapes(lic).each()):
        if not (db.Region(s.polygon) & poly).is_empty():
            s.delete()
            n += 1
    if not n:
        raise SystemExit("no licon under the output li1")
    return f"{n} licon(s) of {name} removed"


def no_lvtn(ly, top, r):
    li = ly.find_layer(*LVTN)
    if li is None or top.shapes(li).is_empty():
        raise SystemExit("cell has no lvtn")
    top.shapes(li).clear()
    return "lvtn removed"


def cut_out(ly, top, r):
    name, pt = _label(ly, top)
    poly = _net_poly(ly, top, pt)
    bb = poly.bbox()
    y0 = r.nm("ndiff.max_top") + r.nm("li.3")
    y1 = r.nm("pdiff.bottom") - 50
    if not y0 < y1:
        raise SystemExit("no room for a cut between the diffusions")
    if pt.y < y1:
        raise SystemExit(f"label {name} is not on the pfet part")
    cut = db.Region(db.Box(bb.left - 10, y0, bb.right + 10, y1)) & db.Region(poly)
    for ld in (LI, LI_PIN):
        li = ly.find_layer(*ld)
        if li is None:
            continue
        reg = db.Region(top.shapes(li)) - cut
        top.shapes(li).clear()
        top.shapes(li).insert(reg)
    return f"{name} li1 cut between y={y0} and {y1} nm"


KINDS = {"m1_space": m1_space, "no_licon": no_licon, "no_lvtn": no_lvtn, "cut_out": cut_out}


def make(kind: str, src: Path, dst: Path, **kw) -> str:
    r = rules_mod.load()
    ly, top = _load(src)
    what = KINDS[kind](ly, top, r, **kw)
    Path(dst).parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(dst))
    return what


def main(argv=None):
    ap = argparse.ArgumentParser()
    ap.add_argument("kind", choices=sorted(KINDS))
    ap.add_argument("src", type=Path)
    ap.add_argument("dst", type=Path)
    ap.add_argument("--gap-nm", type=int)
    a = ap.parse_args(argv)
    kw = {"gap_nm": a.gap_nm} if a.kind == "m1_space" else {}
    print(make(a.kind, a.src, a.dst, **kw))


if __name__ == "__main__":
    main()
