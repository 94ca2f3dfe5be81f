"""Sites: width a whole number of site widths, height the row height (a whole multiple is
listed as multi-height), the cell boundary (prBoundary 235/4, else 236/0; LEF SIZE/ORIGIN)
at the origin.  The site is the LEF's (see Context)."""
from __future__ import annotations

from . import Finding, um

NAME = "sites"


def run(ctx):
    out = []
    sw, sh = ctx.site_w, ctx.site_h
    for n in ctx.cells:
        m = ctx.macro(n)
        geo = ctx.geom(n)
        b, src = geo.boundary()
        sizes = []
        if m.size:
            sizes.append(("LEF SIZE", m.size))
        else:
            out.append(Finding(NAME, n, "site.size", None, "no SIZE", "SIZE w BY h", "LEF macro has no SIZE"))
        if b is not None:
            lname = {"prbnd": "235/4", "bnd236": "236/0", "areaid_sc": "81/4"}[src]
            sizes.append((f"GDS boundary {lname}", (b.width(), b.height())))
            if src == "areaid_sc":
                out.append(Finding(NAME, n, "site.boundary", (b.left, b.bottom, b.right, b.top),
                                   "no 235/4 or 236/0: areaid.standardc 81/4 used", "prBoundary 235/4",
                                   "GDS cell has no prBoundary", info=not ctx.ours))
            if b.left != 0 or b.bottom != 0:
                out.append(Finding(NAME, n, "site.origin", (b.left, b.bottom, b.right, b.top),
                                   f"boundary lower-left ({um(b.left)},{um(b.bottom)})", "(0.000,0.000)",
                                   "GDS boundary not at the origin"))
        else:
            out.append(Finding(NAME, n, "site.boundary", None, "no 235/4 or 236/0 shape",
                               "a boundary box", "GDS cell has no boundary"))
        if m.origin != (0, 0):
            out.append(Finding(NAME, n, "site.origin", None, f"ORIGIN {um(m.origin[0])} {um(m.origin[1])}",
                               "ORIGIN 0 0", "LEF ORIGIN not at 0 0"))
        if m.site and ctx.site_name and m.site != ctx.site_name:
            out.append(Finding(NAME, n, "site.name", None, f"SITE {m.site}", f"SITE {ctx.site_name}",
                               "macro on another site", info=True))
        for what, (w, h) in sizes:
            if w <= 0 or w % sw:
                out.append(Finding(NAME, n, "site.width", (0, 0, w, h),
                                   f"{what} width {um(w)} = {w / sw:.3f} sites",
                                   f"whole multiple of {um(sw)}", "width not a whole number of sites"))
            if h != sh:
                if h > 0 and h % sh == 0:
                    out.append(Finding(NAME, n, "site.height", (0, 0, w, h), f"{what} height {um(h)}",
                                       f"{um(sh)}", f"multi-height cell ({h // sh} rows)", info=True))
                else:
                    out.append(Finding(NAME, n, "site.height", (0, 0, w, h), f"{what} height {um(h)}",
                                       f"{um(sh)} (or a whole multiple)", "height not the row height"))
    return out
