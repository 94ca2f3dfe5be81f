"""LEF against GDS: pin shapes on labelled GDS metal, OBS covering the rest, SIZE equal to
the boundary, CLASS/SITE/SYMMETRY, USE CLOCK/POWER/GROUND, pins equal Liberty/Verilog ports."""
from __future__ import annotations

import re

import klayout.db as db

from . import Finding, POWER_NAMES, is_power, um

NAME = "lefgds"
LAYER_OF = {"li1": "li1", "met1": "met1", "met2": "met2", "nwell": "nwell"}
CLOCK_NAMES = {"CLK", "CLKB", "clk", "clkb"}


def rect_region(shapes):
    r = db.Region()
    for s in shapes:
        if s.is_rect:
            x1, y1, x2, y2 = s.bbox()
            r.insert(db.Box(x1, y1, x2, y2))
        else:
            r.insert(db.Polygon([db.Point(x, y) for x, y in s.pts]))
    r.merge()
    return r


def _bb(r: db.Region):
    b = r.bbox()
    return (b.left, b.bottom, b.right, b.top)


def run(ctx):
    out = []
    for n in ctx.missing_gds:
        out.append(Finding(NAME, n, "lef.gds", None, "not in GDS", "a GDS cell", "LEF macro has no GDS cell"))
    for n in ctx.cells:
        out.extend(_cell(ctx, n))
    return out


def _cell(ctx, n):
    out = []
    m = ctx.macro(n)
    geo = ctx.geom(n)
    F = lambda rule, where, meas, req, msg="", **kw: out.append(Finding(NAME, n, rule, where, meas, req, msg, **kw))
    # SIZE vs boundary
    b, src = geo.boundary()
    if b is not None and m.size and (b.width(), b.height()) != tuple(m.size):
        F("lef.size", (b.left, b.bottom, b.right, b.top), f"SIZE {um(m.size[0])} x {um(m.size[1])}",
          f"boundary {um(b.width())} x {um(b.height())}", "LEF SIZE differs from the GDS boundary")
    # pins on labelled metal
    labelled = {}                     # layer -> {name: [(x,y)]}
    for lay in LAYER_OF:
        d = {}
        for t, x, y, _ld in geo.texts(lay):
            d.setdefault(t, []).append((x, y))
        labelled[lay] = d
    pin_cover = {}                    # layer -> Region of all pin shapes
    for p in m.pins.values():
        label_ok, first_miss = False, None
        by_layer = {}
        for s in p.shapes:
            by_layer.setdefault(s.layer, []).append(s)
        for lay, shapes in by_layer.items():
            if lay not in LAYER_OF:
                continue
            pr = rect_region(shapes)
            pin_cover.setdefault(lay, db.Region()).insert(pr)
            metal = geo.region(LAYER_OF[lay])
            off = pr - metal
            if not off.is_empty():
                F("pin.on_metal", _bb(off), f"{off.area() / 1e6:.4f} um2 of PIN {p.name} {lay} off GDS {lay}",
                  "0", f"LEF pin {p.name} shape not on GDS {lay}")
            under = metal.interacting(pr)
            pts = labelled[lay].get(p.name, [])
            on = [pt for pt in pts if _inside(under, pt)]
            if not on:
                on = _connected_label(geo, lay, under, p.name)
            if on:
                label_ok = True
            elif pts and first_miss is None:
                x, y = pts[0]
                first_miss = (_bb(pr), f"label '{p.name}' at ({um(x)},{um(y)}) not on the pin's {lay}",
                              "pin label on a neighbouring shape")
            elif first_miss is None:
                first_miss = (_bb(pr), f"no '{p.name}' label on the pin's {lay}", "pin shape carries no label")
            # a label of this pin on metal the pin does not cover
            for (x, y) in pts:
                if not _inside(under, (x, y)) and _inside(metal, (x, y)):
                    poly = metal.interacting(db.Region(db.Box(x - 1, y - 1, x + 1, y + 1)))
                    if not poly.is_empty() and (poly & pr).is_empty():
                        F("pin.label", (x, y, x, y), f"label '{p.name}' on a {lay} shape outside PIN {p.name}",
                          f"label on the pin's own {lay}", "pin label on a neighbouring shape")
        if not label_ok and first_miss and any(s.layer in LAYER_OF for s in p.shapes):
            where, meas, msg = first_miss
            F("pin.label", where, meas, f"label '{p.name}' on the GDS metal under PIN {p.name}", msg)
    # OBS covers all GDS metal that is not pin
    obs_by = {}
    for s in m.obs:
        obs_by.setdefault(s.layer, []).append(s)
    for lay in ("li1", "met1", "met2"):
        metal = geo.region(lay)
        if metal.is_empty():
            continue
        cover = pin_cover.get(lay, db.Region()) + rect_region(obs_by.get(lay, []))
        hole = metal - cover
        if not hole.is_empty():
            for poly in list(hole.each())[:3]:
                bb = poly.bbox()
                F("obs.cover", (bb.left, bb.bottom, bb.right, bb.top),
                  f"{poly.area() / 1e6:.4f} um2 of GDS {lay} not in PIN or OBS", "0",
                  "OBS hole: GDS metal not covered by the LEF")
    # CLASS
    cls = " ".join(m.cls.upper().split())
    has_poly = not geo.region("poly").is_empty()
    has_tap = not geo.region("tap").is_empty()
    has_diff = not geo.region("diff").is_empty()
    low = n.lower()
    want = None
    if re.search(r"(^|_)tap", low.split("__")[-1]) and has_tap and not has_poly:
        want = "CORE WELLTAP"
    elif re.search(r"(^|_)fill", low.split("__")[-1]) or not (has_poly or has_tap or has_diff):
        want = "CORE SPACER"
    if want and cls != want:
        F("lef.class", None, f"CLASS {m.cls or '-'}", f"CLASS {want}", "cell class")
    if cls == "CORE WELLTAP" and not has_tap:
        F("lef.class", None, "CLASS CORE WELLTAP without tap diffusion", "tap 65/44 shapes", "well tap with no tap")
    if not cls.startswith("CORE"):
        F("lef.class", None, f"CLASS {m.cls or '-'}", "CLASS CORE ...", "not a core cell")
    if not m.site:
        F("lef.site", None, "no SITE", f"SITE {ctx.site_name}", "macro has no SITE")
    sym = set(m.symmetry)
    if not {"X", "Y"} <= sym:
        F("lef.symmetry", None, f"SYMMETRY {' '.join(m.symmetry) or '-'}", "SYMMETRY X Y",
          "cell cannot go into flipped rows / be mirrored")
    # USE
    lib_pins = None
    if ctx.liberty is not None:
        lib_pins = ctx.liberty.get(n)
        if lib_pins is None and any(not is_power(p) for p in m.pins.values()):
            F("lef.liberty", None, "cell not in Liberty", "a Liberty cell", "LEF macro missing from Liberty")
    for p in m.pins.values():
        use = p.use.upper()
        clock = p.name in CLOCK_NAMES or bool(lib_pins and lib_pins.get(p.name, {}).get("clock"))
        if clock and use != "CLOCK":
            F("pin.use", None, f"PIN {p.name} USE {p.use or '-'}", "USE CLOCK", "clock pin without USE CLOCK")
        want = POWER_NAMES.get(p.name.upper())
        if want and use != want:
            F("pin.use", None, f"PIN {p.name} USE {p.use or '-'}", f"USE {want}", "power pin use")
        if not p.shapes:
            F("pin.port", None, f"PIN {p.name} without PORT geometry", "PORT with shapes", "pin has no shapes")
    # ports vs Liberty / Verilog
    lef_sig = {p.name for p in m.pins.values() if not is_power(p)}
    if lib_pins is not None:
        lp = set(lib_pins)
        _diff(F, "lef.liberty", "Liberty", lef_sig, lp - set(POWER_NAMES))
    if ctx.verilog is not None:
        vp = ctx.verilog.get(n)
        if vp is None and any(not is_power(p) for p in m.pins.values()):
            F("lef.verilog", None, "module not in Verilog", "a Verilog module", "LEF macro missing from Verilog")
        elif vp is not None:
            vs = set(vp)
            if vs & set(POWER_NAMES):
                _diff(F, "lef.verilog", "Verilog", set(m.pins), vs)
            else:
                _diff(F, "lef.verilog", "Verilog", lef_sig, vs)
    return out


def _diff(F, rule, what, lef_set, other):
    a, b = sorted(lef_set - other), sorted(other - lef_set)
    if a or b:
        F(rule, None, f"LEF only: {','.join(a) or '-'}; {what} only: {','.join(b) or '-'}",
          f"LEF pins = {what} ports", f"pins differ from {what}")


def _inside(region: db.Region, pt):
    x, y = pt
    probe = db.Region(db.Box(x, y, x, y).enlarged(1, 1))
    return not region.interacting(probe).is_empty()


_STACK = [("li1", "mcon", "met1"), ("met1", "via", "met2")]


def _connected_label(geo, lay, under, name):
    """Labels of `name` on metal joined to `under` through one mcon/via (the same net)."""
    found = []
    for lo, cut, hi in _STACK:
        if lay == lo:
            other = hi
        elif lay == hi:
            other = lo
        else:
            continue
        cuts = geo.region(cut).interacting(under)
        if cuts.is_empty():
            continue
        m2 = geo.region(other).interacting(cuts)
        for t, x, y, _ld in geo.texts(other):
            if t == name and _inside(m2, (x, y)):
                found.append((x, y))
    return found
