"""Make planted-fault copies of our library (GDS + LEF written by `umcheck lef`) in a
directory, one fault per copy.  Usage: python3 plant.py GOOD.gds OUTDIR  (or import).

Each fault: name -> (check that must flag it, cell it must name, edit function)."""
from __future__ import annotations

import os
import re
import sys

import klayout.db as db

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "..", ".."))
from umcheck import lefwrite, rules  # noqa: E402

R = rules.load()
SW = R.nm("site.width")


def _cell(ly, name):
    return ly.cell(name)


def _li(ly, l, d):
    return ly.layer(l, d)


def nwell_pulled(ly, lef):
    """nwell right edge pulled in by 0.1 um in umc_inv_1 (its 0.19 extension drops to 0.09)."""
    c = _cell(ly, "umc_inv_1")
    li = _li(ly, 64, 20)
    reg = db.Region(c.shapes(li))
    c.shapes(li).clear()
    reg = reg - db.Region(db.Box(reg.bbox().right - 100, -10**6, 10**6, 10**6))
    c.shapes(li).insert(reg)
    return lef


def label_moved(ly, lef):
    """umc_clkinv_pair: the 'CLK' label moved onto the CLKB li1 shape."""
    c = _cell(ly, "umc_clkinv_pair")
    li = _li(ly, 67, 5)
    texts = [s for s in c.shapes(li).each() if s.is_text()]
    clkb = [s for s in texts if s.text.string == "CLKB"][0].text
    clk = [s for s in texts if s.text.string == "CLK"][0]
    clk.text = db.Text("CLK", db.Trans(clkb.trans.disp + db.Vector(0, -300)))
    return lef


def size_short(ly, lef):
    """LEF SIZE of umc_inv_2 one site short."""
    def f(m):
        w = float(m.group(1)) - SW / 1000
        return f"SIZE {w:.3f} BY"
    return _in_macro(lef, "umc_inv_2", lambda t: re.sub(r"SIZE ([\d.]+) BY", f, t, count=1))


def clock_dropped(ly, lef):
    """USE CLOCK dropped from umc_clkinv_pair's CLK pin."""
    return _in_macro(lef, "umc_clkinv_pair",
                     lambda t: re.sub(r"(PIN CLK\n(?:.*\n)*?\s*)USE CLOCK ;", r"\1USE SIGNAL ;", t, count=1))


def off_grid(ly, lef):
    """An li1 vertex 1 nm off the 5 nm grid in umc_inv_1."""
    c = _cell(ly, "umc_inv_1")
    c.shapes(_li(ly, 67, 20)).insert(db.Box(1095, 1000, 1286, 1200))
    return lef


def width_5p5(ly, lef):
    """umc_buf_2 made 5.5 sites wide (prBoundary and LEF SIZE)."""
    c = _cell(ly, "umc_buf_2")
    li = _li(ly, 235, 4)
    b = db.Region(c.shapes(li)).bbox()
    c.shapes(li).clear()
    w = 5 * SW + SW // 2
    c.shapes(li).insert(db.Box(0, 0, w, b.height()))
    return _in_macro(lef, "umc_buf_2", lambda t: re.sub(r"SIZE [\d.]+ BY", f"SIZE {w / 1000:.3f} BY", t, count=1))


def one_track(ly, lef):
    """PIN A of umc_inv_1 cut down (GDS li1 and LEF) to reach one met1 track only."""
    c = _cell(ly, "umc_inv_1")
    py, oy = R.nm("met1.track_pitch"), R.nm("met1.track_offset")
    yc = oy + 4 * py
    h = R.nm("ct.1") // 2 + 15
    for l, d in ((67, 20), (67, 16)):
        li = _li(ly, l, d)
        reg = db.Region(c.shapes(li))
        pin = reg.interacting(db.Region(db.Box(700, 1600, 740, 1700)))
        keep = reg - pin
        newpin = pin & db.Region(db.Box(-10**6, yc - h, 10**6, yc + h))
        c.shapes(li).clear()
        c.shapes(li).insert(keep + newpin)
    for s in list(c.shapes(_li(ly, 67, 5)).each()):
        if s.is_text() and s.text.string == "A":
            s.text = db.Text("A", db.Trans(db.Vector(720, yc)))
    return None      # LEF rewritten from the GDS


def obs_hole(ly, lef):
    """The first OBS rectangle of umc_inv_1 removed from the LEF."""
    return _in_macro(lef, "umc_inv_1", lambda t: re.sub(r"(  OBS\n\s*LAYER \S+ ;\n)\s*(RECT|POLYGON)[^;]*;\n", r"\1", t, count=1))


def poly_abut(ly, lef):
    """A poly stub in umc_inv_1 reaching its right edge: abuts the neighbour's (mirrored) poly."""
    c = _cell(ly, "umc_inv_1")
    W = db.Region(c.shapes(_li(ly, 235, 4))).bbox().right
    c.shapes(_li(ly, 66, 20)).insert(db.Box(W - 150, 1050, W, 1250))
    return lef


FAULTS = {
    "nwell_pulled": ("wells", "umc_inv_1", nwell_pulled),
    "label_moved": ("lefgds", "umc_clkinv_pair", label_moved),
    "size_short": ("lefgds", "umc_inv_2", size_short),
    "clock_dropped": ("lefgds", "umc_clkinv_pair", clock_dropped),
    "off_grid": ("grid", "umc_inv_1", off_grid),
    "width_5p5": ("sites", "umc_buf_2", width_5p5),
    "one_track": ("pins", "umc_inv_1", one_track),
    "obs_hole": ("lefgds", "umc_inv_1", obs_hole),
    "poly_abut": ("abut", "umc_inv_1", poly_abut),
}


def _in_macro(lef, name, fn):
    a = lef.index(f"MACRO {name}\n")
    b = lef.index(f"END {name}\n", a)
    return lef[:a] + fn(lef[a:b]) + lef[b:]


def make(good_gds, outdir, fault):
    """Write outdir/<fault>.gds and .lef; return (gds, lef)."""
    os.makedirs(outdir, exist_ok=True)
    clean_lef = os.path.join(outdir, "clean.lef")
    if not os.path.exists(clean_lef):
        lefwrite.write(good_gds, clean_lef)
    ly = db.Layout()
    ly.read(good_gds)
    lef = open(clean_lef).read()
    new = FAULTS[fault][2](ly, lef)
    gds = os.path.join(outdir, f"{fault}.gds")
    ly.write(gds)
    lp = os.path.join(outdir, f"{fault}.lef")
    if new is None:
        lefwrite.write(gds, lp)
    else:
        assert new != lef or fault in ("nwell_pulled", "label_moved", "off_grid", "poly_abut"), fault
        open(lp, "w").write(new)
    return gds, lp


if __name__ == "__main__":
    good, out = sys.argv[1], sys.argv[2]
    for f in FAULTS:
        print(f, *make(good, out, f))
