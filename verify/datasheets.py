"""The datasheets' figures against the independent bench (docs/datasheets/, written by
char/datasheet.py from lib/; no code shared with it).

Datasheets -- check_datasheets(checks, folder, libs)
  Each number a datasheet prints from the Liberty is one Liberty entry at a stated point.  It
  gets one Check (entry 'datasheet'), ok when
    (a) the printed number is that entry, to the digits printed (the datasheets print 4
        significant digits, pin capacitance 3, the size in fixed decimals; more digits shown
        are held to), the point's printed coordinates (slew, load) being the table's own;
    (b) the bench's Check of the same entry (same corner, cell, entry, pin, related pin,
        sense or timing type, point "i,j" / "i") exists and is ok.
  Its bench value is that Check's bench value in the datasheet's unit (Checks hold ns, pF,
  pJ, nW, um2; datasheets print ps, fF, fJ, nW, um2).  A figure whose entry the page does not
  say (a row this reader cannot map, a section it does not know) is a failing Check 'not
  covered', never dropped.  Figures:
    pin C (fF, per corner)     the pin's `capacitance`                  -> Check 'capacitance'
    Size W x H = A             the cell's `area` (W x H must give A)     -> Check 'area'
    Leakage (static)           cell_leakage_power                       -> 'cell_leakage_power'
    Leakage (dynamic)          the k-th leakage_power group (its `when`) -> 'leakage_power'
    Delay rows (static)        cell_rise / cell_fall of the timing group of the arc and sense;
                               E rise / E fall: rise_power / fall_power of the internal_power
                               group paired with it (same pin and related pin, same position
                               among them, or the only one)                   at "i,j"
                               plus the input pin's own group whose `when` holds in the
                               arc's state (the input edge of that output edge, same slew)
    Delays (dynamic)           cell_rise|cell_fall and the transition of the group of the arc
                               and timing type (sense: the timing type or the timing sense)
    Setup and hold (dynamic)   rise_constraint of setup_rising / hold_rising to the clock, the
                               largest over the data pins (the datasheet says so); point "i,j"
                               = clock slew index, data slew index; covered by the Checks
                               (entry rise_constraint, or setup / hold as verify.dynamic names
                               them) of every data pin that holds that largest value
    Clock energy (dynamic)     the clock pin's internal power rise/fall at slew index "i"
                               (Check rise_power / fall_power, or clock_power naming the edge)
    Function / truth table     the Liberty `function` at every vector (a clocked cell's phase
                               table: the Liberty states no function, the bench's alone counts)
                               -> Check 'function' of that output ok
  Not compared: the 'Equivalent W/L' section, computed from schematics/ by switch-level
  evaluation (neither a measurement nor a Liberty entry); the layout picture; prose.
"""
from __future__ import annotations

import itertools
import re
from dataclasses import dataclass
from pathlib import Path

from umcheck.errors import InputError

from . import liberty
from .bench import library_setup
from .checks import Check
from .markdown import NUMBER, MdSection, MdTable, near, half_fixed, half_sig, number, read_md

# the bench Checks' units (verify.static / verify.dynamic) in SI, and the datasheets'
CHECK_SI = {"time": 1e-9, "cap": 1e-12, "energy": 1e-12, "leak": 1e-9, "area": 1.0}
SHEET_SI = {"time": 1e-12, "cap": 1e-15, "energy": 1e-15, "leak": 1e-9, "area": 1.0}
SHEET_DIGITS, PIN_C_DIGITS = 4, 3          # significant digits the datasheets print
NOT_LIBERTY = ("Layout", "Equivalent W/L of the conducting network", "Timing model (Liberty)")


@dataclass(frozen=True)
class Want:
    """Which bench Check covers a figure (None: any)."""
    entries: tuple
    pins: frozenset | None = None
    related: str | None = None
    senses: frozenset | None = None
    point: str | None = None
    edge: str = ""                 # for an entry 'clock_power': 'rise' or 'fall' named in it

    def takes(self, c: Check) -> bool:
        if c.entry not in self.entries:
            return False
        if c.entry == "clock_power" and self.edge not in f"{c.sense} {c.where}":
            return False
        pin = c.pin or c.where.split("=")[0].strip()        # a function Check names its pin in `where`
        if self.pins is not None and pin not in self.pins:
            return False
        if self.related is not None and c.related != self.related:
            return False
        if self.senses is not None and c.sense not in self.senses:
            return False
        return self.point is None or c.point.replace(" ", "") == self.point

    def text(self) -> str:
        s = "/".join(self.entries)
        if self.pins:
            s += " " + "|".join(sorted(self.pins))
        if self.related:
            s += f"<-{self.related}"
        if self.senses:
            s += " " + "|".join(sorted(x or '""' for x in self.senses))
        return s + (f" ({self.point})" if self.point is not None else "")


class _Lib:
    """One corner's Liberty with its units in the datasheets' units."""

    def __init__(self, path: Path):
        self.path = Path(path)
        self.lib = liberty.parse(self.path)
        self.cells = liberty.cells(self.lib)
        _, u = library_setup(self.lib)
        self.to = {"time": u.time / SHEET_SI["time"], "cap": u.cap / SHEET_SI["cap"],
                   "energy": u.energy / SHEET_SI["energy"], "leak": u.leak / SHEET_SI["leak"], "area": 1.0}

    def table(self, group) -> liberty.Table:
        return liberty.table(group, self.lib)

    def variables(self, group) -> tuple[str | None, str | None]:
        """variable_1, variable_2 of a table group (its own or its template's)."""
        for g in [group] + [t for t in self.lib.groups if group.args and t.name == group.args[0]
                            and t.kind.endswith("_template")]:
            if "variable_1" in g.attrs:
                return g.attr("variable_1"), g.attr("variable_2")
        return None, None


def _pin(cell, name):
    return next((p for p in cell.sub("pin") if p.name == name), None)


def _index_of(values: list[float], scale: float, text: str) -> int | None:
    """The index whose value (x scale) the printed text stands for, else None."""
    x = float(text)
    hits = [k for k, v in enumerate(values) if near(x, v * scale, half_sig(text, v * scale, SHEET_DIGITS))]
    return hits[0] if len(hits) == 1 else None


class _Page:
    """The figures of one datasheet, judged one by one into `out`."""

    def __init__(self, path: Path, libs: dict[str, _Lib], checks: list[Check], out: list[Check]):
        self.path, self.name, self.libs, self.out = path, path.stem, libs, out
        self.checks = [c for c in checks if c.cell == self.name]
        self.seen: dict = {}

    def cell(self, corner):
        lib = self.libs.get(corner)
        return None if lib is None else lib.cells.get(self.name)

    def absent(self, corner) -> str:
        if corner not in self.libs:
            return f"no Liberty of corner {corner} given"
        return f"no cell {self.name} in {self.libs[corner].path.name}"

    def add(self, line, corner, what, printed, a_ok, a_note, want: Want | None, scale, why=""):
        """One figure: (a) a_ok / a_note, (b) the bench Checks `want` (None: not mappable, `why`)."""
        notes = [] if a_ok or (want is None and a_note == why) else [a_note]
        found = [c for c in self.checks if c.corner == corner and want is not None and want.takes(c)]
        if want is None:
            notes.append(f"not covered: {why}")
        elif not found:
            notes.append(f"not covered: no bench Check of {want.text()}")
        bad = [c for c in found if not c.ok]
        if bad:
            notes.append(f"bench Check fails ({bad[0].where}: {bad[0].note})")
        bench = found[0].bench * scale if found and found[0].bench is not None else None
        ok = bool(a_ok and found and not bad)
        at = {} if want is None else dict(
            pin="|".join(sorted(want.pins)) if want.pins else "", related=want.related or "",
            sense="|".join(sorted(want.senses)) if want.senses else "", point=want.point or "")
        self.out.append(Check(corner, self.name, "datasheet", f"{self.path.name}:{line} {what}", printed,
                              bench, ok, "; ".join(notes) or "the Liberty entry; its bench Check is ok", **at))

    def value(self, line, corner, what, text, lib_value, digits, want, kind, why=""):
        """A printed number against its Liberty entry (datasheet unit; a str: why there is none)."""
        if text == "?":
            self.add(line, corner, what, None, False, "printed '?' (no figure)", want,
                     CHECK_SI[kind] / SHEET_SI[kind], why)
            return
        x = number(self.path, line, text)
        if isinstance(lib_value, str) or lib_value is None:
            a_ok, note = False, lib_value or "no Liberty entry"
        else:
            half = half_fixed(text) if digits is None else half_sig(text, lib_value, digits)
            a_ok = near(x, lib_value, half)
            note = f"printed {text}, Liberty {lib_value:.6g}"
        self.add(line, corner, what, x, a_ok, note, want, CHECK_SI[kind] / SHEET_SI[kind], why)

    def unmapped(self, line, corner, what, cells, why):
        for k, t in enumerate(cells):
            if NUMBER.fullmatch(t.strip()):
                self.add(line, corner, f"{what} [{k + 1}]", float(t), False, why, None, 1.0, why)

    # ---- sections

    def run(self, sections: list[MdSection]):
        for sec in sections:
            title = sec.title
            if title == "Function":
                self.function(sec)
            elif title == "Truth table":
                for t in sec.tables:
                    self.truth(t)
            elif title == "Pins":
                for t in sec.tables:
                    self.pins(t)
            elif title == "Size":
                self.size(sec)
            elif title.startswith("Leakage"):
                for t in sec.tables:
                    self.leakage(t)
            elif title in ("Delay and internal energy", "Delays"):
                for t in sec.tables:
                    self.delays(t)
            elif title.startswith("Setup and hold of a "):
                edge = "fall" if "falling data input" in title else "rise"
                for t in sec.tables:
                    self.constraint(t, edge)
            elif title == "Clock energy":
                for t in sec.tables:
                    self.clock_energy(t)
            elif title not in NOT_LIBERTY:
                for t in sec.tables:
                    for n, cells in t.rows:
                        self.unmapped(n, "", f"section '{title or '(top)'}'", cells,
                                      f"section '{title or '(top)'}' is not one this checker maps to the Liberty")

    def function(self, sec: MdSection):
        for n, s in sec.text:
            m = re.fullmatch(r"- `(\S+) = (.+)`", s.strip())
            if not m:
                continue
            out, text = m[1], m[2]
            for corner in self.libs:
                cell = self.cell(corner)
                a_ok, note = False, self.absent(corner)
                if cell is not None:
                    a_ok, note = _same_function(cell, out, text)
                self.add(n, corner, f"function {out}", None, a_ok, note, Want(("function",), frozenset([out])), 1.0)
        for t in sec.tables:            # a clocked cell's phase table: the Liberty states no function
            for corner in self.libs:
                self.add(t.line, corner, "phase table", len(t.rows), True, "",
                         Want(("function",)), 1.0)

    def truth(self, t: MdTable):
        for corner in self.libs:
            cell = self.cell(corner)
            if cell is None:
                self.add(t.line, corner, "truth table", len(t.rows), False, self.absent(corner), None, 1.0,
                         self.absent(corner))
                continue
            ins = [p.name for p in cell.sub("pin") if p.attr("direction") == "input"]
            outs = [h for h in t.head if h not in ins]
            if sorted(h for h in t.head if h in ins) != sorted(ins):
                self.add(t.line, corner, "truth table", len(t.rows), False,
                         f"columns {t.head} are not the Liberty's inputs {ins} and outputs", None, 1.0,
                         "the table's inputs are not the cell's")
                continue
            for out in outs:
                a_ok, note, n_vec = _same_table(self.path, cell, ins, out, t)
                self.add(t.line, corner, f"truth table {out}", n_vec, a_ok, note,
                         Want(("function",), frozenset([out])), 1.0)

    def pins(self, t: MdTable):
        cols = {k: m[1] for k, h in enumerate(t.head) if (m := re.fullmatch(r"C (\S+) \(fF\)", h))}
        other = [k for k, h in enumerate(t.head) if k not in cols and h not in ("pin", "direction")]
        for n, cells in t.rows:
            pin = cells[0]
            self.unmapped(n, "", f"pin {pin}", [cells[k] if k in other else "" for k in range(len(cells))],
                          "a pin table column that is not 'C <corner> (fF)'")
            for k, corner in cols.items():
                if cells[k] == "-":
                    continue
                cell = self.cell(corner)
                p = None if cell is None else _pin(cell, pin)
                cap = None if p is None else p.attr("capacitance")
                lib_v = (self.absent(corner) if cell is None else f"no pin {pin} in the Liberty cell" if p is None
                         else f"pin {pin} has no capacitance" if cap is None
                         else float(cap) * self.libs[corner].to["cap"])
                self.value(n, corner, f"C {pin} (fF)", cells[k], lib_v, PIN_C_DIGITS,
                           Want(("capacitance",), frozenset([pin])), "cap")

    def size(self, sec: MdSection):
        for n, s in sec.text:
            m = re.fullmatch(r"(\S+) um x (\S+) um = (\S+) um\^2", s.strip())
            if not m:
                continue
            w, h, a = (number(self.path, n, x) for x in m.groups())
            # W and H are rounded too: their product may miss A by that much
            spread = half_fixed(m[1]) * h + half_fixed(m[2]) * w + half_fixed(m[1]) * half_fixed(m[2])
            for corner in self.libs:
                cell = self.cell(corner)
                if cell is None or cell.attr("area") is None:
                    a_ok, note = False, self.absent(corner) if cell is None else "no area in the Liberty"
                else:
                    area = float(cell.attr("area"))
                    a_ok = near(a, area, half_fixed(m[3])) and near(w * h, a, spread + half_fixed(m[3]))
                    note = f"printed {m[1]} x {m[2]} = {m[3]}, Liberty area {area:.6g}"
                self.add(n, corner, "size (um^2)", a, a_ok, note, Want(("area",)), 1.0)

    def leakage(self, t: MdTable):
        if t.head and t.head[0] == "state":             # per state: the k-th leakage_power group
            for k, (n, cells) in enumerate(t.rows):
                for j, corner in enumerate(t.head[1:], 1):
                    cell = self.cell(corner)
                    groups = [] if cell is None else liberty.leakage_groups(cell)
                    if k >= len(groups):
                        why = self.absent(corner) if cell is None else f"no leakage_power group {k + 1}"
                        self.value(n, corner, f"leakage '{cells[0]}' (nW)", cells[j], why, SHEET_DIGITS, None,
                                   "leak", why)
                        continue
                    when, v, _ = groups[k]
                    self.value(n, corner, f"leakage '{cells[0]}' (nW)", cells[j], v * self.libs[corner].to["leak"],
                               SHEET_DIGITS, Want(("leakage_power",), senses=frozenset([when or ""])), "leak")
            return
        for n, cells in t.rows:
            for j, corner in enumerate(t.head):
                cell = self.cell(corner)
                v = None if cell is None else cell.attr("cell_leakage_power")
                lib_v = (self.absent(corner) if cell is None else "no cell_leakage_power" if v is None
                         else float(v) * self.libs[corner].to["leak"])
                self.value(n, corner, "leakage (nW)", cells[j], lib_v, SHEET_DIGITS,
                           Want(("cell_leakage_power",)), "leak")

    def delays(self, t: MdTable):
        col = {h: k for k, h in enumerate(t.head)}
        for need in ("corner", "arc", "slew (ps)", "load (fF)"):
            if need not in col:
                raise InputError(self.path, t.line, f"delay table without a '{need}' column")
        figs = [h for h in t.head if h not in ("corner", "arc", "sense", "slew (ps)", "load (fF)")]
        for n, cells in t.rows:
            corner, arc = cells[col["corner"]], cells[col["arc"]]
            slew, load = cells[col["slew (ps)"]], cells[col["load (fF)"]]
            sense = cells[col["sense"]] if "sense" in col else None
            key = (corner, arc, sense, slew, load)
            occ = self.seen[key] = self.seen.get(key, -1) + 1
            group, why, edge = self._arc_group(corner, arc, sense, occ)
            for h in figs:
                what = f"{corner} {arc}{' ' + sense if sense else ''} @({slew} ps, {load} fF) {h}"
                text = cells[col[h]]
                if text == "-":
                    continue
                kind = _column_kind(h, edge)
                if group is None or kind is None:
                    self.value(n, corner, what, text, why or f"column '{h}' is not a Liberty table",
                               SHEET_DIGITS, None, "time", why or f"column '{h}' is not a Liberty table")
                    continue
                self._table_figure(n, corner, what, text, group, kind, slew, load)

    def _arc_group(self, corner, arc, sense, occ):
        """(timing group, '' , output edge or None) of a row's arc, or (None, why, None)."""
        cell = self.cell(corner)
        if cell is None:
            return None, self.absent(corner), None
        m = re.fullmatch(r"(\S+)->(\S+)", arc)
        d = re.fullmatch(r"(\S+) \((\w+)\) -> (\S+) (rise|fall)", arc)
        if m:
            rel, out, ttype, edge = m[1], m[2], None, None
        elif d:
            rel, ttype, out, edge = d[1], d[2], d[3], d[4]
        else:
            return None, f"arc '{arc}' is not 'IN->OUT' nor 'IN (type) -> OUT rise|fall'", None
        groups = [g for p, g in liberty.timing_groups(cell) if p == out and g.attr("related_pin") == rel
                  and (sense is None or (g.attr("timing_sense") or "").split("_")[0] == sense)
                  and (ttype is None or g.attr("timing_type", "combinational") == ttype)
                  and (edge is None or g.sub(f"cell_{edge}"))]
        if occ >= len(groups):
            return None, f"no timing group {arc}{' ' + sense if sense else ''} in the Liberty", None
        return groups[occ], "", edge

    def _table_figure(self, n, corner, what, text, group, kind, slew, load):
        """A timing or power table entry at the printed (slew, load) point."""
        lib = self.libs[corner]
        cell = self.cell(corner)
        out = next(p for p, g in liberty.timing_groups(cell) if g is group)
        rel = group.attr("related_pin")
        unit = "energy" if kind.endswith("_power") else "time"
        if unit == "time":
            tab_group = next(iter(group.sub(kind)), None)
            want = Want((kind,), frozenset([out]), rel,
                        frozenset(x for x in (group.attr("timing_sense"), group.attr("timing_type")) if x))
        else:
            pg = _paired_power(cell, out, rel, group)
            tab_group = None if pg is None else next(iter(pg.sub(kind)), None)
            want = None if pg is None else Want((kind,), frozenset([out]), rel, frozenset([pg.attr("when") or ""]))
        if tab_group is None:
            why = f"no {kind} table for {rel}->{out}"
            self.value(n, corner, what, text, why, SHEET_DIGITS, None, unit, why)
            return
        t = lib.table(tab_group)
        i = _index_of(t.index_1, lib.to["time"], slew)
        j = _index_of(t.index_2, lib.to["cap"], load) if t.index_2 else None
        if i is None or j is None:
            why = f"({slew} ps, {load} fF) is not a point of the {kind} table"
            self.value(n, corner, what, text, why, SHEET_DIGITS, None, unit, why)
            return
        want = Want(want.entries, want.pins, want.related, want.senses, f"{i},{j}")
        value = t.at(i, j)
        if unit == "energy":
            own = _own_power(lib, cell, out, rel, group.attr("timing_sense"), kind, t.index_1[i])
            if isinstance(own, str):
                self.value(n, corner, what, text, own, SHEET_DIGITS, None, unit, own)
                return
            value += own
        self.value(n, corner, what, text, value * lib.to[unit], SHEET_DIGITS, want, unit)

    def constraint(self, t: MdTable, edge: str):
        m = re.fullmatch(r"\*\*(\S+), (\w+) to (\S+)\*\*", t.caption)
        kind = f"{edge}_constraint"
        for n, cells in t.rows:
            if not m:
                self.unmapped(n, "", "constraint table", cells,
                              f"no '**corner, type to CLOCK**' title above line {t.line}")
                continue
            corner, ttype, clock = m[1], m[2], m[3]
            cell = self.cell(corner)
            for j, text in enumerate(cells[1:], 1):
                what = f"{ttype} to {clock} @(clock {cells[0]} ps, data {t.head[j]} ps)"
                if cell is None:
                    why = self.absent(corner)
                    self.value(n, corner, what, text, why, SHEET_DIGITS, None, "time", why)
                    continue
                got = self._constraint_entries(corner, cell, kind, ttype, clock, cells[0], t.head[j])
                if isinstance(got, str):
                    self.value(n, corner, what, text, got, SHEET_DIGITS, None, "time", got)
                    continue
                vals, point = got
                top = max(vals.values())
                pins = frozenset(p for p, v in vals.items() if v == top)
                self.value(n, corner, what, text, top, SHEET_DIGITS,
                           Want((kind, ttype.split("_")[0]), pins, clock, frozenset([ttype]), point), "time")

    def _constraint_entries(self, corner, cell, kind, ttype, clock, clk_text, data_text):
        """({data pin: entry (ps)}, "i,j") at the printed clock and data slews, or why not."""
        lib = self.libs[corner]
        vals, point = {}, None
        for p, g in liberty.timing_groups(cell):
            if g.attr("timing_type") != ttype or g.attr("related_pin") != clock or not g.sub(kind):
                continue
            tg = g.sub(kind)[0]
            t = lib.table(tg)
            v1, v2 = lib.variables(tg)
            if v1 == "related_pin_transition":
                ci, di = _index_of(t.index_1, lib.to["time"], clk_text), _index_of(t.index_2, lib.to["time"], data_text)
                at = None if None in (ci, di) else t.at(ci, di)
            elif v2 == "related_pin_transition":
                ci, di = _index_of(t.index_2, lib.to["time"], clk_text), _index_of(t.index_1, lib.to["time"], data_text)
                at = None if None in (ci, di) else t.at(di, ci)
            else:
                return f"{kind} of {p}: no related_pin_transition variable"
            if at is None:
                return f"(clock {clk_text} ps, data {data_text} ps) is not a point of the {kind} table of {p}"
            vals[p], point = at * lib.to["time"], f"{ci},{di}"
        if not vals:
            return f"no {ttype} {kind} to {clock} in the Liberty"
        return vals, point

    def clock_energy(self, t: MdTable):
        col = {h: k for k, h in enumerate(t.head)}
        if "corner" not in col or "slews (ps)" not in col:
            raise InputError(self.path, t.line, "clock energy table without 'corner' and 'slews (ps)' columns")
        for n, cells in t.rows:
            corner, slews = cells[col["corner"]], [s.strip() for s in cells[col["slews (ps)"]].split(",")]
            cell = self.cell(corner)
            for h, k in col.items():
                m = re.fullmatch(r"(\S+) (rise|fall)", h)
                if h in ("corner", "slews (ps)"):
                    continue
                texts = [s.strip() for s in cells[k].split(",")]
                if len(texts) != len(slews):
                    raise InputError(self.path, n, f"'{h}' has {len(texts)} values for {len(slews)} slews")
                for slew, text in zip(slews, texts):
                    what = f"{h} @{slew} ps (fJ)"
                    if not m or cell is None:
                        why = self.absent(corner) if m else f"column '{h}' is not '<pin> rise|fall'"
                        self.value(n, corner, what, text, why, SHEET_DIGITS, None, "energy", why)
                        continue
                    pin, edge = m[1], m[2]
                    groups = [g for p, g in liberty.power_groups(cell) if p == pin and g.sub(f"{edge}_power")]
                    if len(groups) != 1:
                        why = f"{len(groups)} internal_power groups with {edge}_power on pin {pin}"
                        self.value(n, corner, what, text, why, SHEET_DIGITS, None, "energy", why)
                        continue
                    lib = self.libs[corner]
                    tab = lib.table(groups[0].sub(f"{edge}_power")[0])
                    i = _index_of(tab.index_1, lib.to["time"], slew)
                    if i is None or tab.index_2:
                        why = f"slew {slew} ps is not a point of the 1-D {edge}_power table of {pin}"
                        self.value(n, corner, what, text, why, SHEET_DIGITS, None, "energy", why)
                        continue
                    self.value(n, corner, what, text, tab.at(i) * lib.to["energy"], SHEET_DIGITS,
                               Want((f"{edge}_power", "clock_power"), frozenset([pin]), point=str(i), edge=edge),
                               "energy")


def _column_kind(head: str, edge: str | None) -> str | None:
    """The Liberty table kind of a delay table's figure column."""
    return {"rise (ps)": "cell_rise", "fall (ps)": "cell_fall", "E rise (fJ)": "rise_power",
            "E fall (fJ)": "fall_power", "delay (ps)": edge and f"cell_{edge}",
            "transition (ps)": edge and f"{edge}_transition"}.get(head)


def _own_power(lib, cell, out, rel, sense, kind, slew):
    """The energy (Liberty units) the input pin `rel`'s own internal_power groups add to output
    `out`'s `kind` edge in the state of the arc (rel -> out, sense): the groups (no related_pin)
    whose `when` holds at every side vector of that sense (from the output's function; the
    input edge is the output's for a positive arc, the opposite for a negative one), read at
    `slew`, a point of their table; a str when a group holds at some of them only, or the
    state cannot be told."""
    f = (_pin(cell, out) or cell).attr("function")
    ins = [q.name for q in cell.sub("pin") if q.attr("direction") == "input"]
    groups = [g for p, g in liberty.power_groups(cell) if p == rel and g.attr("related_pin") is None]
    if not groups:
        return 0.0
    if f is None or sense not in ("positive_unate", "negative_unate"):
        return f"{rel}'s own power groups: the state of {rel}->{out} {sense} cannot be told"
    fx = liberty.expr(f)
    others = [q for q in ins if q != rel]
    sides = []
    for side in _vectors(others):
        y0, y1 = fx.eval({**side, rel: 0}), fx.eval({**side, rel: 1})
        if y0 != y1 and (y1 == 1) == (sense == "positive_unate"):
            sides.append(side)
    in_kind = kind if sense == "positive_unate" else {"rise_power": "fall_power", "fall_power": "rise_power"}[kind]
    total = 0.0
    for g in groups:
        w = g.attr("when")
        hold = [bool(liberty.expr(w).eval(sd)) if w else True for sd in sides]
        if any(hold) and not all(hold):
            return f"{rel}'s own power group when {w} holds at some of the {sense} side vectors only"
        if not all(hold) or not g.sub(in_kind):
            continue
        t = lib.table(g.sub(in_kind)[0])
        k = [x for x, v in enumerate(t.index_1) if abs(v - slew) <= 1e-9 * abs(slew)]
        if len(k) != 1:
            return f"{rel}'s own {in_kind} has no point at slew {slew:g}"
        total += t.at(k[0])
    return total


def _paired_power(cell, out, rel, group):
    """The internal_power group a timing group's energies come from: among the groups of the
    same pin and related pin, the one at the timing group's position (or the only one)."""
    tgs = [g for p, g in liberty.timing_groups(cell) if p == out and g.attr("related_pin") == rel]
    pgs = [g for p, g in liberty.power_groups(cell) if p == out and g.attr("related_pin") == rel]
    if len(pgs) == 1:
        return pgs[0]
    return pgs[tgs.index(group)] if len(pgs) == len(tgs) else None


def _vectors(ins):
    return [dict(zip(ins, bits)) for bits in itertools.product((0, 1), repeat=len(ins))]


def _same_function(cell, out, text) -> tuple[bool, str]:
    p = _pin(cell, out)
    f = None if p is None else p.attr("function")
    if f is None:
        return False, f"no function of {out} in the Liberty"
    ins = [q.name for q in cell.sub("pin") if q.attr("direction") == "input"]
    try:
        a, b = liberty.expr(text), liberty.expr(f)
        bad = [v for v in _vectors(ins) if a.eval(v) != b.eval(v)]
    except ValueError as e:
        return False, str(e)
    return not bad, f"printed {text!r} differs from the Liberty's {f!r} at {bad[0] if bad else ''}"


def _same_table(path, cell, ins, out, t: MdTable) -> tuple[bool, str, int]:
    """Does every row of a truth table (an 'other' row: every vector not listed) give the
    Liberty function of `out`?  (ok, note, vectors stated)."""
    p = _pin(cell, out)
    if p is None or p.attr("function") is None:
        return False, f"no function of {out} in the Liberty", len(t.rows)
    try:
        f = liberty.expr(p.attr("function"))
    except ValueError as e:
        return False, str(e), len(t.rows)
    col = t.head.index(out)
    listed, wrong, other = set(), [], None
    for n, cells in t.rows:
        bit = int(number(path, n, cells[col]))
        if cells[0] == "other":
            other = (n, bit)
            continue
        vec = {q: int(number(path, n, cells[t.head.index(q)])) for q in ins}
        listed.add(tuple(vec[q] for q in ins))
        if f.eval(vec) != bit:
            wrong.append(n)
    rest = [v for v in _vectors(ins) if tuple(v[q] for q in ins) not in listed]
    if other is not None:
        wrong += [other[0] for v in rest if f.eval(v) != other[1]][:1]
    elif rest:
        return False, f"{len(rest)} vector(s) not stated", len(listed)
    return not wrong, f"row(s) at line {sorted(set(wrong))} differ from the Liberty function", len(_vectors(ins))


def check_datasheets(checks: list[Check], folder: Path, libs: dict[str, Path]) -> list[Check]:
    """Every Liberty figure of docs/datasheets/umc_*.md (in `folder`) against the Liberty files
    `libs` {corner: path} and the bench's Checks of the same entries (module docstring)."""
    folder = Path(folder)
    if not folder.is_dir():
        raise InputError(folder, 0, "no such datasheet folder")
    pages = sorted(folder.glob("umc_*.md"))
    if not pages:
        raise InputError(folder, 0, "no datasheet umc_*.md")
    views = {c: _Lib(p) for c, p in libs.items()}
    out: list[Check] = []
    for page in pages:
        _Page(page, views, checks, out).run(read_md(page))
    return out


