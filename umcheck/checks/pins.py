"""Pin access: for every signal pin on li1, count the crossings of met1 routing tracks (y)
with li1/met2 track columns (x) where an mcon (ct.1 square, enclosed by the pin li1 by ct.4)
fits on the pin shape, keeps li.3 from li1 of other nets, and whose met1 landing pad (ct.1
+ m1.4 around, + m1.5 more along the met1 track) keeps m1.2 from met1 of other nets.
Fewer than pin.min_access such crossings is a finding."""
from __future__ import annotations

import klayout.db as db

from . import Finding, is_power, um
from .lefgds import rect_region

NAME = "pins"


def run(ctx):
    r = ctx.r
    out = []
    c = r.nm("ct.1")
    enc = r.nm("ct.4")
    m14, m15 = r.nm("m1.4"), r.nm("m1.5")
    s_m1, s_li = r.nm("m1.2"), r.nm("li.3")
    need = r["pin.min_access"]
    px, ox = ctx.col
    py, oy = ctx.row
    h = c // 2
    for n in ctx.cells:
        m = ctx.macro(n)
        geo = ctx.geom(n)
        li1, met1 = geo.region("li1"), geo.region("met1")
        for p in m.pins.values():
            if is_power(p):
                continue
            shapes = [s for s in p.shapes if s.layer == "li1"]
            if not shapes:
                continue
            pin = rect_region(shapes)
            inner = pin.sized(-enc) if enc else pin
            own_li = li1.interacting(pin)
            other_li = li1 - own_li
            own_m1 = met1.interacting(rect_region([s for s in p.shapes if s.layer == "met1"])) \
                if any(s.layer == "met1" for s in p.shapes) else db.Region()
            other_m1 = met1 - own_m1
            b = pin.bbox()
            ok = []
            tried = 0
            i0 = -((ox - b.left) // px) - 1
            j0 = -((oy - b.bottom) // py) - 1
            i = i0
            while ox + i * px <= b.right:
                x = ox + i * px
                i += 1
                if x < b.left:
                    continue
                j = j0
                while oy + j * py <= b.top:
                    y = oy + j * py
                    j += 1
                    if y < b.bottom:
                        continue
                    tried += 1
                    cut = db.Box(x - h, y - h, x + h, y + h)
                    if not (db.Region(cut) - inner).is_empty():
                        continue
                    if not other_li.interacting(db.Region(cut.enlarged(s_li - 1, s_li - 1))).is_empty():
                        continue
                    pad = db.Box(x - h - m14 - (m15 - m14), y - h - m14, x + h + m14 + (m15 - m14), y + h + m14)
                    if not other_m1.interacting(db.Region(pad.enlarged(s_m1 - 1, s_m1 - 1))).is_empty():
                        continue
                    ok.append((x, y))
            if len(ok) < need:
                where = (b.left, b.bottom, b.right, b.top)
                pts = " ".join(f"({um(x)},{um(y)})" for x, y in ok) or "none"
                out.append(Finding(NAME, n, "pin.min_access", where,
                                   f"PIN {p.name}: {len(ok)} of {tried} crossings usable {pts}",
                                   f">= {need}", "pin reachable by too few tracks",
                                   extra={"pin": p.name, "access": len(ok)}))
    return out
