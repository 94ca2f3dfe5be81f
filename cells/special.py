"""Cells without a chain: umc_tap_1, umc_fill_*, umc_conb_1."""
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


def conb(ly, t: Template, name="umc_conb_1") -> Cell:
    """Tie cell: HI and LO from a cross-coupled pair.

    nfet: S=VGND, G=HI, D=LO.   pfet: S=VPWR, G=LO, D=HI.
    The only stable state is HI=1, LO=0 (off-device leakage pulls the floating
    state into it).  4 sites; HI and LO reach their gates with li1 only.
    """
    n = t.r.nm
    half = t.half
    enc = n("licon.5a")
    c2g = half + n("licon.11") + n("fet.length") // 2
    wn, wp = 0.42, 0.42
    c = Cell(ly, name, 4, t)
    c.frame("logic")
    c.npc_stripe()
    xs_n = n("diff.edge_clear") + enc + half         # nfet source
    xg_n, xd_n = t.col(1), t.col(2)                  # nfet gate (HI), drain (LO)
    xg_p = t.col(2)                                  # pfet gate (LO), pad above LO column
    xd_p, xs_p = xg_p - c2g, xg_p + c2g              # pfet drain (HI), source
    c.diffusion("n", xs_n - half - enc, xd_n + half + enc, wn)
    c.diffusion("p", xd_p - half - enc, xs_p + half + enc, wp)
    c.gate(xg_n, wn, None)
    c.rect("poly", xg_n - n("fet.length") // 2, n("ndiff.bottom"), xg_n + n("fet.length") // 2, t.pad_y1)
    c.poly_contact(xg_n, li=False)
    c.gate(xg_p, None, wp)
    c.poly_contact(xg_p, li=False)
    c.rect("poly", xg_p - n("fet.length") // 2, t.pad_y0, xg_p + n("fet.length") // 2,
           n("pdiff.bottom"))
    c.contact_stack("n", xs_n, wn, to_rail=True)
    c.contact_stack("p", xs_p, wp, to_rail=True)
    lo = c.contact_stack("n", xd_n, wn, to_rail=False)
    c.rect("li1", lo[0], lo[1], lo[2], t.pad_y1)               # LO up to the pfet gate pad
    hi = c.contact_stack("p", xd_p, wp, to_rail=False)
    hy0 = t.pad_y1 + n("li.3")                                 # HI jog clears LO by li.3
    if hi[1] < hy0:
        raise ValueError(f"{name}: pfet drain li1 too low for the HI jog")
    c.rect("li1", xg_n - half, hy0, hi[2], max(hi[3], hy0 + n("li.1")))
    c.rect("li1", xg_n - half, t.pad_y0, xg_n + half, t.li_hi - 2 * n("li.3"))
    c.pin("HI", xg_n, t.h // 2)
    c.pin("LO", xd_n, n("ndiff.bottom") + 200)
    c.finish()
    return c


def build(ly, t: Template):
    return [tap(ly, t), conb(ly, t)] + [fill(ly, t, s) for s in (1, 2, 4)]


def names():
    return ["umc_tap_1", "umc_conb_1", "umc_fill_1", "umc_fill_2", "umc_fill_4"]
