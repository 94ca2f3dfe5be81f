"""Our own design-rule checks: the sky130 rules neither Magic (on a GDS) nor the
kit's KLayout deck checks, plus the library's device policy.  Every figure is a
row of the rule table.

  licon.5a / licon.5c  diff enclosure of a diffusion licon (all sides / one direction)
  licon.7              tap enclosure of a tap licon, one direction
  licon.11             diffusion licon to gate
  licon.14             poly licon to diffusion
  licon.15             npc enclosure of a poly licon
  npc.4                npc to gate
  poly.8               poly endcap past diffusion
  nsd.5a/psd.5a        implant enclosure of diffusion, nsd.5b/psd.5b of tap
  lvtn.4b              lvtn enclosure of an nfet gate
  device               nfets are nfet_01v8_lvt (under lvtn), pfets pfet_01v8 (no lvtn),
                       L = fet.length, W >= nfet.min_w / pfet.min_w
  areaid.sc            areaid.standardc (81/4) covers the prBoundary (235/4)

Usage: python3 -m umcheck.layoutrules --gds build/gds/umc.gds [--cells a,b] [--out DIR]
"""
from __future__ import annotations

import argparse
import os
import sys
import tempfile

import klayout.db as db
import klayout.rdb as rdb

from . import rules as rules_mod
from .checks import Finding, um
from .errors import InputError

NAME = "layout"
L = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44),
    "areaid.sc": (81, 4), "prBoundary": (235, 4),
}


def _boxes_bad(ep: db.EdgePairs, cell, rule, measured, required, msg):
    out = []
    for e in ep.each():
        b = e.bbox()
        out.append(Finding(NAME, cell, rule, (b.left, b.bottom, b.right, b.top), measured, required, msg))
    return out


def _region_bad(reg: db.Region, cell, rule, measured, required, msg):
    out = []
    for p in reg.each():
        b = p.bbox()
        out.append(Finding(NAME, cell, rule, (b.left, b.bottom, b.right, b.top), measured, required, msg))
    return out


def check_cell(ly: db.Layout, cell: db.Cell, r) -> list[Finding]:
    n = r.nm

    def reg(k):
        li = ly.find_layer(*L[k])
        return db.Region() if li is None else db.Region(cell.begin_shapes_rec(li)).merged()

    nwell, diff, tap, poly, licon = reg("nwell"), reg("diff"), reg("tap"), reg("poly"), reg("licon")
    nsdm, psdm, npc, lvtn = reg("nsdm"), reg("psdm"), reg("npc"), reg("lvtn")
    name = cell.name
    out: list[Finding] = []
    gate = poly & diff
    pdiff = diff & psdm
    ndiff = diff & nsdm
    ngate, pgate = gate & nsdm, gate & psdm
    dcon = licon.interacting(diff)
    tcon = licon.interacting(tap)
    pcon = licon.interacting(poly).not_interacting(diff).not_interacting(tap)

    # licon.5a: every diffusion licon inside diff by licon.5a
    out += _region_bad(dcon - diff, name, "licon.5a", "licon outside diff", f">= {r['licon.5a']}",
                       "diffusion licon not inside diffusion")
    out += _boxes_bad(diff.enclosing_check(dcon, n("licon.5a"), metrics=db.Metrics.Projection), name, "licon.5a",
                      f"< {r['licon.5a']}", f">= {r['licon.5a']}", "diff enclosure of licon")
    # licon.5c / licon.7: one direction (both opposite sides) at least the value
    for rule, cons, host in (("licon.5c", dcon, diff), ("licon.7", tcon, tap)):
        e = n(rule)
        for p in cons.each():
            b = p.bbox()
            horiz = db.Region(db.Box(b.left - e, b.bottom, b.right + e, b.top))
            vert = db.Region(db.Box(b.left, b.bottom - e, b.right, b.top + e))
            if not (horiz - host).is_empty() and not (vert - host).is_empty():
                out.append(Finding(NAME, name, rule, (b.left, b.bottom, b.right, b.top),
                                   f"< {r[rule]} both directions", f">= {r[rule]} in one direction",
                                   f"{'diff' if host is diff else 'tap'} enclosure of licon"))
    # licon.11: diffusion licon to gate
    out += _boxes_bad(dcon.separation_check(gate, n("licon.11"), metrics=db.Metrics.Euclidian), name, "licon.11",
                      f"< {r['licon.11']}", f">= {r['licon.11']}", "diffusion licon to gate")
    out += _region_bad(dcon & gate, name, "licon.11", "licon on gate", f">= {r['licon.11']}",
                       "diffusion licon overlaps a gate")
    # licon.14: poly licon to diffusion
    out += _boxes_bad(pcon.separation_check(diff + tap, n("licon.14"), metrics=db.Metrics.Euclidian), name, "licon.14",
                      f"< {r['licon.14']}", f">= {r['licon.14']}", "poly licon to diffusion")
    # licon.15: npc encloses poly licons
    out += _region_bad(pcon - npc, name, "licon.15", "poly licon outside npc", f">= {r['licon.15']}",
                       "npc enclosure of poly licon")
    out += _boxes_bad(npc.enclosing_check(pcon, n("licon.15"), metrics=db.Metrics.Projection), name, "licon.15",
                      f"< {r['licon.15']}", f">= {r['licon.15']}", "npc enclosure of poly licon")
    # npc.4: npc to gate
    out += _region_bad(npc & gate, name, "npc.4", "npc over gate", f">= {r['npc.4']}", "npc overlaps a gate")
    out += _boxes_bad(npc.separation_check(gate, n("npc.4"), metrics=db.Metrics.Euclidian), name, "npc.4",
                      f"< {r['npc.4']}", f">= {r['npc.4']}", "npc to gate")
    # poly.8 endcap and device L/W
    endcap = n("poly.8")
    for g in gate.each():
        b = g.bbox()
        # S/D direction is where diffusion continues past the gate
        cont_x = not (diff & db.Region(db.Box(b.left - 1, b.bottom + 1, b.left, b.top - 1))).is_empty()
        length, width = (b.width(), b.height()) if cont_x else (b.height(), b.width())
        cap = (db.Box(b.left, b.bottom - endcap, b.right, b.top + endcap) if cont_x
               else db.Box(b.left - endcap, b.bottom, b.right + endcap, b.top))
        if not (db.Region(cap) - poly).is_empty():
            out.append(Finding(NAME, name, "poly.8", (b.left, b.bottom, b.right, b.top),
                               f"< {r['poly.8']}", f">= {r['poly.8']}", "poly endcap past diffusion"))
        is_n = not (ngate & db.Region(b)).is_empty()
        if length != n("fet.length"):
            out.append(Finding(NAME, name, "device.L", (b.left, b.bottom, b.right, b.top),
                               um(length), um(n("fet.length")), "gate length"))
        wmin = n("nfet.min_w") if is_n else n("pfet.min_w")
        if width < wmin:
            out.append(Finding(NAME, name, "device.W", (b.left, b.bottom, b.right, b.top),
                               um(width), f">= {um(wmin)}", ("nfet" if is_n else "pfet") + " width"))
    # implants
    for rule, imp, what, host in (("nsd.5a", nsdm, "ndiff", ndiff), ("psd.5a", psdm, "pdiff", pdiff),
                                  ("nsd.5b", nsdm, "ntap", tap & nsdm), ("psd.5b", psdm, "ptap", tap & psdm)):
        out += _boxes_bad(imp.enclosing_check(host, n(rule), metrics=db.Metrics.Projection), name, rule,
                          f"< {r[rule]}", f">= {r[rule]}", f"implant enclosure of {what}")
    out += _region_bad((diff + tap) - nsdm - psdm, name, "nsd.5a", "no implant", "nsdm or psdm",
                       "diffusion without implant")
    out += _region_bad(nsdm & psdm, name, "psd.5a", "nsdm overlaps psdm", "no overlap", "implants overlap")
    # lvtn.4b and device policy: nfets lvt only, pfets never under lvtn
    out += _region_bad(ngate - lvtn, name, "device", "nfet outside lvtn",
                       "nfet_01v8_lvt only", "nfet that is not nfet_01v8_lvt")
    out += _boxes_bad(lvtn.enclosing_check(ngate, n("lvtn.4b"), metrics=db.Metrics.Projection), name, "lvtn.4b",
                      f"< {r['lvtn.4b']}", f">= {r['lvtn.4b']}", "lvtn enclosure of gate")
    out += _region_bad(pgate & lvtn, name, "device", "pfet under lvtn", "pfet_01v8 only",
                       "pfet that is not pfet_01v8")
    out += _region_bad(pdiff - nwell, name, "difftap.8", "pdiff outside nwell", "inside", "pfet outside nwell")
    # areaid.sc covers the boundary
    bnd, sc = reg("prBoundary"), reg("areaid.sc")
    if bnd.is_empty():
        out.append(Finding(NAME, name, "prBoundary", None, "missing", "235/4 present", "no prBoundary"))
    elif not (bnd - sc).is_empty():
        b = bnd.bbox()
        out.append(Finding(NAME, name, "areaid.sc", (b.left, b.bottom, b.right, b.top),
                           "not covering", "81/4 over prBoundary", "areaid.standardc missing"))
    return out


def load_gds(path):
    if not os.path.exists(path):
        raise InputError(path, 0, "no such file")
    with open(path, "rb") as f:
        head = f.read(4)
    if len(head) < 4 or head[2:4] != b"\x00\x02":
        raise InputError(path, 0, "not a GDS file (no HEADER record)")
    ly = db.Layout()
    try:
        ly.read(path)
    except RuntimeError as e:
        raise InputError(path, 0, f"cannot read GDS: {str(e).splitlines()[0]}")
    if abs(ly.dbu - 0.001) > 1e-12:
        raise InputError(path, 0, f"database unit {ly.dbu} um, expected 0.001")
    return ly


def run(gds, cells=None, rules_path=None):
    r = rules_mod.load(rules_path)
    ly = load_gds(gds)
    names = [c.name for c in ly.top_cells() if cells is None or c.name in cells]
    per = {}
    for nme in names:
        per[nme] = check_cell(ly, ly.cell(nme), r)
    return per


def write_lyrdb(path, gds, per):
    db_ = rdb.ReportDatabase("umcheck layout rules")
    db_.original_file = os.path.abspath(gds)
    cats = {}
    for cell, fs in per.items():
        c = db_.create_cell(cell)
        for f in fs:
            if f.rule not in cats:
                cats[f.rule] = db_.create_category(f.rule)
            it = db_.create_item(c.rdb_id(), cats[f.rule].rdb_id())
            if f.where:
                x1, y1, x2, y2 = f.where
                it.add_value(db.DBox(x1 / 1000, y1 / 1000, max(x2, x1 + 1) / 1000, max(y2, y1 + 1) / 1000))
            it.add_value(f"{f.msg}: {f.measured} (required {f.required})")
    d = os.path.dirname(path) or "."
    fd, tmp = tempfile.mkstemp(dir=d, suffix=".lyrdb")
    os.close(fd)
    db_.save(tmp)
    os.replace(tmp, path)


def main(argv=None):
    ap = argparse.ArgumentParser(description="our own layout-rule checks (the rows the decks miss)")
    ap.add_argument("--gds", required=True)
    ap.add_argument("--cells", default=None)
    ap.add_argument("--rules", default=None)
    ap.add_argument("--out", default=None, help="folder for layout_rules.txt and .lyrdb")
    a = ap.parse_args(argv)
    try:
        per = run(a.gds, a.cells.split(",") if a.cells else None, a.rules)
    except InputError as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    lines = []
    bad = 0
    for cell, fs in per.items():
        bad += len(fs) > 0
        lines.append(f"  {cell:24s} {'clean' if not fs else f'{len(fs)} finding(s)'}")
        for f in fs[:10]:
            lines.append(f"      {f.rule:10s} {f.where_str():30s} {f.measured} (required {f.required}) {f.msg}")
    total = sum(len(f) for f in per.values())
    lines.append(f"layout rules: {total} finding(s) in {bad} of {len(per)} cell(s)")
    print("\n".join(lines))
    if a.out:
        os.makedirs(a.out, exist_ok=True)
        with open(os.path.join(a.out, "layout_rules.txt"), "w") as f:
            f.write("\n".join(lines) + "\n")
        write_lyrdb(os.path.join(a.out, "layout_rules.lyrdb"), a.gds, per)
    return 1 if total else 0


if __name__ == "__main__":
    sys.exit(main())
