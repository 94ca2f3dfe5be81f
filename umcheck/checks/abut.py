"""Abutment of every ordered pair of cells, geometric, from the rule table.

Placements: in a row of orientation N a cell is N or, where SYMMETRY Y (macro and site)
allows, FN.  A row of orientation FS (cells FS or S) is the mirror image in y of an N row,
and width/space checks are mirror-invariant, so the four seams (A N|FN) x (B N|FN) cover the
flipped rows too.  Two rows sharing a rail (N below, FS above: the cells' top edges meet;
FS below, N above: bottom edges) are checked per site column: see _vertical().

Per layer the cell edge is reduced to an "edge profile": the layer's merged shapes within
2 d of the edge (d = the layer's largest width/space figure), in a frame where the seam is
x = 0 and the cell is at x < 0.  Identical profiles are shared, and each pair of profiles is
checked once (cached):
  * space (and notch) and width of the union of the two sides, keeping violations that
    touch the seam and were not already in one side alone (those belong to the cell);
  * for conductors (diff/tap, poly, licon, li1, mcon, met1): shapes of the two cells
    touching across the seam outside the rail bands is a short;
  * poly to diff/tap across the seam (poly.4); nsdm of one cell over psdm of the other.
Per cell: met1 at each side edge covers both rail bands (rails continuous).
"""
from __future__ import annotations

import os
import sys
import time

import klayout.db as db

from . import Finding, Progress, rail_width, um

NAME = "abut"
BIG = 10**7

# name, gds layers, width rule, space rule, conductor
LAYERS = [
    ("nwell", ("nwell",), "nwell.1", "nwell.2a", False),
    ("difftap", ("diff", "tap"), "difftap.1", "difftap.3", True),
    ("poly", ("poly",), "poly.1a", "poly.2", True),
    ("licon", ("licon",), "licon.1", "licon.2", True),
    ("npc", ("npc",), "npc.1", "npc.2", False),
    ("li1", ("li1",), "li.1", "li.3", True),
    ("mcon", ("mcon",), "ct.1", "ct.2", True),
    ("met1", ("met1",), "m1.1", "m1.2", True),
    ("nsdm", ("nsdm",), "nsd.1", "nsd.2", False),
    ("psdm", ("psdm",), "psd.1", "psd.2", False),
    ("lvtn", ("lvtn",), "lvtn.1a", "lvtn.2", False),
]
# cross-layer checks: (layer a, layer b, rule or None for "must not overlap")
CROSS = [("poly", "difftap", "poly.4"), ("difftap", "poly", "poly.4"),
         ("nsdm", "psdm", None), ("psdm", "nsdm", None)]

MIRROR = db.Trans(db.Trans.M90)      # x -> -x


def _key(reg: db.Region):
    return tuple(sorted(str(p) for p in reg.each()))


def _ep_key(ep: db.EdgePair):
    a = tuple(sorted(((ep.first.p1.x, ep.first.p1.y), (ep.first.p2.x, ep.first.p2.y))))
    b = tuple(sorted(((ep.second.p1.x, ep.second.p1.y), (ep.second.p2.x, ep.second.p2.y))))
    return tuple(sorted((a, b)))


class Profiles:
    """Distinct edge profiles per layer: id -> Region (cell at x < 0, seam at x = 0)."""

    def __init__(self):
        self.ids = {}        # (layer, key) -> id
        self.reg = {}        # id -> Region
        self.layer = {}      # id -> layer
        self.reach = {}      # id -> max x (or None when empty)

    def add(self, layer, reg):
        reg.merge()
        k = (layer, _key(reg))
        i = self.ids.get(k)
        if i is None:
            i = len(self.ids)
            self.ids[k] = i
            self.reg[i] = reg
            self.layer[i] = layer
            self.reach[i] = None if reg.is_empty() else reg.bbox().right
        return i


def _layer_region(geo, names):
    r = db.Region()
    for nm in names:
        r.insert(geo.region(nm))
    r.merge()
    return r


# ---- the pair checker (runs in workers too) ------------------------------------------------

_G = {}


def _self_checks(pid):
    c = _G["selfc"].get(pid)
    if c is None:
        reg = _G["reg"][pid]
        lay = _G["layer"][pid]
        w, s = _G["rules"][lay]
        A = set(_ep_key(e) for e in reg.space_check(s).each())
        A |= set(_ep_key(e) for e in reg.width_check(w).each())
        regm = reg.transformed(MIRROR)
        B = set(_ep_key(e) for e in regm.space_check(s).each())
        B |= set(_ep_key(e) for e in regm.width_check(w).each())
        c = (A, B, regm)
        _G["selfc"][pid] = c
    return c


def _check_pair(task):
    """task = (kind, layer or (la, lb), pa, pb).  Returns a list of (rule, measured, required,
    box(x1,y1,x2,y2) in the seam frame)."""
    kind, lay, pa, pb = task
    reg = _G["reg"]
    res = []
    if kind == "same":
        w, s = _G["rules"][lay]
        wn, sn = _G["names"][lay]
        A = reg[pa]
        selfA, _, _ = _self_checks(pa)
        _, selfB, B = _self_checks(pb)
        U = A + B
        U.merge()
        for ep, rule, lim in [(e, sn, s) for e in U.space_check(s).each()] + \
                             [(e, wn, w) for e in U.width_check(w).each()]:
            bb = ep.bbox()
            if bb.left > 0 or bb.right < 0:
                continue
            k = _ep_key(ep)
            if k in selfA or k in selfB:
                continue
            d = ep.distance() if hasattr(ep, "distance") else min(ep.first.distance_abs(ep.second.p1), ep.first.distance_abs(ep.second.p2))
            res.append((rule, f"{lay} {'space' if rule == sn else 'width'} {um(d)}", f">= {um(lim)}",
                        (bb.left, bb.bottom, bb.right, bb.top)))
        if _G["conductor"][lay]:
            touch = A.interacting(B) if not A.is_empty() and not B.is_empty() else db.Region()
            if not touch.is_empty():
                both = (A.interacting(B) + B.interacting(A))
                both.merge()
                seam = both & db.Region(db.Box(-1, -BIG, 1, BIG))
                seam = seam - _G["rails"]
                if not seam.is_empty():
                    bb = seam.bbox()
                    res.append((f"{lay}.short", f"{lay} of both cells joined at the seam",
                                "no contact across the seam (outside the rail bands)",
                                (bb.left, bb.bottom, bb.right, bb.top)))
    else:
        la, lb = lay
        rule = _G["cross"][(la, lb)]
        A = reg[pa]
        _, _, B = _self_checks(pb)
        if rule is None:
            ov = A & B
            if not ov.is_empty():
                bb = ov.bbox()
                res.append((f"{la}/{lb}.overlap", f"{la} of one cell over {lb} of the other",
                            "no overlap", (bb.left, bb.bottom, bb.right, bb.top)))
        else:
            s = _G["crossval"][(la, lb)]
            for ep in A.separation_check(B, s).each():
                bb = ep.bbox()
                res.append((rule, f"{la} to {lb} {um(ep.distance())}", f">= {um(s)}",
                            (bb.left, bb.bottom, bb.right, bb.top)))
    return res


def _worker(chunk):
    return [(t, _check_pair(t)) for t in chunk]


# ---- driver --------------------------------------------------------------------------------

def _stripe_band(regs_counts, d):
    """Full-width horizontal stripes (boxes from the window's inner end to the seam) of the
    most used profile: y-bands continued across x."""
    reg = max(regs_counts, key=lambda rc: rc[1])[0]
    band = db.Region()
    for poly in reg.each():
        if poly.is_box():
            b = poly.bbox()
            if b.left <= -2 * d and b.right >= 0:
                band.insert(db.Box(-BIG, b.bottom, BIG, b.top))
    band.merge()
    return band


def run(ctx):
    r = ctx.r
    t0 = time.time()
    out = []
    rw = rail_width(ctx)
    H = ctx.site_h
    rails = db.Region()
    rails.insert(db.Box(-BIG, -rw // 2, BIG, rw // 2))
    rails.insert(db.Box(-BIG, H - rw // 2, BIG, H + rw // 2))
    rules = {L[0]: (r.nm(L[2]), r.nm(L[3])) for L in LAYERS}
    names = {L[0]: (L[2], L[3]) for L in LAYERS}
    cond = {L[0]: L[4] for L in LAYERS}
    crossr = {(a, b): rule for a, b, rule in CROSS}
    crossv = {(a, b): (r.nm(rule) if rule else 0) for a, b, rule in CROSS}
    dmax = {lay: max(w, s) for lay, (w, s) in rules.items()}
    for a, b, rule in CROSS:
        if rule:
            dmax[a] = max(dmax[a], r.nm(rule))
            dmax[b] = max(dmax[b], r.nm(rule))
    prof = Profiles()
    cells = [n for n in ctx.cells if ctx.size(n)[1] == H and ctx.size(n)[0] > 0]
    skipped = [n for n in ctx.cells if n not in cells]
    if skipped:
        ctx.notes.append(f"abut: {len(skipped)} multi-height/size-less cell(s) not paired: "
                         + ", ".join(skipped[:4]) + (" ..." if len(skipped) > 4 else ""))
    orients = {}
    site_y = "Y" in (ctx.site_symmetry or ("Y",))
    # rf[layer][pid] = [(cell, orient)] whose right-facing edge has that profile; lf likewise
    rf = {L[0]: {} for L in LAYERS}
    lf = {L[0]: {} for L in LAYERS}
    pr = Progress("abut profiles", len(cells), ctx.progress)
    for n in cells:
        pr.step()
        geo = ctx.geom(n)
        W = ctx.size(n)[0]
        orients[n] = ["N", "FN"] if ("Y" in ctx.macro(n).symmetry and site_y) else ["N"]
        for lay, gl, *_ in LAYERS:
            reg = _layer_region(geo, gl)
            d = dmax[lay]
            right = prof.add(lay, (reg & db.Region(db.Box(W - 2 * d, -BIG, W + d, BIG))).moved(-W, 0))
            left = prof.add(lay, (reg & db.Region(db.Box(-d, -BIG, 2 * d, BIG))).transformed(MIRROR))
            for o in orients[n]:
                rf[lay].setdefault(right if o == "N" else left, []).append((n, o))
                lf[lay].setdefault(left if o == "N" else right, []).append((n, o))
        out.extend(_rails(ctx, n, geo, W, rw))
    pr.done()
    # Plan: per layer, the stripes of the most used profile (rails, wells, implants) are
    # the same in every cell.  Each profile is checked against a neighbour that is only
    # those stripes; two profiles against each other only when what they have besides the
    # stripes (the residue) comes within reach of the seam from both sides.  A pair (a, b)
    # is the x-mirror of (b, a), so pairs are unordered.
    tasks = []
    plain = {}
    reachmap = {}
    for lay, gl, wr, sr, _c in LAYERS:
        ids = sorted(set(rf[lay]) | set(lf[lay]))
        d = dmax[lay]
        band = _stripe_band([(prof.reg[p], len(rf[lay].get(p, [])) + len(lf[lay].get(p, []))) for p in ids], d)
        plain_reg = band & db.Region(db.Box(-2 * d, -BIG, d, BIG))
        pl = prof.add(lay, plain_reg)
        plain[lay] = pl
        reach = {}
        for p in ids:
            res = prof.reg[p] - band
            reach[p] = None if res.is_empty() else res.bbox().right
        reachmap[lay] = reach
        w, sp = rules[lay]
        live = [p for p in ids if reach[p] is not None]
        for p in live:
            tasks.append(("same", lay, p, pl))
        for i, pa in enumerate(live):
            for pb in live[i:]:
                if -reach[pa] - reach[pb] < sp:
                    tasks.append(("same", lay, pa, pb))
    for a, b, rule in CROSS:
        if (b, a, rule) in [(x, y, z) for x, y, z in CROSS if (x, y) < (a, b)]:
            pass
        lim = crossv[(a, b)]
        la = [p for p in set(rf[a]) | set(lf[a]) if prof.reach[p] is not None]
        lb = [p for p in set(rf[b]) | set(lf[b]) if prof.reach[p] is not None]
        for pa in la:
            for pb in lb:
                if -prof.reach[pa] - prof.reach[pb] < max(lim, 1):
                    tasks.append(("cross", (a, b), pa, pb))
    _G.clear()
    _G.update(reg=prof.reg, layer=prof.layer, rules=rules, names=names, conductor=cond,
              cross=crossr, crossval=crossv, rails=rails, selfc={})
    results = {}
    jobs = max(1, min(ctx.jobs, len(os.sched_getaffinity(0))))
    pr = Progress("abut profile pairs", len(tasks), ctx.progress)
    if jobs > 1 and len(tasks) > 3000:
        import multiprocessing as mp
        chunks = [tasks[i:i + 200] for i in range(0, len(tasks), 200)]
        with mp.get_context("fork").Pool(jobs) as pool:
            for part in pool.imap_unordered(_worker, chunks):
                for t, res in part:
                    results[t] = res
                pr.step(len(part))
    else:
        for t in tasks:
            results[t] = _check_pair(t)
            pr.step()
    pr.done()
    nseams = sum(len(orients[a]) for a in cells) ** 2
    ctx.abut_stats = {"cells": len(cells), "profiles": len(prof.reg), "profile_pairs": len(tasks),
                      "seams": nseams, "seconds": time.time() - t0}
    ctx.notes.append(f"abut: {len(cells)} cells, {nseams} seams (ordered pairs x N/FN orientations), "
                     f"{len(prof.reg)} distinct edge profiles, {len(tasks)} profile pairs checked, "
                     f"rail width {um(rw)}; FS/S rows are the y-mirror of these seams")
    for t in tasks:
        res = results[t]
        if not res:
            continue
        kind, lay, pa, pb = t
        la, lb = (lay, lay) if kind == "same" else lay
        # seams with A's right-facing profile pa and B's left-facing pb, or mirrored
        seams, flip = [], False
        A_ = rf[la].get(pa, [])
        B_ = lf[lb].get(pb, []) if pb != plain.get(lb) else [("(any plain neighbour)", "N")]
        if A_ and B_:
            seams = [(x, y) for x in A_[:40] for y in B_[:40]]
        elif kind == "same":
            A_ = rf[lb].get(pb, []) if pb != plain.get(lb) else [("(any plain neighbour)", "N")]
            B_ = lf[la].get(pa, [])
            seams = [(x, y) for x in A_[:40] for y in B_[:40]]
            flip = True
        if not seams:
            continue
        lefts = sorted({a[0] for a, b in seams if not a[0].startswith("(")})
        rights = sorted({b[0] for a, b in seams if not b[0].startswith("(")})
        seen = set()
        for rule, meas, req, (x1, y1, x2, y2) in res:
            if (rule, meas) in seen:
                continue
            seen.add((rule, meas))
            (a, oa), (b, ob) = seams[0]
            if flip:
                x1, x2 = -x2, -x1
            Wa = ctx.size(a)[0] if not a.startswith("(") else 0
            blame = _blame(lefts, rights)
            out.append(Finding(NAME, f"{a}({oa}) | {b}({ob})", rule, (x1 + Wa, y1, x2 + Wa, y2), meas, req,
                               f"across the seam; cells: {blame}",
                               extra={"left_cells": lefts[:50], "right_cells": rights[:50], "suspect": blame}))
    out.extend(_vertical(ctx, cells, orients, rules, names, cond, dmax, rails))
    return out


def _blame(lefts, rights):
    """Name the cell(s) a seam class points to: the smaller side of the class."""
    if not lefts or not rights:
        side = lefts or rights
    else:
        side = lefts if len(lefts) <= len(rights) else rights
    return ",".join(side[:6]) + (f" (+{len(side) - 6})" if len(side) > 6 else "")


def _rails(ctx, n, geo, W, rw):
    """met1 covers both rail bands at both side edges."""
    out = []
    H = ctx.site_h
    met1 = geo.region("met1")
    for side, x in (("left", 0), ("right", W - 1)):
        for yr, pin in ((0, "VGND"), (H, "VPWR")):
            band = db.Region(db.Box(x, yr - rw // 2, x + 1, yr + rw // 2))
            miss = band - met1
            if not miss.is_empty():
                b = miss.bbox()
                out.append(Finding(NAME, n, "rail.met1_width", (b.left, b.bottom, b.right, b.top),
                                   f"{pin} rail met1 missing over y {um(b.bottom)}..{um(b.top)} at the {side} edge",
                                   f"met1 over y {um(yr - rw // 2)}..{um(yr + rw // 2)}", "rail not continuous"))
    return out


# ---- rows sharing a rail -------------------------------------------------------------------

def _vertical(ctx, cells, orients, rules, names, cond, dmax, rails):
    """Cells of two rows sharing a rail: A's top (bottom) edge against B's top (bottom)
    edge mirrored in y, for every relative x on the site grid.  Per layer, each cell edge is
    cut into site columns, each with the shapes within d of its column, in a frame with the
    rail at y = 0 and the cell at y < 0; distinct column profiles are paired (columns facing
    each other are at the same x, so every interaction is seen in some column pair)."""
    H = ctx.site_h
    sw = ctx.site_w
    prof = Profiles()
    colsets = {}       # (edge, layer) -> {pid: [(cell, orient, col)]}
    MY = db.Trans(db.Trans.M0)   # y -> -y
    for n in cells:
        geo = ctx.geom(n)
        W = ctx.size(n)[0]
        for lay, gl, *_ in LAYERS:
            reg = _layer_region(geo, gl)
            w, sp = rules[lay]
            d = sp                      # a violation across the rail has both shapes within s
            for edge in ("T", "B"):
                if edge == "T":
                    band = (reg & db.Region(db.Box(-BIG, H - d, BIG, H + d))).moved(0, -H)
                else:
                    band = (reg & db.Region(db.Box(-BIG, -d, BIG, d))).transformed(MY)
                for o in orients[n]:
                    bo = band if o == "N" else band.transformed(MIRROR).moved(W, 0)
                    for c in range(W // sw):
                        x0 = c * sw
                        col = (bo & db.Region(db.Box(x0 - d, -BIG, x0 + sw + d, BIG))).moved(-x0, 0)
                        pid = prof.add(lay, col)
                        colsets.setdefault((edge, lay), {}).setdefault(pid, []).append((n, o, c))
    # rails: full-width bands are identical everywhere; remove the trivially equal pairs? no: check all
    out = []
    railsv = db.Region()
    _G.update(reg={**_G["reg"], **{("v", k): v for k, v in prof.reg.items()}})
    # The part common to every column profile of an (edge, layer) (rail, well and implant
    # stripes) is the same in every cell: a pair can only add a violation through the rest
    # (the residue).  Each profile is checked against the bare stripe, and two profiles
    # against each other only when both residues come within s of the rail line.
    tasks = []
    for (edge, lay), d in colsets.items():
        ids = sorted(d)
        common = None
        for p in ids:
            common = prof.reg[p].dup() if common is None else (common & prof.reg[p])
        common.merge()
        sid = prof.add(lay, common)
        d.setdefault(sid, [])
        w, sp = rules[lay]
        band = db.Region()
        for poly in common.each():      # the stripes, continued by the neighbours' own
            b = poly.bbox()
            band.insert(db.Box(-BIG, b.bottom, BIG, b.top))
        band.merge()
        reach = {}
        for p in ids:
            res = prof.reg[p] - band
            reach[p] = None if res.is_empty() else res.bbox().top
        live = [p for p in ids if reach[p] is not None]
        if os.environ.get("UMCHECK_DEBUG"):
            import collections
            print(edge, lay, len(ids), len(live), "common", common.area(), collections.Counter(reach[p] for p in live).most_common(4), file=sys.stderr)
        for p in live:
            tasks.append((edge, lay, p, sid))
        for i, pa in enumerate(live):
            for pb in live[i:]:          # (pb, pa) is the y-mirror of (pa, pb)
                if -reach[pa] - reach[pb] < sp:
                    tasks.append((edge, lay, pa, pb))
    pr = Progress("abut shared-rail column pairs", len(tasks), ctx.progress)
    seen = set()
    for edge, lay, pa, pb in tasks:
        pr.step()
        A = prof.reg[pa]
        B = prof.reg[pb].transformed(MY)
        if A.is_empty() or B.is_empty():
            continue
        w, s = rules[lay]
        wn, sn = names[lay]
        # inside-column overlap window only: columns of both at the same x
        U = A + B
        U.merge()
        selfA = _selfv(prof, pa, w, s, False)
        selfB = _selfv(prof, pb, w, s, True)
        found = []
        for ep, rule, lim in [(e, sn, s) for e in U.space_check(s).each()] + \
                             [(e, wn, w) for e in U.width_check(w).each()]:
            bb = ep.bbox()
            if bb.bottom > 0 or bb.top < 0:
                continue
            if bb.right < 0 or bb.left > sw:      # only violations within this column
                continue
            k = _ep_key(ep)
            if k in selfA or k in selfB:
                continue
            found.append((rule, f"{lay} {'space' if rule == sn else 'width'} {um(ep.distance())}", f">= {um(lim)}", bb))
        if cond[lay]:
            touch = A.interacting(B)
            if not touch.is_empty():
                j = (touch + B.interacting(A))
                j.merge()
                j = j & db.Region(db.Box(0, -1, sw, 1))
                j = j - rails.moved(0, 0) - rails.moved(0, -H)
                if not j.is_empty():
                    found.append((f"{lay}.short", f"{lay} of both rows joined at the rail", "no contact", j.bbox()))
        for rule, meas, req, bb in found:
            key = (edge, lay, rule, pa, pb)
            if key in seen:
                continue
            seen.add(key)
            a = colsets[(edge, lay)][pa]
            b = colsets[(edge, lay)][pb] or a
            (ca, oa, xa) = a[0]
            (cb, ob, xb) = b[0]
            ya = H if edge == "T" else 0
            blame = _blame(sorted({x[0] for x in a}), sorted({x[0] for x in b}))
            out.append(Finding(NAME, f"{ca}({oa}) / {cb}({'FS' if ob == 'N' else 'S'})", rule,
                               (bb.left + xa * sw, bb.bottom + ya, bb.right + xa * sw, bb.top + ya), meas, req,
                               f"across the shared {'VPWR' if edge == 'T' else 'VGND'} rail of flipped rows; "
                               f"cells: {blame}", extra={"suspect": blame}))
    pr.done()
    ctx.notes.append(f"abut: shared-rail rows: {len(prof.reg)} distinct column profiles, {len(tasks)} column pairs")
    return out


_VSELF = {}


def _selfv(prof, pid, w, s, mirror):
    k = (id(prof), pid, mirror)
    c = _VSELF.get(k)
    if c is None:
        reg = prof.reg[pid]
        if mirror:
            reg = reg.transformed(db.Trans(db.Trans.M0))
        c = set(_ep_key(e) for e in reg.space_check(s).each()) | set(_ep_key(e) for e in reg.width_check(w).each())
        _VSELF[k] = c
    return c
