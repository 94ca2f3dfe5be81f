"""Inverter-chain family: umc_inv_*, umc_buf_*, umc_clkinv_pair.

A chain is a list of stages; stage k is an inverter of F_k fingers driving the
next.  Layout (left to right):

  stage 1:  S | gate under the input pin column | D | (G | S | G | D ...)
  stage k>1: a diffusion break, then S | G | D | G | S ...; its gates are fed by a
  poly pad dropped in the contact band under the previous stage's output column.

Source contacts tie to the rails with li1; the drains of a stage join with a
li1 bar in the contact band; pins are the li1 shapes on track columns.
"""
from __future__ import annotations

from dataclasses import dataclass

from .template import Cell, Template


@dataclass
class Stage:
    out: str          # output net (a pin name or an internal net)
    fingers: int = 1
    wn: float = 0.63
    wp: float = 1.0
    pin: bool = True  # output is a pin


def _round_up(v: int, step: int) -> int:
    return -(-v // step) * step


def draw_chain(ly, t: Template, name: str, inp: str, stages: list[Stage]) -> Cell:
    n = t.r.nm
    lic_half = t.half
    enc = n("licon.5a")
    c2g = lic_half + n("licon.11") + n("fet.length") // 2          # contact centre to gate centre
    gap = n("difftap.3")
    edge = n("diff.edge_clear")
    pin_clear = lic_half + n("li.3") + lic_half                    # li column beside a contact

    # ---- place columns: list of (kind, x, stage index, role)
    cols = []
    x_s = edge + enc + lic_half
    x_g = t.col(1)
    assert x_g - x_s >= pin_clear, "input column too close to the first source"
    x_d = t.col(2)
    cols += [("c", x_s, 0, "S"), ("g", x_g, 0, "pin"), ("c", x_d, 0, "D")]
    x = x_d
    role = "D"
    for _ in range(stages[0].fingers - 1):
        x += c2g
        cols.append(("g", x, 0, "g"))
        x += c2g
        role = "S" if role == "D" else "D"
        cols.append(("c", x, 0, role))
    for k in range(1, len(stages)):
        prev_out = [c for c in cols if c[2] == k - 1 and c[3] == "D"][-1]
        if cols[-1] is not prev_out:
            raise ValueError(f"{name}: stage {k} must follow a drain")
        # diffusion break; the next stage's first drain lands on a track column
        s_min = prev_out[1] + lic_half + enc + gap + enc + lic_half
        d = _round_up(s_min + 2 * c2g - t.col_off, t.col_pitch) + t.col_off
        x = d - 2 * c2g
        cols.append(("c", x, k, "S"))
        role = "S"
        for _ in range(stages[k].fingers):
            x += c2g
            cols.append(("g", x, k, "g"))
            x += c2g
            role = "S" if role == "D" else "D"
            cols.append(("c", x, k, role))

    last = cols[-1][1]
    need = last + lic_half + enc + edge
    sites = -(-need // t.site_w)
    over = need - (sites - 1) * t.site_w
    if 0 < over <= 20 and cols[-1][3] == "D" and cols[-2][0] == "g" and \
            cols[-1][1] - cols[-2][1] - over >= c2g:
        sites -= 1                         # nudge the last drain inward instead of a site
        kind, xx, k, r = cols[-1]
        cols[-1] = (kind, xx - over, k, r)
    cell = Cell(ly, name, sites, t)
    cell.frame("logic")
    cell.npc_stripe()

    # ---- draw per stage
    li_top_n = li_bot_p = None
    for k, st in enumerate(stages):
        sc = [c for c in cols if c[2] == k]
        xs = [c[1] for c in sc if c[0] == "c"]
        x0, x1 = min(xs) - lic_half - enc, max(xs) + lic_half + enc
        cell.diffusion("n", x0, x1, st.wn)
        cell.diffusion("p", x0, x1, st.wp)
        gates = [c[1] for c in sc if c[0] == "g"]
        for g in gates:
            cell.gate(g, st.wn, st.wp, through=True)
        drains = []
        for kind, xc, _, r in sc:
            if kind != "c":
                continue
            col = round((xc - t.col_off) / t.col_pitch)
            colx = t.col(col)
            li_x = (min(xc, colx) - lic_half, max(xc, colx) + lic_half) if abs(colx - xc) <= 20 else None
            if r == "S":
                cell.contact_stack("n", xc, st.wn, to_rail=True)
                cell.contact_stack("p", xc, st.wp, to_rail=True)
            else:
                a = cell.contact_stack("n", xc, st.wn, to_rail=False, li_x=li_x)
                b = cell.contact_stack("p", xc, st.wp, to_rail=False, li_x=li_x)
                cell.rect("li1", a[0], a[1], a[2], b[3])   # drain column through the band
                drains.append((xc, a, b))
                li_top_n = max(li_top_n or 0, a[3])
                li_bot_p = min(li_bot_p or 10**9, b[1])
        # input of this stage
        if k == 0:
            g = gates[0]
            cell.poly_contact(g, li=False)
            cell.rect("li1", g - lic_half, t.li_lo, g + lic_half, t.li_hi)
            cell.pin(inp, g, t.h // 2)
        else:
            xsrc = [c for c in cols if c[2] == k - 1 and c[3] == "D"][-1][1]
            cell.poly_contact(xsrc, li=False)      # under the previous drain column
            gates = [xsrc] + gates
        if len(gates) > 1:
            cell.poly_bar(min(gates), max(gates))
        # join the drains of this stage in the band
        if len(drains) > 1:
            y0 = li_top_n + n("li.3")
            y1 = li_bot_p - n("li.3")
            cell.rect("li1", drains[0][1][0], y0, drains[-1][1][2], y1)
        if st.pin:
            xc = drains[0][0]
            cell.pin(st.out, xc, t.h // 2)
    cell.finish()
    return cell


# The leaf cells of this family: name -> (input, stages)
CELLS = {
    "umc_inv_1": ("A", [Stage("Y", 1)]),
    "umc_inv_2": ("A", [Stage("Y", 2)]),
    "umc_inv_4": ("A", [Stage("Y", 4)]),
    "umc_buf_2": ("A", [Stage("X_n", 1, pin=False), Stage("X", 2)]),
    "umc_buf_4": ("A", [Stage("X_n", 1, pin=False), Stage("X", 4)]),
    "umc_clkinv_pair": ("A", [Stage("CLKB", 1), Stage("CLK", 2)]),
}


def build(ly, t: Template):
    return [draw_chain(ly, t, name, inp, st) for name, (inp, st) in CELLS.items()]


def names():
    return list(CELLS)
