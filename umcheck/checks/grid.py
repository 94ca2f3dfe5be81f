"""Grid: every vertex on the manufacturing grid (rule `grid`), in the GDS and in the LEF."""
from __future__ import annotations

from . import Finding, Progress, um

NAME = "grid"


def run(ctx):
    g = ctx.r.nm("grid")
    out = []
    pr = Progress("grid", len(ctx.cells), ctx.progress)
    for n in ctx.cells:
        pr.step()
        geo = ctx.geom(n)
        cell = geo.cell
        ly = geo.ly
        scale = geo.scale
        for li in ly.layer_indexes():
            info = ly.get_info(li)
            reg = geo.raw_region((info.layer, info.datatype))
            if reg.is_empty():
                continue
            if abs(scale - 1) > 1e-9:
                import klayout.db as db
                reg = reg.transformed(db.ICplxTrans(scale))
            ep = reg.grid_check(g, g)
            seen = 0
            for e in ep.each():
                for p in (e.first.p1, e.first.p2):
                    if p.x % g or p.y % g:
                        out.append(Finding(NAME, n, "grid", (p.x, p.y, p.x, p.y),
                                           f"vertex ({um(p.x)},{um(p.y)}) on {info.layer}/{info.datatype}",
                                           f"multiple of {um(g)}", "GDS vertex off grid"))
                        seen += 1
                        break
                if seen >= 5:
                    break
        m = ctx.macro(n)
        bad = []
        for line, val in m.offgrid:
            bad.append((line, val))
        coords = []
        if m.size:
            coords.append((m.size_line, m.size[0]))
            coords.append((m.size_line, m.size[1]))
        coords.append((m.line, m.origin[0]))
        coords.append((m.line, m.origin[1]))
        for p in m.pins.values():
            for s in p.shapes:
                coords.extend((s.line, c) for pt in s.pts for c in pt)
        for s in m.obs:
            coords.extend((s.line, c) for pt in s.pts for c in pt)
        for line, c in coords:
            if c % g:
                bad.append((line, um(c)))
        for line, val in bad[:5]:
            out.append(Finding(NAME, n, "grid", None, f"LEF value {val} (line {line})",
                               f"multiple of {um(g)}", f"{ctx.lef.path}:{line}: LEF value off grid"))
    pr.done()
    return out
