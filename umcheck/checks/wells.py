"""Wells and taps.

* nwell encloses every pdiff by difftap.8 and every ntap by difftap.10;
* a cell's nwell reaches past the top boundary by nwell.ext_top and past the left and
  right boundaries by nwell.ext_side (our site: its lower edge at the side boundaries is
  nwell.bottom);
* latch-up: placed in a row with the library's CORE WELLTAP cell every tap.pitch um, at
  the worst site position between two taps, every pdiff is within tap.max_distance of an
  ntap and every ndiff of a ptap (the cell's own taps count too)."""
from __future__ import annotations

import math

import klayout.db as db

from . import Finding, um

NAME = "wells"


def _bb(b):
    return (b.left, b.bottom, b.right, b.top)


def run(ctx):
    r = ctx.r
    out = []
    e8, e10 = r.nm("difftap.8"), r.nm("difftap.10")
    et, es = r.nm("nwell.ext_top"), r.nm("nwell.ext_side")
    taps = _tap_model(ctx, out)
    for n in ctx.cells:
        geo = ctx.geom(n)
        W, H = ctx.size(n)
        nw = geo.region("nwell")
        diff, tap = geo.region("diff"), geo.region("tap")
        psdm, nsdm = geo.region("psdm"), geo.region("nsdm")
        pdiff = diff & psdm
        ntap = tap & nsdm
        for what, shapes, e, rule in (("pdiff", pdiff, e8, "difftap.8"), ("ntap", ntap, e10, "difftap.10")):
            bad = shapes - nw.sized(-e) if e else shapes - nw
            # ntap under nsdm outside any nwell is a ptap-side strap only if not in nwell at all
            if what == "ntap":
                bad = bad.interacting(nw)
            for poly in list(bad.each())[:3]:
                out.append(Finding(NAME, n, rule, _bb(poly.bbox()), f"{what} not enclosed by nwell by {um(e)}",
                                   f"nwell enclosure >= {um(e)}", f"nwell does not cover the {what}"))
        if nw.is_empty():
            continue
        if H != ctx.site_h:
            continue            # multi-height: listed by sites; its wells follow its own rows
        # extension past the boundary
        top = db.Region(db.Box(-es, H, W + es, H + et))
        miss = top - nw
        if not miss.is_empty():
            band = nw & db.Region(db.Box(-es, H - 1, W + es, H + 10 * et))
            got = (band.bbox().top - H) if not band.is_empty() else 0
            out.append(Finding(NAME, n, "nwell.ext_top", _bb(miss.bbox()),
                               f"nwell top at +{um(got)} over part of the width", f"+{um(et)} over the full width",
                               "nwell pulled in from the top edge"))
        yb = nw.bbox().bottom
        if ctx.ours:
            yb = r.nm("nwell.bottom")
        for side, box, edge in (("left", db.Box(-es, yb, 0, H + et), 0), ("right", db.Box(W, yb, W + es, H + et), W)):
            miss = db.Region(box) - nw
            if not miss.is_empty():
                band = nw & db.Region(db.Box(edge - 10 * es, yb, edge + 10 * es, H + et))
                if side == "left":
                    got = -band.bbox().left if not band.is_empty() else -W
                else:
                    got = band.bbox().right - W if not band.is_empty() else -W
                out.append(Finding(NAME, n, "nwell.ext_side", _bb(miss.bbox()),
                                   f"nwell past the {side} edge by {um(got)} (y {um(yb)}..{um(H + et)})",
                                   f"{um(es)}", f"nwell pulled in from the {side} edge"))
        if ctx.ours:
            for side, x in (("left", 0), ("right", W - 1)):
                col = nw & db.Region(db.Box(x, -10 * H, x + 1, 10 * H))
                if not col.is_empty() and col.bbox().bottom != r.nm("nwell.bottom"):
                    out.append(Finding(NAME, n, "nwell.bottom", (x, col.bbox().bottom, x, col.bbox().bottom),
                                       f"nwell lower edge at the {side} boundary y={um(col.bbox().bottom)}",
                                       f"y={um(r.nm('nwell.bottom'))}", "nwell edge does not meet the neighbour's"))
        # latch-up distance
        if taps is not None:
            out.extend(_tap_distance(ctx, n, W, diff, tap, nw, taps))
    return out


def _split(diff, tap, nw):
    return {"pdiff": [p.bbox() for p in (diff & nw).each()], "ndiff": [p.bbox() for p in (diff - nw).each()],
            "ntap": [p.bbox() for p in (tap & nw).each()], "ptap": [p.bbox() for p in (tap - nw).each()]}


def _tap_model(ctx, out):
    tcs = ctx.tap_cells()
    if not tcs:
        out.append(Finding(NAME, "(library)", "tap.pitch", None, "no CLASS CORE WELLTAP cell",
                           "a well-tap cell", "library has no tap cell: latch-up distance not checkable"))
        return None
    best = None
    for t in tcs:
        g = ctx.geom(t)
        sp = _split(g.region("diff"), g.region("tap"), g.region("nwell"))
        if sp["ntap"] and sp["ptap"]:
            w = ctx.size(t)[0]
            if best is None or w < best[1]:
                best = (t, w, sp)
    if best is None:
        out.append(Finding(NAME, "(library)", "tap.pitch", None, "no WELLTAP cell with both ntap and ptap",
                           "ntap and ptap in one tap cell", "tap cell incomplete"))
        return None
    ctx.notes.append(f"tap cell {best[0]} every {ctx.r['tap.pitch']} um (tap.pitch)")
    return best


def _dist(a: db.Box, b: db.Box):
    dx = max(0, b.left - a.right, a.left - b.right)
    dy = max(0, b.bottom - a.top, a.bottom - b.top)
    return math.hypot(dx, dy)


def _tap_distance(ctx, n, W, diff, tap, nw, taps):
    tname, Wt, tsp = taps
    if n == tname or ctx.macro(n).cls.upper().endswith("WELLTAP"):
        return []
    r = ctx.r
    sw = ctx.site_w
    P = (r.nm("tap.pitch") // sw) * sw          # tap origins at 0 and P, snapped to sites
    dmax = r.nm("tap.max_distance")
    sp = _split(diff, tap, nw)
    if not sp["pdiff"] and not sp["ndiff"]:
        return []
    if W > P - Wt:
        return [Finding(NAME, n, "tap.pitch", None, f"width {um(W)} > tap gap {um(P - Wt)}",
                        f"fits between taps {um(P)} apart", "cell wider than the tap pitch allows")]
    worst = (0.0, None, None)
    for s in range(Wt, P - W + 1, sw):
        for kind, tk in (("pdiff", "ntap"), ("ndiff", "ptap")):
            taps_here = [b.moved(0, 0) for b in tsp[tk]] + [b.moved(P, 0) for b in tsp[tk]] + \
                        [b.moved(s, 0) for b in sp[tk]]
            for d in sp[kind]:
                dd = d.moved(s, 0)
                m = min(_dist(dd, t) for t in taps_here)
                if m > worst[0]:
                    worst = (m, kind, d, s)
    if worst[0] > dmax:
        m, kind, d, s = worst
        return [Finding(NAME, n, "tap.max_distance", _bb(d),
                        f"{kind} {um(int(m))} from the nearest tap (cell at x={um(s)} between taps at 0 and {um(P)})",
                        f"<= {um(dmax)}", "diffusion too far from a tap")]
    return []
