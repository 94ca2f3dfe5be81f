"""The umc cell template: rails, wells, implants, markers, devices and pins.

Every figure comes from the rule table (rules/umc.rules) through umcheck.rules;
coordinates are integers in nm (1 dbu = 1 nm).  A cell is drawn with klayout.db
only, no PCells.

Vertical plan of a logic cell (y in um, from the table):
  VGND rail on y=0 .. nfet diffusion from ndiff.bottom .. poly-contact band
  (polycon.y, npc stripe) .. nwell.bottom / implant.split .. pfet diffusion from
  pdiff.bottom .. VPWR rail on y=site.height.
Horizontally gates and contacts are placed by the family generators; pins sit on
the li1 track columns (li1.track_offset + k * li1.track_pitch).
"""
from __future__ import annotations

import klayout.db as db

from umcheck import rules as rules_mod

# GDS layer/datatype, the kit's numbers.
LAYERS = {
    "nwell": (64, 20), "nwell.pin": (64, 16), "nwell.label": (64, 5),
    "pwell.pin": (122, 16), "pwell.label": (64, 59),
    "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon1": (66, 44),
    "li1": (67, 20), "li1.pin": (67, 16), "li1.label": (67, 5), "mcon": (67, 44),
    "met1": (68, 20), "met1.pin": (68, 16), "met1.label": (68, 5),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44),
    "areaid.sc": (81, 4), "prBoundary": (235, 4),
}


class Template:
    """Rule-table figures in nm, derived once."""

    def __init__(self, r=None):
        self.r = r or rules_mod.load()
        n = self.r.nm
        self.site_w, self.h = n("site.width"), n("site.height")
        self.col_pitch, self.col_off = n("li1.track_pitch"), n("li1.track_offset")
        self.lic = n("licon.1")
        self.half = self.lic // 2 + (self.lic % 2)  # 85
        # poly contact band: licon row, pad, li over it
        self.pc_y0 = n("polycon.y")
        self.pc_y1 = self.pc_y0 + self.lic
        self.pad_y0 = self.pc_y0 - n("licon.8a")
        self.pad_y1 = self.pc_y1 + n("licon.8a")
        self.pad_hw = self.half + n("licon.8")  # half width of the pad (x)
        # li1 rails and the li keep-out that contact stacks respect
        self.rail_li_half = n("rail.li1_width") // 2 + n("rail.li1_width") % 2
        self.li_lo = self.rail_li_half + n("li.3")          # lowest li edge not on VGND
        self.li_hi = self.h - self.rail_li_half - n("li.3")  # highest li edge not on VPWR

    def col(self, k: int) -> int:
        """x of li1 track column k (0-based)."""
        return self.col_off + k * self.col_pitch


class Cell:
    """One cell being drawn."""

    def __init__(self, layout: db.Layout, name: str, sites: int, t: Template):
        self.ly, self.t, self.r = layout, t, t.r
        self.name, self.sites = name, sites
        self.w = sites * t.site_w
        self.cell = layout.create_cell(name)
        self.regions: dict[str, db.Region] = {}
        self.labels: list[tuple[str, str, int, int]] = []
        self.pins: list[tuple[str, int, int]] = []   # (net, x, y): the li1 polygon there is the pin
        self.pin_shapes: dict[str, list] = {}

    # -- drawing primitives ------------------------------------------------------
    def rect(self, layer: str, x0, y0, x1, y1):
        self.regions.setdefault(layer, db.Region()).insert(db.Box(int(x0), int(y0), int(x1), int(y1)))

    def label(self, layer: str, text: str, x, y):
        self.labels.append((layer, text, int(x), int(y)))

    # -- template pieces -----------------------------------------------------------
    def frame(self, kind: str = "logic"):
        """Boundary, marker, rails, nwell, implants, lvtn.  kind: logic | tap | fill."""
        r, t, w, h = self.r, self.t, self.w, self.t.h
        n = r.nm
        self.rect("prBoundary", 0, 0, w, h)
        self.rect("areaid.sc", 0, 0, w, h)
        # rails: met1 centred on the edges, li1 under them, mcons on the li1 columns
        mh = n("rail.met1_width") // 2
        lh = t.rail_li_half
        for yc in (0, h):
            self.rect("met1", 0, yc - mh, w, yc + mh)
            self.rect("li1", 0, yc - lh, w, yc + lh)
            x = t.col_off
            while x + t.half <= w:
                self.rect("mcon", x - t.half, yc - t.half, x + t.half, yc + t.half)
                x += n("rail.mcon_pitch")
        self.rect("met1.pin", 0, -mh, w, mh)
        self.rect("met1.pin", 0, h - mh, w, h + mh)
        self.label("met1.label", "VGND", w // 2, 0)
        self.label("met1.label", "VPWR", w // 2, h)
        # wells
        nb = n("nwell.bottom")
        self.rect("nwell", -n("nwell.ext_side"), nb, w + n("nwell.ext_side"), h + n("nwell.ext_top"))
        self.rect("nwell.pin", 0, nb, w, h)
        self.label("nwell.label", "VPB", w // 2, (nb + h) // 2)
        self.rect("pwell.pin", 0, 0, w, nb)
        self.label("pwell.label", "VNB", w // 2, nb // 2)
        # implants: full width, ending on the cell boundary so flipped rows butt
        # implants and lvtn stop implant.edge_gap inside the row edges: rows sharing a rail
        # then keep nsd.2 / lvtn.2 between them whatever cells (or taps) face each other.
        sp = self.implant_split(kind)
        g = n("implant.edge_gap")
        lo, hi = ("psdm", "nsdm") if kind == "tap" else ("nsdm", "psdm")
        self.rect(lo, 0, g, w, sp)
        self.rect(hi, 0, sp, w, h - g)
        if kind != "tap":
            self.rect("lvtn", 0, n("lvtn.bottom"), w, n("lvtn.top"))

    def implant_split(self, kind: str) -> int:
        """y where nsdm meets psdm.  In the tap cell the n+ island starts nsd.2
        above the logic cells' split, so its corner keeps nsd.2 from the
        neighbours' nsdm (a corner touch is a zero spacing)."""
        n = self.r.nm
        sp = n("implant.split")
        return sp + n("nsd.2") if kind == "tap" else sp

    def npc_stripe(self):
        n = self.r.nm
        self.rect("npc", 0, n("npc.bottom"), self.w, n("npc.top"))

    # -- devices -----------------------------------------------------------------------
    def diff_span(self, kind: str, w_um: float) -> tuple[int, int]:
        n = self.r.nm
        wn = int(round(w_um * 1000))
        if kind == "n":
            if w_um < self.r["nfet.min_w"]:
                raise ValueError(f"{self.name}: nfet W {w_um} below nfet.min_w")
            y0 = n("ndiff.bottom")
            y1 = y0 + wn
            if y1 > n("ndiff.max_top"):
                raise ValueError(f"{self.name}: nfet W {w_um} does not fit under ndiff.max_top")
        else:
            if w_um < self.r["pfet.min_w"]:
                raise ValueError(f"{self.name}: pfet W {w_um} below pfet.min_w")
            y0 = n("pdiff.bottom")
            y1 = y0 + wn
            if y1 > n("pdiff.max_top"):
                raise ValueError(f"{self.name}: pfet W {w_um} does not fit under pdiff.max_top")
        return y0, y1

    def diffusion(self, kind: str, x0: int, x1: int, w_um: float):
        """Diffusion rectangle of a device row from x0 to x1 (nm)."""
        y0, y1 = self.diff_span(kind, w_um)
        clear = self.r.nm("diff.edge_clear")
        if x0 < clear or x1 > self.w - clear:
            raise ValueError(f"{self.name}: diffusion {x0}..{x1} closer than diff.edge_clear to the edge")
        self.rect("diff", x0, y0, x1, y1)
        return y0, y1

    def contact_stack(self, kind: str, x: int, w_um: float, to_rail: bool, li_x=None):
        """licon column in a diffusion at x; li1 over it; optionally tied to the rail.

        Returns the li1 rectangle (x0, y0, x1, y1) it drew.
        """
        n, t = self.r.nm, self.t
        d0, d1 = self.diff_span(kind, w_um)
        y_lo = d0 + n("licon.5c")
        y_hi = d1 - n("licon.5c")
        if not to_rail:  # keep the li1 end li.3 away from the rail li1
            y_lo = max(y_lo, t.li_lo + n("li.5"))
            y_hi = min(y_hi, t.li_hi - n("li.5"))
        pitch = t.lic + n("licon.2")
        count = (y_hi - y_lo + n("licon.2")) // pitch
        if count < 1:
            raise ValueError(f"{self.name}: no room for a licon at x={x}")
        used = count * pitch - n("licon.2")
        y = y_lo + (y_hi - y_lo - used) // 2
        y = (y // 5) * 5
        first = y
        for _ in range(count):
            self.rect("licon1", x - t.half, y, x + t.half, y + t.lic)
            y += pitch
        last = y - pitch + t.lic
        lx0, lx1 = (x - t.half, x + t.half) if li_x is None else li_x
        ly0, ly1 = first - n("li.5"), last + n("li.5")
        if to_rail:
            if kind == "n":
                ly0 = 0
            else:
                ly1 = t.h
        self.rect("li1", lx0, ly0, lx1, ly1)
        return (lx0, ly0, lx1, ly1)

    def gate(self, x: int, n_w: float | None, p_w: float | None, through: bool = True):
        """Vertical poly gate at x over the nfet and/or pfet diffusion.

        through=True joins the nfet and pfet gates across the poly-contact band.
        """
        n = self.r.nm
        half = n("fet.length") // 2
        ext = n("poly.8")
        spans = []
        if n_w is not None:
            y0, y1 = self.diff_span("n", n_w)
            spans.append((y0 - ext, y1 + ext))
        if p_w is not None:
            y0, y1 = self.diff_span("p", p_w)
            spans.append((y0 - ext, y1 + ext))
        if through and len(spans) == 2:
            spans = [(spans[0][0], spans[1][1])]
        for y0, y1 in spans:
            self.rect("poly", x - half, y0, x + half, y1)

    def poly_contact(self, x: int, li=True):
        """Poly pad with one licon in the contact band at x (npc from the stripe)."""
        t = self.t
        self.rect("poly", x - t.pad_hw, t.pad_y0, x + t.pad_hw, t.pad_y1)
        self.rect("licon1", x - t.half, t.pc_y0, x + t.half, t.pc_y1)
        if li:
            self.rect("li1", x - t.half, t.pad_y0, x + t.half, t.pad_y1)

    def poly_bar(self, x0: int, x1: int):
        """Horizontal poly in the contact band joining gates from x0 to x1."""
        n = self.r.nm
        half = n("fet.length") // 2
        yc = (self.t.pc_y0 + self.t.pc_y1) // 2
        self.rect("poly", x0 - half, yc - half, x1 + half, yc + half)

    def pin(self, net: str, x: int, y: int):
        """Mark the li1 polygon that holds (x, y) as pin `net`."""
        self.pins.append((net, x, y))
        self.label("li1.label", net, x, y)

    # -- output ----------------------------------------------------------------------------
    def finish(self):
        ly, c = self.ly, self.cell
        li_merged = self.regions.get("li1", db.Region()).merged()
        for net, x, y in self.pins:
            hit = [p for p in li_merged.each() if p.inside(db.Point(x, y))]
            if len(hit) != 1:
                raise ValueError(f"{self.name}: pin {net} at ({x},{y}) is not on one li1 shape")
            # Magic makes a port only from a pin rectangle under the label:
            # give the pin layer the li1 polygon cut into rectangles.
            pin = self.pin_shapes.setdefault(net, [])
            pin += [b.bbox() for b in hit[0].decompose_trapezoids(db.Polygon.TD_htrapezoids)]
        li_pin = ly.layer(*LAYERS["li1.pin"])
        for net, boxes in self.pin_shapes.items():
            for b in boxes:
                c.shapes(li_pin).insert(b)
        for name, reg in self.regions.items():
            li = ly.layer(*LAYERS[name])
            c.shapes(li).insert(reg.merged())
        for name, text, x, y in self.labels:
            li = ly.layer(*LAYERS[name])
            c.shapes(li).insert(db.Text(text, db.Trans(db.Point(x, y))))
        return c


def new_layout() -> db.Layout:
    ly = db.Layout()
    ly.dbu = 0.001
    return ly
