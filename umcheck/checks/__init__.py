"""The checks of umcheck.  Each module has `NAME` and `run(ctx) -> list[Finding]`.

Context holds the inputs (LEF, GDS, optional Liberty/Verilog, the rule table) and what is
derived from them once: the site, the routing tracks (with where each came from)."""
from __future__ import annotations

import math
import sys
import time
from dataclasses import dataclass, field
from functools import reduce

ORDER = ["grid", "sites", "lefgds", "wells", "pins", "abut"]


@dataclass
class Finding:
    check: str
    cell: str
    rule: str
    where: tuple | None        # (x1, y1, x2, y2) nm in the cell, or None
    measured: str
    required: str
    msg: str = ""
    info: bool = False         # informational (listed, does not fail the run)
    extra: dict = field(default_factory=dict)

    def where_str(self):
        if not self.where:
            return "-"
        x1, y1, x2, y2 = self.where
        if (x1, y1) == (x2, y2):
            return f"({x1/1000:.3f},{y1/1000:.3f})"
        return f"({x1/1000:.3f},{y1/1000:.3f})-({x2/1000:.3f},{y2/1000:.3f})"


def um(v_nm) -> str:
    return f"{v_nm/1000:.3f}"


class Progress:
    def __init__(self, label, total, enabled=True):
        self.label, self.total, self.n = label, total, 0
        self.enabled = enabled and total > 0
        self.t0 = self.last = time.time()

    def step(self, k=1):
        self.n += k
        now = time.time()
        if self.enabled and (now - self.last > 1.0 or self.n == self.total) and now - self.t0 > 1.0:
            self.last = now
            sys.stderr.write(f"\r  {self.label}: {self.n}/{self.total} ({now - self.t0:.0f} s)")
            if self.n >= self.total:
                sys.stderr.write("\n")
            sys.stderr.flush()

    def done(self):
        if self.enabled and self.n < self.total and time.time() - self.t0 > 1.0:
            sys.stderr.write("\n")


class Context:
    def __init__(self, rules, lef, gds, liberty=None, verilog=None, tlef=None, tracks=None,
                 progress=True, cells=None, jobs=1):
        self.r, self.lef, self.gds = rules, lef, gds
        self.liberty, self.verilog = liberty, verilog
        self.progress = progress
        self.jobs = jobs
        self.notes: list[str] = []
        names = [n for n in lef.macros if (cells is None or n in cells)]
        self.cells = [n for n in names if gds.has(n)]
        self.missing_gds = [n for n in names if not gds.has(n)]
        self._site(tlef)
        self._tracks(tlef, tracks)

    # ---- site --------------------------------------------------------------------------
    def _site(self, tlef):
        r = self.r
        sites = dict(self.lef.sites)
        if tlef is not None:
            for k, v in tlef.sites.items():
                sites.setdefault(k, v)
        used = {}
        for n in self.cells:
            s = self.lef.macros[n].site
            used[s] = used.get(s, 0) + 1
        name = max(used, key=used.get) if used else ""
        self.site_name = name
        self.site_symmetry = ("Y",)
        if name in sites and sites[name].size:
            s = sites[name]
            self.site_w, self.site_h = s.size
            self.site_symmetry = s.symmetry
            src = f"SITE {name} of {'the LEF' if name in self.lef.sites else 'the tech LEF'}"
        else:
            ws = [self.lef.macros[n].size[0] for n in self.cells
                  if self.lef.macros[n].site == name and self.lef.macros[n].size]
            hs = [self.lef.macros[n].size[1] for n in self.cells
                  if self.lef.macros[n].site == name and self.lef.macros[n].size]
            if ws:
                self.site_w = reduce(math.gcd, ws)
                self.site_h = max(set(hs), key=hs.count)
                src = (f"SITE {name or '?'} has no SITE statement: derived from macro sizes "
                       f"(gcd of widths, most common height)")
            else:
                self.site_w, self.site_h = r.nm("site.width"), r.nm("site.height")
                src = "rule table site.width/site.height"
        self.ours = (self.site_w == r.nm("site.width") and self.site_h == r.nm("site.height"))
        self.notes.append(f"site {name} {um(self.site_w)} x {um(self.site_h)} ({src})")

    # ---- tracks ------------------------------------------------------------------------
    def _tracks(self, tlef, opt):
        """x columns (li1/met2, vertical) and y rows (met1, horizontal) as (pitch, offset) nm."""
        r = self.r
        if opt:
            self.col = opt["x"]
            self.row = opt["y"]
            src = "--tracks option"
        elif self.ours:
            self.col = (r.nm("li1.track_pitch"), r.nm("li1.track_offset"))
            self.row = (r.nm("met1.track_pitch"), r.nm("met1.track_offset"))
            src = "rule table li1.track_pitch/offset, met1.track_pitch/offset (our site)"
        else:
            lay = dict(self.lef.layers)
            if tlef is not None:
                for k, v in tlef.layers.items():
                    lay.setdefault(k, v)
            li, m1 = lay.get("li1", {}), lay.get("met1", {})
            if "pitch" in li and "offset" in li and "pitch" in m1 and "offset" in m1:
                self.col = (int(round(li["pitch"][0] * 1000)), int(round(li["offset"][0] * 1000)))
                self.row = (int(round(m1["pitch"][0] * 1000)), int(round(m1["offset"][0] * 1000)))
                src = "LAYER li1/met1 PITCH/OFFSET of the (tech) LEF"
            else:
                # our convention applied to the foreign site: columns at half-site offsets,
                # row height split into the table's number of met1 tracks if that is on grid,
                # else the site-height / 8 default.
                n = r["row.met1_tracks"]
                g = r.nm("grid")
                if self.site_h % n == 0 and (self.site_h // n) % (2 * g) == 0:
                    p = self.site_h // n
                else:
                    n = round(self.site_h / r.nm("met1.track_pitch"))
                    p = self.site_h // n if n else r.nm("met1.track_pitch")
                self.col = (self.site_w, self.site_w // 2)
                self.row = (p, p // 2)
                src = "derived from the site (columns: site width, offset half; met1: site height / tracks)"
        self.notes.append(f"tracks x {um(self.col[0])}/{um(self.col[1])}, y {um(self.row[0])}/"
                          f"{um(self.row[1])} ({src})")

    def macro(self, n):
        return self.lef.macros[n]

    def geom(self, n):
        return self.gds.geom(n)

    def size(self, n):
        m = self.lef.macros[n]
        if m.size:
            return m.size
        b, _ = self.gds.geom(n).boundary()
        return (b.width(), b.height()) if b else (0, 0)

    def tap_cells(self):
        return [n for n in self.cells if self.macro(n).cls.upper().replace("  ", " ") == "CORE WELLTAP"]


POWER_NAMES = {"VPWR": "POWER", "VGND": "GROUND", "VPB": "POWER", "VNB": "GROUND",
               "VDD": "POWER", "VSS": "GROUND", "KAPWR": "POWER", "VPWRIN": "POWER",
               "LOWLVPWR": "POWER"}


def is_power(pin) -> bool:
    return pin.use.upper() in ("POWER", "GROUND") or pin.name.upper() in POWER_NAMES


def rail_width(ctx) -> int:
    """The met1 rail width: the table's for our site, else the most common LEF VPWR/VGND
    met1 rect height."""
    if ctx.ours:
        return ctx.r.nm("rail.met1_width")
    hs = []
    for n in ctx.cells:
        for p in ctx.macro(n).pins.values():
            if p.use.upper() in ("POWER", "GROUND"):
                for s in p.shapes:
                    if s.layer == "met1":
                        x1, y1, x2, y2 = s.bbox()
                        hs.append(y2 - y1)
    return max(set(hs), key=hs.count) if hs else ctx.r.nm("rail.met1_width")
