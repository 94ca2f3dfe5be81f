"""Load a GDS with klayout.db, with one clear error line for a missing, truncated or non-GDS
file, and give each cell's flattened geometry per named layer (cached)."""
from __future__ import annotations

import os

import klayout.db as db

from .errors import InputError

# name -> (layer, datatype).  Several sources for a name are merged.
LAYERS = {
    "nwell": [(64, 20)], "diff": [(65, 20)], "tap": [(65, 44)], "poly": [(66, 20)],
    "licon": [(66, 44)], "li1": [(67, 20)], "mcon": [(67, 44)], "met1": [(68, 20)],
    "via": [(68, 44)], "met2": [(69, 20)], "nsdm": [(93, 44)], "psdm": [(94, 20)],
    "npc": [(95, 20)], "lvtn": [(125, 44)], "hvtp": [(78, 44)], "areaid_sc": [(81, 4)],
    "prbnd": [(235, 4)], "bnd236": [(236, 0)],
    "li1_pin": [(67, 16)], "met1_pin": [(68, 16)], "met2_pin": [(69, 16)], "nwell_pin": [(64, 16)],
    "pwell_pin": [(122, 16)],
}
# texts: routing layer -> label sources (label purpose, pin purpose, drawing)
LABELS = {
    "li1": [(67, 5), (67, 16), (67, 20)],
    "met1": [(68, 5), (68, 16), (68, 20)],
    "met2": [(69, 5), (69, 16), (69, 20)],
    "nwell": [(64, 5), (64, 16), (64, 20)],
    "pwell": [(64, 59), (122, 16)],
}
METALS = ("li1", "met1", "met2")


def load(path) -> db.Layout:
    path = str(path)
    if not os.path.exists(path):
        raise InputError(path, 0, "no such file")
    try:
        with open(path, "rb") as f:
            head = f.read(4)
    except OSError as e:
        raise InputError(path, 0, f"cannot read GDS ({e.strerror})")
    if len(head) < 4 or head[2:4] != b"\x00\x02":
        raise InputError(path, 0, "not a GDSII file (no HEADER record)")
    ly = db.Layout()
    try:
        ly.read(path)
    except RuntimeError as e:
        msg = str(e).split("\n")[0]
        raise InputError(path, 0, f"cannot read GDS: {msg}")
    if ly.cells() == 0:
        raise InputError(path, 0, "GDS holds no cells")
    return ly


class CellGeom:
    """Flattened regions and texts of one cell, per layer name, in nm (dbu 1 nm assumed;
    other dbu is converted)."""

    def __init__(self, ly: db.Layout, cell: db.Cell):
        self.ly, self.cell, self.name = ly, cell, cell.name
        self._reg = {}
        self._txt = {}
        self.scale = ly.dbu / 0.001

    def _li(self, ld):
        return self.ly.find_layer(ld[0], ld[1])

    def region(self, name) -> db.Region:
        r = self._reg.get(name)
        if r is None:
            r = db.Region()
            for ld in LAYERS[name]:
                li = self._li(ld)
                if li is not None:
                    r.insert(db.Region(self.cell.begin_shapes_rec(li)))
            if abs(self.scale - 1) > 1e-9:
                r = r.transformed(db.ICplxTrans(self.scale))
            r.merge()
            self._reg[name] = r
        return r

    def raw_region(self, ld) -> db.Region:
        """Unmerged shapes of one GDS layer (for the grid check)."""
        li = self._li(ld)
        r = db.Region() if li is None else db.Region(self.cell.begin_shapes_rec(li))
        return r

    def texts(self, name):
        """[(text, x, y)] for a label set name in LABELS."""
        t = self._txt.get(name)
        if t is None:
            t = []
            for ld in LABELS[name]:
                li = self._li(ld)
                if li is None:
                    continue
                it = self.cell.begin_shapes_rec(li)
                while not it.at_end():
                    sh = it.shape()
                    if sh.is_text():
                        tr = it.trans()
                        p = tr * sh.text.trans.disp
                        t.append((sh.text.string, int(round(p.x * self.scale)), int(round(p.y * self.scale)), ld))
                    it.next()
            self._txt[name] = t
        return t

    def boundary(self):
        """The prBoundary box (235/4, else 236/0, else areaid.standardc 81/4), or None."""
        for nm in ("prbnd", "bnd236", "areaid_sc"):
            r = self.region(nm)
            if not r.is_empty():
                return r.bbox(), nm
        return None, None


class Gds:
    def __init__(self, path):
        self.path = str(path)
        self.ly = load(path)
        self._geo = {}

    def has(self, name):
        return self.ly.has_cell(name)

    def geom(self, name) -> CellGeom:
        g = self._geo.get(name)
        if g is None:
            g = CellGeom(self.ly, self.ly.cell(name))
            self._geo[name] = g
        return g

    def top_names(self):
        return [c.name for c in self.ly.top_cells()]

    def cell_names(self):
        return [c.name for c in self.ly.each_cell()]
