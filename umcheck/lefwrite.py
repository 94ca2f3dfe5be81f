"""Write LEF 5.8 macros from our GDS (umc_* cells) and the SITE tech-LEF fragment.

SIZE from prBoundary 235/4, ORIGIN 0 0, SITE umc_site, SYMMETRY X Y; CLASS from the name
(umc_tap_* CORE WELLTAP, umc_fill_* CORE SPACER, else CORE).  Pins: the merged pin-layer
polygons (67/16 li1, 68/16 met1) holding a label (67/5, 68/5) of the pin's name; VPWR/VGND
USE POWER/GROUND SHAPE ABUTMENT; VPB on LAYER nwell (64/16, else 64/20), VNB on LAYER pwell
(122/16), as the kit's hd LEF does.  DIRECTION from the Liberty if given, else by name.
USE CLOCK for CLK/CLKB.  ANTENNAGATEAREA (inputs): gate area (poly & diff) of the poly
reached from the pin's li1 through licon; ANTENNADIFFAREA (outputs): source/drain diff
area reached through licon.  OBS: all li1/met1 that is not pin."""
from __future__ import annotations

import fnmatch
import os
import sys
import tempfile

import klayout.db as db

from .errors import InputError
from . import gdsread, rules as rules_mod

OUT_NAMES = {"Y", "X", "HI", "LO", "GT", "EQ", "Q", "QN", "Z", "ZN", "SUM", "COUT"}
POWER = {"VPWR": ("POWER", "met1"), "VGND": ("GROUND", "met1"), "VPB": ("POWER", "nwell"),
         "VNB": ("GROUND", "pwell")}


def f3(v):
    return f"{v / 1000:.3f}"


def _rects(reg: db.Region):
    """LEF geometry lines for a region: RECT for boxes, POLYGON otherwise."""
    lines = []
    for p in sorted(reg.each(), key=lambda q: (q.bbox().bottom, q.bbox().left)):
        if p.is_box():
            b = p.bbox()
            lines.append(f"RECT {f3(b.left)} {f3(b.bottom)} {f3(b.right)} {f3(b.top)} ;")
        else:
            pts = " ".join(f"{f3(pt.x)} {f3(pt.y)}" for pt in p.to_simple_polygon().each_point())
            lines.append(f"POLYGON {pts} ;")
    return lines


def _direction(cell, pin, lib):
    if lib and cell in lib and pin in lib[cell]:
        d = lib[cell][pin]["direction"].upper()
        return {"INPUT": "INPUT", "OUTPUT": "OUTPUT", "INOUT": "INOUT"}.get(d, "INOUT")
    if pin in ("CLK", "CLKB") and "clkinv_pair" in cell:
        return "OUTPUT"
    if pin in OUT_NAMES:
        return "OUTPUT"
    if pin[:1] in "ABCDS" or pin in ("CLK", "CLKB", "EN", "TE", "SEL"):
        return "INPUT"
    return "INOUT"


def _cls(name):
    base = name[4:] if name.startswith("umc_") else name
    if base.startswith("tap_"):
        return "CORE WELLTAP"
    if base.startswith("fill_"):
        return "CORE SPACER"
    return "CORE"


def macro(geo: gdsread.CellGeom, lib=None, site="umc_site"):
    n = geo.name
    b, src = geo.boundary()
    if b is None or src != "prbnd":
        raise InputError(getattr(geo, "path", "GDS"), 0, f"cell {n} has no prBoundary 235/4")
    W, H = b.width(), b.height()
    li1, met1 = geo.region("li1"), geo.region("met1")
    poly, diff, licon, mcon = geo.region("poly"), geo.region("diff"), geo.region("licon"), geo.region("mcon")
    gate = poly & diff
    sd = diff - poly
    pins = {}          # name -> {layer: Region}
    for lay, pinname in (("li1", "li1_pin"), ("met1", "met1_pin")):
        pr = geo.region(pinname)
        if pr.is_empty():
            pr = geo.region(lay)
        for t, x, y, ld in geo.texts(lay):
            if ld[1] not in (5, 16):
                continue
            hit = pr.interacting(db.Region(db.Box(x - 1, y - 1, x + 1, y + 1)))
            if hit.is_empty():
                continue
            pins.setdefault(t, {}).setdefault(lay, db.Region()).insert(hit)
    for p in pins.values():
        for r in p.values():
            r.merge()
    L = [f"MACRO {n}", f"  CLASS {_cls(n)} ;", f"  FOREIGN {n} ;", "  ORIGIN 0.000 0.000 ;",
         f"  SIZE {f3(W)} BY {f3(H)} ;", "  SYMMETRY X Y ;", f"  SITE {site} ;"]
    allpin = {"li1": db.Region(), "met1": db.Region()}
    names = sorted(pins) + [k for k in ("VPB", "VNB") if k not in pins]
    for pn in names:
        shapes = pins.get(pn, {})
        if pn in POWER:
            use, _ = POWER[pn]
            L += [f"  PIN {pn}", "    DIRECTION INOUT ;", f"    USE {use} ;"]
            if pn in ("VPWR", "VGND"):
                L.append("    SHAPE ABUTMENT ;")
            L.append("    PORT")
            if pn == "VPB":
                r = geo.region("nwell_pin")
                if r.is_empty():
                    r = geo.region("nwell")
                L += ["      LAYER nwell ;"] + ["        " + x for x in _rects(r)]
            elif pn == "VNB":
                r = geo.region("pwell_pin")
                if r.is_empty():
                    r = db.Region(b) - geo.region("nwell")
                L += ["      LAYER pwell ;"] + ["        " + x for x in _rects(r)]
            for lay in ("li1", "met1"):
                if lay in shapes:
                    L += [f"      LAYER {lay} ;"] + ["        " + x for x in _rects(shapes[lay])]
                    allpin[lay].insert(shapes[lay])
            L += ["    END", f"  END {pn}"]
            continue
        d = _direction(n, pn, lib)
        L += [f"  PIN {pn}", f"    DIRECTION {d} ;",
              f"    USE {'CLOCK' if pn in ('CLK', 'CLKB') else 'SIGNAL'} ;"]
        # the pin's li1 net (through mcon when the pin is on met1)
        net_li = li1.interacting(shapes["li1"]) if "li1" in shapes else db.Region()
        if "met1" in shapes:
            net_li += li1.interacting(mcon.interacting(met1.interacting(shapes["met1"])))
        cuts = licon.interacting(net_li)
        if d in ("INPUT", "INOUT"):
            ga = (poly.interacting(cuts) & gate).area()
            if ga:
                L.append(f"    ANTENNAGATEAREA {ga / 1e6:.6f} ;")
        if d in ("OUTPUT", "INOUT"):
            da = sd.interacting(cuts).area()
            if da:
                L.append(f"    ANTENNADIFFAREA {da / 1e6:.6f} ;")
        L.append("    PORT")
        for lay in ("li1", "met1"):
            if lay in shapes:
                L += [f"      LAYER {lay} ;"] + ["        " + x for x in _rects(shapes[lay])]
                allpin[lay].insert(shapes[lay])
        L += ["    END", f"  END {pn}"]
    obs = []
    for lay, reg in (("li1", li1), ("met1", met1)):
        rest = reg - allpin[lay]
        if not rest.is_empty():
            obs += [f"      LAYER {lay} ;"] + ["        " + x for x in _rects(rest)]
    if obs:
        L += ["  OBS"] + obs + ["  END"]
    L.append(f"END {n}")
    return "\n".join(L) + "\n"


def site_lef(r):
    return (f"SITE umc_site\n  CLASS CORE ;\n  SYMMETRY Y ;\n"
            f"  SIZE {r['site.width']:.3f} BY {r['site.height']:.3f} ;\nEND umc_site\n")


def write(gds_path, out, lib=None, rules_path=None, site_out=None, patterns=("umc_*",)):
    r = rules_mod.load(rules_path)
    G = gdsread.Gds(gds_path)
    names = sorted(n for n in G.cell_names() if any(fnmatch.fnmatchcase(n, p) for p in patterns))
    if not names:
        raise InputError(gds_path, 0, f"no cell matching {','.join(patterns)}")
    head = ("VERSION 5.8 ;\nBUSBITCHARS \"[]\" ;\nDIVIDERCHAR \"/\" ;\n\n"
            "# written by umcheck lef from the GDS; do not edit\n\n")
    body = "\n".join(macro(G.geom(n), lib) for n in names)
    text = head + body + "\nEND LIBRARY\n"
    _atomic(out, text)
    if site_out:
        _atomic(site_out, "VERSION 5.8 ;\n\n" + site_lef(r) + "\nEND LIBRARY\n")
    return names


def _atomic(path, text):
    d = os.path.dirname(os.path.abspath(path))
    os.makedirs(d, exist_ok=True)
    fd, tmp = tempfile.mkstemp(dir=d, prefix=".tmp_")
    with os.fdopen(fd, "w") as f:
        f.write(text)
    os.replace(tmp, path)


def main_args(a):
    from . import liberty
    lib = liberty.parse(a.lib) if a.lib else None
    pats = tuple(a.cells.split(",")) if a.cells else ("umc_*",)
    names = write(a.gds, a.out, lib, a.rules, a.site_lef, pats)
    print(f"umcheck lef: {len(names)} macro(s) -> {a.out}" + (f", site -> {a.site_lef}" if a.site_lef else ""))
