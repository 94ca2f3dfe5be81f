"""Which entries a Liberty cell holds, and whether the bench's Checks cover each of them.

An entry is (entry type, pin, related pin, sense or timing type).  A table entry is covered by
a Check of the same entry at an interior point of its table (not on the grid's edge; the
middle of a 3-point axis is interior); any other entry by any Check of it.  What is not
covered becomes a failing Check of entry 'coverage', so a group type the bench does not know,
or a table it skipped, fails the run instead of passing unseen.
"""
from __future__ import annotations

from . import liberty
from .checks import Check

TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def _constraint(ttype: str) -> str:
    if ttype.startswith("setup"):
        return "setup"
    if ttype.startswith("hold"):
        return "hold"
    return ttype


def entries(lib, cell) -> list[tuple[str, str, str, str, tuple]]:
    """(entry, pin, related, sense, table shape or ()) of every entry of the cell."""
    out = []
    if cell.attr("area") is not None:
        out.append(("area", "", "", "", ()))
    if cell.attr("cell_leakage_power") is not None:
        out.append(("cell_leakage_power", "", "", "", ()))
    for when, _, _ in liberty.leakage_groups(cell):
        out.append(("leakage_power", "", "", when or "", ()))
    for p in cell.sub("pin"):
        d = p.attr("direction")
        for a in ("capacitance", "rise_capacitance", "fall_capacitance"):
            if d == "input" and p.attr(a) is not None:
                out.append((a, p.name, "", "", ()))
        if d == "output":
            out.append(("function", p.name, "", "", ()))
            out.append(("max_capacitance", p.name, "", "", ()))
        for g in p.sub("timing"):
            rel, ttype = g.attr("related_pin", ""), g.attr("timing_type", "combinational")
            sense = g.attr("timing_sense", "") if ttype == "combinational" else ttype
            if ttype == "combinational":
                out.append(("timing_sense", p.name, rel, sense, ()))
            elif not ttype.startswith(("setup", "hold")):
                out.append(("timing_type", p.name, rel, sense, ()))
            for t in g.groups:
                shape = liberty.table(t, lib).shape
                if t.kind in TABLES:
                    out.append((t.kind, p.name, rel, sense, shape))
                elif t.kind in ("rise_constraint", "fall_constraint"):
                    out.append((_constraint(ttype), p.name, rel, ttype, shape))
                else:
                    out.append((t.kind, p.name, rel, sense, shape))
        for g in p.sub("internal_power"):
            rel = g.attr("related_pin", "")
            for t in g.groups:
                if rel:
                    out.append((t.kind, p.name, rel, g.attr("when", ""), liberty.table(t, lib).shape))
                elif p.attr("clock") == "true":
                    out.append(("clock_power", p.name, rel, t.kind, liberty.table(t, lib).shape))
                else:       # an input pin's own energy (verify/static.py)
                    w = g.attr("when")
                    out.append(("input_power", p.name, "", t.kind + (f" when {w}" if w else ""),
                                liberty.table(t, lib).shape))
        for g in p.sub("min_pulse_width"):
            out.append(("min_pulse_width", p.name, "", "", ()))
    return out


def _interior(point: str, shape: tuple) -> bool:
    try:
        idx = [int(x) for x in point.split(",")]
    except ValueError:
        return False
    if len(idx) != len(shape):
        return False
    return all(0 < i < n - 1 for i, n in zip(idx, shape))


def uncovered(lib, cell, checks: list[Check], corner: str) -> list[Check]:
    """A failing 'coverage' Check for every entry of `cell` that no Check covers."""
    mine = [c for c in checks if c.cell == cell.name and c.corner == corner]
    res = []
    for entry, pin, rel, sense, shape in entries(lib, cell):
        def match(c):
            if c.entry != entry:
                return False
            if entry in ("area", "cell_leakage_power"):
                return True
            if entry == "leakage_power":
                return c.sense == sense
            if entry in ("clock_power", "input_power"):
                return c.pin == pin and c.sense == sense
            return c.pin == pin and c.related == rel and (entry not in TABLES + ("timing_sense", "timing_type", "setup", "hold") or c.sense == sense)
        hits = [c for c in mine if match(c)]
        if shape:
            hits = [c for c in hits if _interior(c.point, shape)]
        if not hits:
            what = f"{entry} {pin}<-{rel} {sense}".strip()
            res.append(Check(corner, cell.name, "coverage", what, None, None, False,
                             "no interior point compared" if shape else "not compared",
                             pin=pin, related=rel, sense=sense))
    return res
