"""Planted faults for the layout-rule checks, each made from a good cell.

python3 tests/cases/layoutrules/plant.py GOOD.gds CELL FAULT OUT.gds
"""
import sys

import klayout.db as db

LAYER = {"npc": (95, 20), "lvtn": (125, 44), "poly": (66, 20), "licon": (66, 44),
         "diff": (65, 20), "nsdm": (93, 44)}


def _region(ly, cell, name):
    return db.Region(cell.shapes(ly.layer(*LAYER[name])))


def _replace(ly, cell, name, reg):
    li = ly.layer(*LAYER[name])
    cell.shapes(li).clear()
    cell.shapes(li).insert(reg)


def plant(ly, cell, fault):
    if fault == "npc_short":        # npc stripe lowered at the top: poly licon enclosure < licon.15
        npc = _region(ly, cell, "npc")
        _replace(ly, cell, "npc", npc - db.Region(db.Box(-10**6, 1330, 10**6, 10**6)))
    elif fault == "no_lvtn":        # lvtn dropped: the nfets become nfet_01v8
        _replace(ly, cell, "lvtn", db.Region())
    elif fault == "lvtn_short":     # lvtn top pulled below the gate top + lvtn.4b
        lv = _region(ly, cell, "lvtn")
        _replace(ly, cell, "lvtn", lv - db.Region(db.Box(-10**6, 1000, 10**6, 10**6)))
    elif fault == "endcap":         # poly cut 0.05 shorter at the bottom of the nfet gates
        poly = _region(ly, cell, "poly")
        bottom = min(p.bbox().bottom for p in _region(ly, cell, "diff").each())
        _replace(ly, cell, "poly", poly - db.Region(db.Box(-10**6, -10**6, 10**6, bottom - 80)))
    elif fault == "licon_gate":     # a diffusion licon moved 0.03 toward its gate
        lic = _region(ly, cell, "licon")
        diff = _region(ly, cell, "diff")
        gates = [p.bbox() for p in (_region(ly, cell, "poly") & diff).each()]

        def gap(b):  # x distance from the licon to the nearest gate on its row
            return min((abs(g.center().x - b.center().x), g) for g in gates
                       if g.bottom < b.top and b.bottom < g.top)
        first = min((p.bbox() for p in lic.interacting(diff).each()), key=lambda b: gap(b)[0])
        g = gap(first)[1]
        lic -= db.Region(first)
        lic.insert(first.moved(30 if g.center().x > first.center().x else -30, 0))
        _replace(ly, cell, "licon", lic)
    elif fault == "implant_short":  # nsdm top pulled down to 0.05 above the nfet diffusion
        diff = _region(ly, cell, "diff")
        top = max(b.top for b in (p.bbox() for p in diff.each()) if b.top < 1300)
        ns = _region(ly, cell, "nsdm")
        _replace(ly, cell, "nsdm", ns - db.Region(db.Box(-10**6, top + 50, 10**6, 1300)))
    elif fault == "licon_low":      # the lowest licon of the first contact 0.015 lower: 0.045 < licon.5c
        lic = _region(ly, cell, "licon")
        diff = _region(ly, cell, "diff")
        first = min((p.bbox() for p in lic.interacting(diff).each()), key=lambda b: (b.left, b.bottom))
        lic -= db.Region(first)
        lic.insert(first.moved(0, -15))
        _replace(ly, cell, "licon", lic)
    else:
        raise SystemExit(f"unknown fault {fault}")


if __name__ == "__main__":
    src, name, fault, out = sys.argv[1:5]
    ly = db.Layout()
    ly.read(src)
    plant(ly, ly.cell(name), fault)
    ly.write(out)
