"""Cells without devices: umc_tap_1 and umc_fill_*."""
from __future__ import annotations

from .template import Cell, Template


def tap(ly, t: Template, name="umc_tap_1") -> Cell:
    """p+ tap to VGND in the pwell half, n+ tap to VPWR in the nwell (1 site)."""
    n = t.r.nm
    c = Cell(ly, name, 1, t)
    c.frame("tap")
    x = t.col(0)
    half = t.half
    enc = n("licon.7")
    # p+ tap: psdm.5b above the boundary, difftap.11 below the nwell
    p0 = n("implant.edge_gap") + n("psd.5b")
    p1 = n("nwell.bottom") - n("difftap.11")
    # n+ tap: difftap.10 inside the nwell, nsd.5b below the top boundary
    q0 = max(n("nwell.bottom") + n("difftap.10"), c.implant_split("tap") + n("nsd.5b"))
    q1 = t.h - n("implant.edge_gap") - n("nsd.5b")
    pitch = t.lic + n("licon.2")
    for (y0, y1, rail) in ((p0, p1, 0), (q0, q1, t.h)):
        c.rect("tap", x - half, y0, x + half, y1)
        cnt = (y1 - y0 - 2 * enc + n("licon.2")) // pitch
        if cnt < 1:
            raise ValueError(f"{name}: tap too short for a licon")
        used = cnt * pitch - n("licon.2")
        y = y0 + enc + ((y1 - y0 - 2 * enc - used) // 10) * 5
        ys = []
        for _ in range(cnt):
            c.rect("licon1", x - half, y, x + half, y + t.lic)
            ys.append(y)
            y += pitch
        lo, hi = ys[0] - n("li.5"), ys[-1] + t.lic + n("li.5")
        c.rect("li1", x - half, min(lo, rail), x + half, max(hi, rail))
    c.finish()
    return c


def fill(ly, t: Template, sites: int) -> Cell:
    c = Cell(ly, f"umc_fill_{sites}", sites, t)
    c.frame("fill")
    c.finish()
    return c


def build(ly, t: Template):
    return [tap(ly, t)] + [fill(ly, t, s) for s in (1, 2, 4)]


def names():
    return ["umc_tap_1", "umc_fill_1", "umc_fill_2", "umc_fill_4"]
