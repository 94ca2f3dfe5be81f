"""Proof that no cell of ours is a copy of a kit cell.

Each of our cells (umc_*) is XORed on diff 65/20, tap 65/44, poly 66/20, li1 67/20 and met1 68/20
against kit cells of sky130_fd_sc_hd and sky130_fd_sc_hs, read at run time from $PDK_ROOT and
$FLOW_HOME (never copied).  Both cells are aligned on the lower-left corner of their boundary
(prBoundary 235/4, else 236/0, else the cell bbox) and ours is tried in R0, MX, MY and R180.

Only a cell of the same boundary size can be equal after alignment, so the XOR is computed on
every kit cell of our cell's width and height, plus the NEAREST kit cells by size (so the
printed closest match is always a real measurement, also for hd whose site differs).

A cell is a copy when  XOR area / our 5-layer area  <  kitxor.min_diff  (rules/umc.rules).

  python3 -m umcheck.kitxor --gds build/gds/umc.gds [--kit hd,hs] [--cells PAT,...] [--exhaustive]

Exit status: 0 no copy, 1 a copy found, 2 bad input (one line `file:line: what`).
"""
from __future__ import annotations

import argparse
import fnmatch
import os
import sys
import time
from dataclasses import dataclass

import klayout.db as db

from . import gdsread
from . import rules as rules_mod
from .errors import InputError

LAYERS = [(65, 20), (65, 44), (66, 20), (67, 20), (68, 20)]   # diff, tap, poly, li1, met1
NEAREST = 3        # kit cells of another size measured per kit, nearest by boundary size

ORIENT = {
    "R0": db.Trans.R0,
    "MX": db.Trans.M0,     # mirror at the x axis (y -> -y)
    "MY": db.Trans.M90,    # mirror at the y axis (x -> -x)
    "R180": db.Trans.R180,
}


KIT_ENV = {"hd": "PDK_ROOT", "hs": "FLOW_HOME"}     # where each kit library is read from (no default)


def kit_paths() -> dict[str, str]:
    pdk = os.environ.get("PDK_ROOT", "")
    flow = os.environ.get("FLOW_HOME", "")
    return {
        "hd": os.path.join(pdk, "sky130A", "libs.ref", "sky130_fd_sc_hd", "gds", "sky130_fd_sc_hd.gds"),
        "hs": os.path.join(flow, "platforms", "sky130hs", "gds", "sky130_fd_sc_hs.gds"),
    }


class Lib:
    """One GDS library: boundaries of all cells, flattened aligned layers on demand."""

    def __init__(self, path: str, prefix: str | None):
        self.path = path
        self.ly = gdsread.load(path)
        self.scale = self.ly.dbu / 0.001
        self.li = [self.ly.find_layer(l, d) for (l, d) in LAYERS]
        self.bnd = {}
        self._geo = {}
        lb = [self.ly.find_layer(235, 4), self.ly.find_layer(236, 0)]
        for c in self.ly.each_cell():
            if prefix and not c.name.startswith(prefix):
                continue
            box = None
            for li in lb:
                if li is not None:
                    b = c.dbbox_per_layer(li)
                    if not b.empty():
                        box = b
                        break
            if box is None:
                box = c.dbbox()
            if box.empty():
                continue
            self.bnd[c.name] = db.Box(round(box.left * 1000), round(box.bottom * 1000),
                                      round(box.right * 1000), round(box.top * 1000))

    def size(self, name):
        b = self.bnd[name]
        return b.width(), b.height()

    def geo(self, name) -> list[db.Region]:
        """Merged regions per layer, in nm, with the boundary's lower-left at (0, 0)."""
        g = self._geo.get(name)
        if g is None:
            cell = self.ly.cell(name)
            b = self.bnd[name]
            g = []
            for li in self.li:
                r = db.Region() if li is None else db.Region(cell.begin_shapes_rec(li))
                if abs(self.scale - 1) > 1e-9:
                    r = r.transformed(db.ICplxTrans(self.scale))
                r.merge()
                g.append(r.moved(-b.left, -b.bottom))
            self._geo[name] = g
        return g


def oriented(geo: list[db.Region], w: int, h: int, orient: str) -> list[db.Region]:
    """The cell turned in place: the box (0,0)-(w,h) maps onto itself."""
    t = ORIENT[orient]
    shift = {"R0": (0, 0), "MX": (0, h), "MY": (w, 0), "R180": (w, h)}[orient]
    tr = db.Trans(shift[0], shift[1]) * db.Trans(t)
    return [r.transformed(tr) for r in geo]


def xor_area(a: list[db.Region], b: list[db.Region]) -> int:
    """Sum over the layers of the XOR area, in nm^2."""
    return sum((ra ^ rb).area() for ra, rb in zip(a, b))


@dataclass
class Match:
    cell: str
    area_um2: float          # our 5-layer area
    devices: bool = True     # our cell has diff, tap or poly (else rails-only: no device geometry)
    kit: str = ""
    kit_lib: str = ""
    orient: str = ""
    xor_um2: float = float("inf")
    same_size: bool = False
    size_note: str = ""
    measured: int = 0        # number of kit cells XORed
    per_kit: dict = None     # kit lib -> (kit cell, orient, xor um2) closest in that kit

    @property
    def rel(self) -> float:
        return self.xor_um2 / self.area_um2 if self.area_um2 > 0 else float("inf")


def compare(ours: Lib, kits: dict[str, Lib], cells: list[str], nearest: int = NEAREST) -> list[Match]:
    out = []
    for name in cells:
        w, h = ours.size(name)
        g0 = ours.geo(name)
        area = sum(r.area() for r in g0) / 1e6
        variants = {o: oriented(g0, w, h, o) for o in ORIENT}
        m = Match(name, area, devices=not (g0[0].is_empty() and g0[1].is_empty() and g0[2].is_empty()), per_kit={})
        for kname, kit in kits.items():
            same = [k for k in kit.bnd if kit.size(k) == (w, h)]
            others = sorted((k for k in kit.bnd if kit.size(k) != (w, h)),
                            key=lambda k: (abs(kit.size(k)[0] - w) + abs(kit.size(k)[1] - h), k))
            best = ("", "", float("inf"))
            for k in same + others[:nearest]:
                kw, kh = kit.size(k)
                kg = kit.geo(k)
                m.measured += 1
                for o, gv in variants.items():
                    x = xor_area(gv, kg) / 1e6
                    if x < best[2]:
                        best = (k, o, x)
                    if x < m.xor_um2:
                        m.xor_um2, m.kit, m.kit_lib, m.orient = x, k, kname, o
                        m.same_size = (kw, kh) == (w, h)
                        m.size_note = "" if m.same_size else f"{kw / 1000:g}x{kh / 1000:g}"
            m.per_kit[kname] = best
        out.append(m)
    return out


def is_copy(m, min_diff: float) -> bool:
    """A copy: a cell with devices (diff, tap or poly) whose XOR with a kit cell is below the
    threshold.  A rails-only cell (fill) has no drawn device to copy: every rails-only cell
    on the same grid is equal to every other, so equality there proves nothing either way;
    such cells are listed with their figure but not judged."""
    return m.devices and m.rel < min_diff


def table(matches: list[Match], min_diff: float) -> str:
    kits = list(matches[0].per_kit) if matches else []
    lines = [f"{'cell':<16} {'closest kit cell':<30} {'or':<4} {'ours um2':>8} {'xor um2':>8} "
             f"{'xor/ours':>8} {'n':>3}  {'verdict':<7}" + "".join(f" {'closest ' + k + ' (xor/ours)':<40}" for k in kits)]
    for m in matches:
        copy = is_copy(m, min_diff)
        note = ""
        if not m.same_size:
            note += f" size {m.size_note}"
        if not m.devices:
            note += " rails-only: no diff/tap/poly, nothing of a kit cell to copy (not judged)"
        per = ""
        for k in kits:
            kc, ko, kx = m.per_kit[k]
            r = kx / m.area_um2 if m.area_um2 else float("inf")
            per += f" {kc.replace('sky130_fd_sc_', '') + ' ' + ko + f' {r:.3f}':<40}"
        lines.append(f"{m.cell:<16} {m.kit:<30} {m.orient:<4} {m.area_um2:8.3f} {m.xor_um2:8.3f} "
                     f"{m.rel:8.3f} {m.measured:3d}  {'COPY' if copy else ('ok' if m.devices else '-'):<7}{per}{note}")
    return "\n".join(lines)


def run(gds: str, kit_names=("hd", "hs"), cells_pat=None, rules=None, nearest: int = NEAREST):
    """-> (matches, min_diff).  Raises InputError on bad input."""
    rules = rules or rules_mod.load()
    min_diff = rules["kitxor.min_diff"]
    paths = kit_paths()
    kits = {}
    for k in kit_names:
        if k not in paths:
            raise InputError("--kit", 0, f"unknown kit '{k}' (known: {','.join(paths)})")
        var = KIT_ENV[k]
        if not os.environ.get(var):
            raise InputError(f"${var}", 0, f"not set (the {k} kit is read from it)")
        kits[k] = Lib(paths[k], f"sky130_fd_sc_{k}__")
        if not kits[k].bnd:
            raise InputError(paths[k], 0, f"no sky130_fd_sc_{k}__ cells")
    ours = Lib(gds, "umc_")
    names = sorted(ours.bnd)
    if cells_pat:
        names = [n for n in names if any(fnmatch.fnmatch(n, p) for p in cells_pat)]
    if not names:
        raise InputError(gds, 0, "no umc_* cells" + (" match --cells" if cells_pat else ""))
    return compare(ours, kits, names, nearest), min_diff


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m umcheck.kitxor", description=__doc__.split("\n")[0])
    ap.add_argument("--gds", required=True)
    ap.add_argument("--kit", default="hd,hs", help="kits to compare against (hd,hs)")
    ap.add_argument("--cells", default="", help="glob patterns of our cells, comma separated")
    ap.add_argument("--rules", default=None)
    ap.add_argument("--exhaustive", action="store_true",
                    help="XOR against every kit cell, not only same-size and nearest ones (~15 s)")
    a = ap.parse_args(argv)
    t0 = time.time()
    try:
        kits = [k.strip() for k in a.kit.split(",") if k.strip()]
        pats = [p.strip() for p in a.cells.split(",") if p.strip()] or None
        matches, min_diff = run(a.gds, kits, pats, rules_mod.load(a.rules),
                               10 ** 9 if a.exhaustive else NEAREST)
    except InputError as e:
        print(e, file=sys.stderr)
        return 2
    print(table(matches, min_diff))
    copies = [m for m in matches if is_copy(m, min_diff)]
    print(f"kitxor: {len(matches)} cells vs {','.join(kits)}, copy threshold xor/ours < {min_diff:g}: "
          f"{len(copies)} copies ({time.time() - t0:.1f} s)")
    for m in copies:
        print(f"COPY {m.cell} = {m.kit_lib} {m.kit} {m.orient} (xor {m.xor_um2:.3f} um2, {m.rel:.4f})")
    return 1 if copies else 0


if __name__ == "__main__":
    sys.exit(main())
