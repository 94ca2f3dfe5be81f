"""The reported figures against the independent bench: the datasheets (docs/datasheets/) and the
comparison with the kit's cells (reports/compare.md).  No code is shared with char/ (which
wrote the datasheets) nor with flow/compare.py and flow/compare_dynamic.py (which wrote
reports/compare.md): their docstrings state what each figure is, and that is all that is used.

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

Comparison -- measure_compare(gds_dir, work, r, jobs) and check_compare(md, results)
  The cells are those of compare.md's tables, at the corners it reports: section 'Corner X'
  is the kit corner of the rule rows sim.X.vdd / sim.X.temp (tt = tt_025C_1v80, ss =
  ss_100C_1v60).  Every cell is R+C extracted by verify.extract (ours from the build GDS, the
  kit's hd cells read at run time from $PDK_ROOT's sky130_fd_sc_hd.gds), once per cell, and
  simulated in one ngspice session per (cell, corner), each in its own run folder.  Input slew
  r['compare.slew'] 20-80 % (a linear ramp), delays 50 %-50 %, loads r['compare.load_small']
  and r['compare.load_large'].
    static cell  verify.bench.CellBench: the DC truth table over every input vector gives the
                 sensitizing side vectors of each input; per input, side vector and load one
                 input rise + fall.  delay @C: the worst (max) over inputs, side vectors and
                 both input edges at load C; energy: VPWR+VPB over the whole rise + fall
                 cycle (load CV^2 included), max over the arcs, at the small load.
    clocked cell (the 'PDL/SSS vs static twins' table) its own stimulus, one Session: CLK low
                 (precharge) for dyn.period/2, high (evaluate) for dyn.period/2, low again,
                 its complement on CLKB; the data inputs idle at their non-controlling level
                 (the level that keeps Y high: the Liberty's data arc is positive_unate with
                 cell_fall only -> high), one input moves to the controlling level
                 dyn.in_delay after the evaluate edge and back dyn.in_delay after the precharge
                 edge.  delay @C: max over inputs of (input 50 % -> Y falls 50 %, precharge
                 clock edge 50 % -> Y rises 50 %); energy: VPWR+VPB over that clock cycle plus
                 each clock source's charge into its pin from its rising edge to its falling
                 edge x VDD (that clock part in brackets), max over inputs, small load.
    areas        ours: the GDS prBoundary (235/4); hd: the kit LEF's SIZE.
    pins         ours: the Liberty's directions and clock flags; hd: the LEF's signal pins (gate
                 area: input, diffusion area: output), which the extracted subckt must have
                 beside VPWR VGND VPB VNB and nothing else (verify.bench checks it).
  check_compare: one Check (entry 'compare') per figure: table cells, the ratio lines, the
  twins table and the stated bench conditions (corner V and T, slew, ramp, loads: they must
  be this bench's).  Tolerances are the rule rows read through verify.checks: delays
  verify.tol_delay, energies verify.tol_power, areas exact to their printed digits; a ratio is
  recomputed from this bench's values and held to the tolerance of its quantity (energy x
  delay: the larger of its factors' rows, not the two compounded); every figure may also
  differ by half its last printed digit.
  Not compared: the 'Claims to compare against later' lines quote a paper's claims, not
  measurements; the other bench settings (simulator version, start time, half period, model
  trimming, extraction options) say how that bench ran and are not figures of a cell.
"""
from __future__ import annotations

import functools
import itertools
import math
import re
import resource
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from umcheck import rules as rules_mod
from umcheck.errors import InputError

from . import liberty, measure
from .bench import CellBench, Thresholds, corner as kit_corner, library_setup
from .checks import TOLERANCE, Check
from .extract import extract, kit_root, ports
from .spice import Session, model_lines

REPO = Path(__file__).resolve().parent.parent
COMPARE_MD = REPO / "reports" / "compare.md"
HD_PREFIX = "sky130_fd_sc_hd__"

# the bench Checks' units (verify.static / verify.dynamic) in SI, and the datasheets'
CHECK_SI = {"time": 1e-9, "cap": 1e-12, "energy": 1e-12, "leak": 1e-9, "area": 1.0}
SHEET_SI = {"time": 1e-12, "cap": 1e-15, "energy": 1e-15, "leak": 1e-9, "area": 1.0}
SHEET_DIGITS, PIN_C_DIGITS = 4, 3          # significant digits the datasheets print
NOT_LIBERTY = ("Layout", "Equivalent W/L of the conducting network", "Timing model (Liberty)")

# the comparison bench: delays 50 %-50 %, slews 20-80 % (compare.md's stated definitions); the
# first guess of the time an output takes to settle after an input edge (CellBench lengthens it)
THR = Thresholds(0.5, 0.5, 0.5, 0.5, 0.2, 0.8, 0.2, 0.8, 1.0)
WINDOW_NS = 2.0


# ---- markdown --------------------------------------------------------------------------------

_RULE_LINE = re.compile(r"^\|(\s*:?-{3,}:?\s*\|)+$")
_NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


@dataclass
class MdTable:
    line: int                                   # the header's line
    head: list[str]
    rows: list[tuple[int, list[str]]]           # (line, cells)
    caption: str                                # the last text line above it


@dataclass
class MdSection:
    title: str                                  # '' before the first '## '
    line: int
    text: list[tuple[int, str]] = field(default_factory=list)
    tables: list[MdTable] = field(default_factory=list)


def _row(path, n, s) -> list[str]:
    s = s.strip()
    if len(s) < 2 or not s.endswith("|"):
        raise InputError(path, n, "table row does not end with '|'")
    return [c.strip() for c in s[1:-1].split("|")]


def read_md(path) -> list[MdSection]:
    """The '## ' sections of a markdown file with their text lines and pipe tables (a table
    whose header has no '|---|' line, or a row of another width than its header: InputError)."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise InputError(path, 0, "no such file") from None
    except (OSError, UnicodeDecodeError) as e:
        raise InputError(path, 0, f"cannot read ({e})") from None
    secs = [MdSection("", 0)]
    caption, k = "", 0
    while k < len(lines):
        s = lines[k]
        if s.startswith("## "):
            secs.append(MdSection(s[3:].strip(), k + 1))
            caption = ""
        elif s.lstrip().startswith("|"):
            head = _row(path, k + 1, s)
            if k + 1 >= len(lines) or not _RULE_LINE.match(lines[k + 1].strip()):
                raise InputError(path, k + 1, "table header without a '|---|' line under it")
            if len(_row(path, k + 2, lines[k + 1])) != len(head):
                raise InputError(path, k + 2, f"'|---|' line of another width than its header ({len(head)})")
            t = MdTable(k + 1, head, [], caption)
            k += 2
            while k < len(lines) and lines[k].lstrip().startswith("|"):
                cells = _row(path, k + 1, lines[k])
                if len(cells) != len(head):
                    raise InputError(path, k + 1, f"table row of {len(cells)} cells under a header of {len(head)}")
                t.rows.append((k + 1, cells))
                k += 1
            secs[-1].tables.append(t)
            continue
        elif s.strip():
            secs[-1].text.append((k + 1, s))
            caption = s.strip()
        k += 1
    return secs


def number(path, n, text) -> float:
    if not _NUMBER.fullmatch(text.strip()):
        raise InputError(path, n, f"{text!r} is not a number")
    return float(text)


def half_fixed(text: str) -> float:
    """Half a unit of the last decimal printed (fixed-point text)."""
    t = text.strip()
    return 0.5 * 10.0 ** -(len(t.split(".")[1]) if "." in t else 0)


def half_sig(text: str, value: float, digits: int) -> float:
    """Half a unit of the last significant digit of `text`, printed (%g) to `digits`
    significant digits, or to as many as it shows when more."""
    shown = len(re.sub(r"\D", "", re.split(r"[eE]", text)[0]).lstrip("0"))
    mag = max(abs(float(text)), abs(value))
    if mag == 0:
        return 0.0
    return 0.5 * 10.0 ** (math.floor(math.log10(mag)) - max(digits, shown) + 1)


def _near(a: float, b: float, half: float) -> bool:
    return abs(a - b) <= half * (1 + 1e-9) + 1e-15


# ---- datasheets --------------------------------------------------------------------------------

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
    hits = [k for k, v in enumerate(values) if _near(x, v * scale, half_sig(text, v * scale, SHEET_DIGITS))]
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
            a_ok = _near(x, lib_value, half)
            note = f"printed {text}, Liberty {lib_value:.6g}"
        self.add(line, corner, what, x, a_ok, note, want, CHECK_SI[kind] / SHEET_SI[kind], why)

    def unmapped(self, line, corner, what, cells, why):
        for k, t in enumerate(cells):
            if _NUMBER.fullmatch(t.strip()):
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
                    a_ok = _near(a, area, half_fixed(m[3])) and _near(w * h, a, spread + half_fixed(m[3]))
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
        self.value(n, corner, what, text, t.at(i, j) * lib.to[unit], SHEET_DIGITS, want, unit)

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


# ---- reports/compare.md: the figures ---------------------------------------------------------

@dataclass
class Figure:
    """One number of compare.md: what it is and where."""
    line: int
    corner: str                  # the section's corner label ('tt'), '' for the bench settings
    cell: str                    # the row's cell; a ratio: 'ours/theirs'
    what: str                    # area | delay | energy | clock_energy | ratio | setting | unknown
    text: str                    # as printed ('FAIL', 'n/a': no number)
    load: float | None = None    # delay, delay ratio: the load (fF)
    of: str = ""                 # ratio: area | delay | energy | edp; setting: vdd | temp | slew | ramp | load
    cells: tuple = ()            # ratio: (numerator, denominator)
    dynamic: bool = False        # the clocked cell of the twins table


_LOAD_HEAD = re.compile(r"@\s*([\d.]+)\s*fF", re.I)


def _quantity(head: str) -> tuple[str, float | None]:
    """A column (or ratio) name of compare.md -> (area|delay|energy|edp|unknown, load)."""
    h = head.strip().lower()
    if h.startswith("area"):
        return "area", None
    if h.startswith("energy x delay"):
        return "edp", None
    if h.startswith("delay"):
        m = _LOAD_HEAD.search(h)
        return ("delay", float(m[1])) if m else ("unknown", None)
    if h.startswith("energy"):
        return "energy", None
    return "unknown", None


def _tokens(s: str) -> list[str]:
    return re.findall(r"n/a|FAIL|[-+]?\d+(?:\.\d+)?", s)


def parse_compare(md: Path) -> list[Figure]:
    """Every figure of compare.md (module docstring says which numbers are not figures)."""
    md = Path(md)
    figs: list[Figure] = []
    for sec in read_md(md):
        if sec.title.startswith("Claims"):
            continue
        if sec.title.startswith("Corner "):
            label = sec.title.split()[1]
            for t in sec.tables:
                figs += _main_rows(md, label, t)
            figs += _ratio_lines(md, label, sec.text)
        elif sec.title.startswith("PDL/SSS"):
            label = ""
            for t in sec.tables:
                above = [s for n, s in sec.text if n < t.line and re.fullmatch(r"Corner \S+:", s.strip())]
                if not above:
                    raise InputError(md, t.line, "twins table without a 'Corner X:' line above it")
                label = above[-1].strip()[len("Corner "):-1]
                figs += _twin_rows(md, label, t)
        elif sec.title == "Bench settings":
            figs += _settings(md, sec.text)
    return figs


def _main_rows(md, label, t: MdTable) -> list[Figure]:
    out = []
    for n, cells in t.rows:
        for h, text in zip(t.head[1:], cells[1:]):
            what, load = _quantity(h)
            _figure_text(md, n, text)
            out.append(Figure(n, label, cells[0], what, text, load))
    return out


def _figure_text(md, n, text):
    if text not in ("FAIL", "n/a"):
        number(md, n, text)


def _ratio_lines(md, label, text) -> list[Figure]:
    out, names = [], None
    for n, s in text:
        m = re.match(r"Ratios \S+ \((.*)\):", s.strip())
        if m:
            names = [_quantity(x) for x in m[1].split(",")]
            continue
        r = re.fullmatch(r"- (\S+) / (\S+?)(?: \([^)]*\))?: (.*)", s.strip())
        if not r:
            continue
        if names is None:
            raise InputError(md, n, "ratio line before a 'Ratios ... (quantities):' line")
        toks = _tokens(r[3])
        if len(toks) != len(names):
            raise InputError(md, n, f"ratio line with {len(toks)} numbers for {len(names)} quantities")
        for (q, load), tok in zip(names, toks):
            out.append(Figure(n, label, f"{r[1]}/{r[2]}", "ratio", tok, load, q, (r[1], r[2])))
    return out


def _twin_rows(md, label, t: MdTable) -> list[Figure]:
    out = []
    for n, cells in t.rows:
        dyn, twin = cells[0], cells[1].split(" (")[0]
        for h, text in zip(t.head[2:], cells[2:]):
            if h.lower().startswith("ratios"):
                names = [_quantity(x) for x in h.split(":", 1)[1].split(",")]
                toks = _tokens(text)
                if len(toks) != len(names):
                    raise InputError(md, n, f"ratios cell with {len(toks)} numbers for {len(names)} quantities")
                out += [Figure(n, label, f"{dyn}/{twin}", "ratio", tok, load, q, (dyn, twin))
                        for (q, load), tok in zip(names, toks)]
                continue
            what, load = _quantity(h)
            parts = [s.strip() for s in text.split("/")]
            if len(parts) != 2:
                raise InputError(md, n, f"twins cell {text!r} is not 'dynamic / twin'")
            m = re.fullmatch(r"(\S+) \((\S+)\)", parts[0])
            if m and what == "energy":
                _figure_text(md, n, m[1])
                _figure_text(md, n, m[2])
                out += [Figure(n, label, dyn, "energy", m[1], dynamic=True),
                        Figure(n, label, dyn, "clock_energy", m[2], dynamic=True)]
            else:
                _figure_text(md, n, parts[0])
                out.append(Figure(n, label, dyn, what, parts[0], load, dynamic=True))
            _figure_text(md, n, parts[1])
            out.append(Figure(n, label, twin, what, parts[1], load))
    return out


def _settings(md, text) -> list[Figure]:
    out = []
    for n, s in text:
        if s.startswith("- corners:"):
            for m in re.finditer(r"(\w+) ([-\d.]+) V ([-\d.]+) C", s):
                out += [Figure(n, m[1], "", "setting", m[2], of="vdd"), Figure(n, m[1], "", "setting", m[3], of="temp")]
        if s.startswith("- input slew"):
            m = re.search(r"input slew ([\d.]+) ps", s)
            r = re.search(r"ramp ([\d.]+) ps", s)
            ld = re.search(r"loads ([\d., fF]+)$", s.strip())
            if not (m and r and ld):
                raise InputError(md, n, "input slew line without 'input slew N ps', 'ramp N ps' and 'loads N fF, ...'")
            out += [Figure(n, "", "", "setting", m[1], of="slew"), Figure(n, "", "", "setting", r[1], of="ramp")]
            out += [Figure(n, "", "", "setting", x, of="load") for x in re.findall(r"([\d.]+) fF", ld[1])]
    return out


# ---- reports/compare.md: the bench --------------------------------------------------------------

def _cpu() -> float:
    a, b = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return a.ru_utime + a.ru_stime + b.ru_utime + b.ru_stime


def kit_name(r, label: str, where=("", 0)) -> str:
    """A comparison corner label -> the kit corner of its rule rows: tt -> tt_025C_1v80."""
    v, t = r.get(f"sim.{label}.vdd"), r.get(f"sim.{label}.temp")
    if v is None or t is None:
        raise InputError(where[0] or "rules", where[1], f"corner '{label}': no rule rows sim.{label}.vdd / .temp")
    mv = round(v * 100)
    return f"{label}_{'n' if t < 0 else ''}{abs(round(t)):03d}C_{mv // 100}v{mv % 100:02d}"


def hd_lef() -> Path:
    return kit_root() / "libs.ref" / "sky130_fd_sc_hd" / "lef" / "sky130_fd_sc_hd.lef"


def hd_gds() -> Path:
    return kit_root() / "libs.ref" / "sky130_fd_sc_hd" / "gds" / "sky130_fd_sc_hd.gds"


def hd_macro(cell: str) -> tuple[float, list[str], list[str]]:
    """(area um2, inputs, outputs) of a kit cell from its LEF macro: SIZE, and its signal pins
    (a pin with gate area and no diffusion area is an input; with diffusion area an output)."""
    lef = hd_lef()
    try:
        text = lef.read_text()
    except OSError:
        raise InputError(lef, 0, "cannot read the kit LEF") from None
    m = re.search(rf"^MACRO {re.escape(cell)}\n(.*?)^END {re.escape(cell)}\b", text, re.S | re.M)
    if not m:
        raise InputError(lef, 0, f"no MACRO {cell}")
    line = text.count("\n", 0, m.start()) + 1
    size = re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", m[1])
    if not size:
        raise InputError(lef, line, f"MACRO {cell} without SIZE")
    ins, outs = [], []
    for pin, body in re.findall(r"^\s*PIN (\S+)\n(.*?)^\s*END \1\b", m[1], re.S | re.M):
        if "USE SIGNAL" not in body:
            continue
        gate, diff = "ANTENNAGATEAREA" in body, "ANTENNADIFFAREA" in body
        if gate == diff:
            raise InputError(lef, line, f"{cell} pin {pin}: cannot tell input from output (gate {gate}, diff {diff})")
        (ins if gate else outs).append(pin)
    return float(size[1]) * float(size[2]), ins, outs


@functools.lru_cache(maxsize=4)
def _our_cells(kit: str) -> dict:
    return liberty.cells(liberty.parse(REPO / "lib" / f"umc__{kit}.lib"))


def _our_cell(cell: str, kit: str):
    c = _our_cells(kit).get(cell)
    if c is None:
        raise InputError(REPO / "lib" / f"umc__{kit}.lib", 0, f"no cell {cell}")
    return c


def _our_pins(cell: str, kit: str) -> tuple[list[str], list[str], list[str]]:
    """(data inputs, clock pins, outputs) of one of our cells, from its Liberty."""
    pins = _our_cell(cell, kit).sub("pin")
    clocks = [p.name for p in pins if p.attr("clock") == "true"]
    ins = [p.name for p in pins if p.attr("direction") == "input" and p.name not in clocks]
    return ins, clocks, [p.name for p in pins if p.attr("direction") == "output"]


def _sensitizing(ins: list[str], level: dict) -> list[tuple[str, dict, int]]:
    """(input, side vector, output level with the input high) for every input and side vector
    under which the output follows the input (both levels logic levels, and different)."""
    res = []
    for i, pin in enumerate(ins):
        for bits, y0 in level.items():
            y1 = level[bits[:i] + (1,) + bits[i + 1:]]
            if bits[i] == 0 and None not in (y0, y1) and y0 != y1:
                res.append((pin, {q: v for q, v in zip(ins, bits) if q != pin}, y1))
    return res


def _static_job(job) -> dict:
    """One static cell at one corner: its DC truth table, then every arc at both loads."""
    cell, netlist, kit, run, ins, outs, slew, loads, hi, lo = job
    t0 = _cpu()
    rec = {"kind": "static", "errors": [], "delay": {}, "energy": None, "arcs": 0}
    if len(outs) != 1:
        rec["errors"].append(f"the bench wants one output, the cell has {outs}")
        return rec
    out = outs[0]
    b = CellBench(cell, Path(netlist), kit_corner(kit), THR, Path(run), ins, outs)
    try:
        level = {}
        for bits in itertools.product((0, 1), repeat=len(ins)):
            x = b.dc(dict(zip(ins, bits)))[1][out]
            level[bits] = 1 if x >= hi else 0 if x <= lo else None
        arcs = _sensitizing(ins, level)
        rec["errors"] += [f"{p}: no side vector makes {out} follow it" for p in ins if p not in {a[0] for a in arcs}]
        worst = {ld: None for ld in loads}
        energy = None
        for pin, side, y_high in arcs:
            for ld in loads:
                up, down = b.toggle(pin, side, slew * 1e-3, {out: ld * 1e-3}, WINDOW_NS, 2.0)
                for e, rising in ((up, y_high == 1), (down, y_high == 0)):
                    m = e.outputs[out]
                    if m is None or m[2] != rising:
                        rec["errors"].append(f"{pin} {side} @{ld:g}fF: {out} "
                                             f"{'did not switch' if m is None else 'went the wrong way'}")
                    else:
                        worst[ld] = max(worst[ld] or 0.0, m[0] * 1e3)
                if ld == loads[0]:
                    e = (up.energy + down.energy) * 1e3
                    energy = e if energy is None else max(energy, e)
        rec.update(delay={f"{ld:g}": v for ld, v in worst.items()}, energy=energy, arcs=len(arcs), runs=b.runs)
    except RuntimeError as e:           # an edge the bench could not measure: no figure
        rec["errors"].append(str(e))
    finally:
        b.close()
    rec["cpu_s"] = _cpu() - t0
    return rec


class _Clocked:
    """A clocked cell in one Session: CLK-like clocks (high in evaluate) low for half a
    period, high for half, low again; their complements the other way; every data input a
    PULSE source idling at `idle`."""

    def __init__(self, cell, netlist, kit, run, data, clocks, out, slew, idle, r):
        c = kit_corner(kit)
        self.V, self.r, self.clocks, self.out, self.data = c.vdd, r, clocks, out, data
        self.half = r["dyn.period"] / 2
        self.t_ev, self.t_pc, self.stop = self.half, 2 * self.half, 3 * self.half
        self.dly, self.ramp = r["dyn.in_delay"], THR.ramp(slew * 1e-3, True)
        self.level = {0: 0.0, 1: self.V}
        self.idle = idle
        self.node = {p: f"n_{p.lower()}" for p in data + [k for k, _ in clocks] + [out]}
        self.node.update({"VPWR": "vpwr", "VPB": "vpb", "VGND": "0", "VNB": "0"})
        have = ports(Path(netlist), cell)
        if sorted(have) != sorted(self.node):
            raise InputError(netlist, 0, f"extracted {cell} has ports {have}, the bench drives {sorted(self.node)}")
        deck = [f"* clocked comparison bench: {cell} at {kit}",
                *model_lines(c.process),
                f".include {Path(netlist).resolve()}", ".option scale=1e-6", f".temp {c.temp:g}",
                f"Vvpwr vpwr 0 {self.V:g}", f"Vvpb vpb 0 {self.V:g}", f"C{self.node[out]} {self.node[out]} 0 1f"]
        for k, ev_high in clocks:
            a, b = (0.0, self.V) if ev_high else (self.V, 0.0)
            deck.append(f"V{self.node[k]} {self.node[k]} 0 {self._pulse(a, b, self.t_ev)}")
        quiet = self.level[idle]
        deck += [f"V{self.node[p]} {self.node[p]} 0 {self._pulse(quiet, quiet, self.t_ev)}" for p in data]
        deck.append("XDUT " + " ".join(self.node[p] for p in have) + f" {cell}")
        self.s = Session(deck, Path(run))

    def _pulse(self, a, b, start, alter=False) -> str:
        """a -> b at `start` (ns), back half a period later, linear ramps of the bench slew."""
        args = (f"{a:.6g} {b:.6g} {start:.9g}n {self.ramp:.9g}n {self.ramp:.9g}n "
                f"{self.half - self.ramp:.9g}n {20 * self.half:g}n")
        return f"[ {args} ]" if alter else f"PULSE({args})"

    def cycle(self, pin: str, load_ff: float):
        """One clock cycle with `pin` moving to its controlling level dyn.in_delay after the
        evaluate edge: (data delay s, precharge delay s, supply J, clock J), or why not."""
        quiet, active = self.level[self.idle], self.level[1 - self.idle]
        for p in self.data:
            b = active if p == pin else quiet
            self.s.cmd(f"alter @v{self.node[p]}[pulse] = {self._pulse(quiet, b, self.t_ev + self.dly, True)}")
        self.s.cmd(f"alter c{self.node[self.out]} = {load_ff * 1e-15:.9g}")
        ck = next(k for k, high in self.clocks if high)
        vecs = ["time", f"v({self.node[ck]})", f"v({self.node[self.out]})", f"v({self.node[pin]})",
                "i(vvpwr)", "i(vvpb)"] + [f"i(v{self.node[k]})" for k, _ in self.clocks]
        n_edge, step = self.r["verify.steps_per_edge"], 2.0
        for _ in range(int(self.r["verify.reruns"]) + 1):
            w = self.s.tran(step, self.stop, vecs)
            got = self._measure(w, pin, ck, active > quiet)
            if isinstance(got, str):
                return got
            spans, result = got
            if all(measure.largest_step(w["time"], a, b) <= (b - a) / n_edge for a, b in spans):
                return result
            step = min(b - a for a, b in spans) * 1e12 / n_edge / 1.25
        return f"a {self.out} edge spans fewer than {n_edge:g} steps of {step:.3g} ps"

    def _measure(self, w, pin, ck, in_rises):
        V, ns, out = self.V, 1e-9, self.out
        t, y = w["time"], w[f"v({self.node[out]})"]
        ev, pc, end = self.t_ev * ns, self.t_pc * ns, self.stop * ns
        tin = measure.crossing(t, w[f"v({self.node[pin]})"], V / 2, in_rises, ev, pc)
        tfall = None if tin is None else measure.crossing(t, y, V / 2, False, tin, pc)
        if tfall is None or measure.extreme(t, y, tin, pc, True) > self.r["sim.low_max"] * V:
            return f"{out} did not fall to {self.r['sim.low_max']:g} VDD in evaluate"
        tck = measure.crossing(t, w[f"v({self.node[ck]})"], V / 2, False, pc, end)
        trise = None if tck is None else measure.crossing(t, y, V / 2, True, tck, end)
        if trise is None or measure.value_at(t, y, end) < self.r["sim.high_min"] * V:
            return f"{out} did not return to {self.r['sim.high_min']:g} VDD in precharge"
        spans = []
        for a, b, up in ((tin, pc, False), (tck, end, True)):
            x = [measure.crossing(t, y, f * V, up, a, b) for f in ((0.2, 0.8) if up else (0.8, 0.2))]
            if None in x:
                return f"{out} edge without its 20 % / 80 % crossings"
            spans.append((min(x), max(x)))
        sup = -V * sum(measure.integral(t, w[f"i(v{n})"], ev, ev + 2 * self.half * ns) for n in ("vpwr", "vpb"))
        clk = 0.0
        for k, high in self.clocks:               # each clock's charge from its rising to its falling edge
            t1 = ev if high else pc
            clk -= V * measure.integral(t, w[f"i(v{self.node[k]})"], t1, t1 + self.half * ns)
        return spans, (tfall - tin, trise - tck, sup, clk)

    def close(self):
        self.s.close()


def _clocked_job(job) -> dict:
    """One clocked cell at one corner: every data input at both loads, one Session."""
    cell, netlist, kit, run, data, clocks, out, slew, loads, idle, r = job
    t0 = _cpu()
    rec = {"kind": "dynamic", "errors": [], "delay": {}, "energy": None, "clock_energy": None, "arcs": len(data)}
    b = _Clocked(cell, netlist, kit, run, data, clocks, out, slew, idle, r)
    try:
        worst = {ld: None for ld in loads}
        best = None
        for pin in data:
            for ld in loads:
                got = b.cycle(pin, ld)
                if isinstance(got, str):
                    rec["errors"].append(f"{pin} @{ld:g}fF: {got}")
                    continue
                d, u, e_sup, e_clk = got
                worst[ld] = max(worst[ld] or 0.0, d * 1e12, u * 1e12)
                if ld == loads[0] and (best is None or e_sup + e_clk > best[0]):
                    best = (e_sup + e_clk, e_clk)
        rec["delay"] = {f"{ld:g}": v for ld, v in worst.items()}
        if best is not None:
            rec["energy"], rec["clock_energy"] = best[0] * 1e15, best[1] * 1e15
    finally:
        b.close()
    rec["cpu_s"] = _cpu() - t0
    return rec


def boundary_area(gds: Path, cell: str) -> float:
    """um2 of the cell's prBoundary (235/4) in its GDS."""
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(gds))
    top, li = ly.cell(cell), ly.find_layer(235, 4)
    box = None if top is None or li is None else top.dbbox_per_layer(li)
    if box is None or box.empty():
        raise InputError(gds, 0, f"{cell}: no prBoundary (235/4)")
    return box.width() * box.height()


def _plan(md: Path, r) -> tuple[dict, dict]:
    """From compare.md: {label: kit corner}, {label: {cell: 'static'|'dynamic'}}."""
    corners, cells = {}, {}
    figs = [f for f in parse_compare(md) if f.corner and f.what != "setting"]
    for f in figs:
        corners.setdefault(f.corner, kit_name(r, f.corner, (md, f.line)))
        per = cells.setdefault(f.corner, {})
        for n in f.cells if f.what == "ratio" else (f.cell,):
            per[n] = "dynamic" if f.dynamic and n == f.cell else per.get(n, "static")
    return corners, cells


def measure_compare(gds_dir: Path, work: Path, r, jobs: int, md: Path = COMPARE_MD, log=print) -> dict:
    """Re-measure every cell of compare.md's tables at the corners it reports (module
    docstring).  -> {'corners': {label: {name, vdd, temp}}, 'slew_ps', 'loads_ff',
    'cells': {label: {cell: record}}, 'cpu_s'}; a record: kind, area (um2), delay {load: ps},
    energy (fJ), clock_energy (clocked cells), errors, arcs, cpu_s."""
    t0 = _cpu()
    gds_dir, work = Path(gds_dir).resolve(), Path(work).resolve()
    corners, plan = _plan(Path(md), r)
    slew = float(r["compare.slew"])
    loads = [float(r["compare.load_small"]), float(r["compare.load_large"])]
    names = sorted({n for per in plan.values() for n in per})
    layout, area, pins = {}, {}, {}
    first = next(iter(corners.values()), None)
    for n in names:
        if n.startswith(HD_PREFIX):
            layout[n] = hd_gds()
            area[n], ins, outs = hd_macro(n)
            pins[n] = (ins, [], outs)
        else:
            layout[n] = gds_dir / f"{n}.gds"
            if not layout[n].is_file():
                raise InputError(layout[n], 0, f"no GDS of {n}")
            area[n] = boundary_area(layout[n], n)
            pins[n] = _our_pins(n, first)
    if not hd_gds().is_file():
        raise InputError(hd_gds(), 0, "no kit GDS")
    res = {"corners": {}, "slew_ps": slew, "loads_ff": loads, "cells": {}}
    with ProcessPoolExecutor(max_workers=max(1, jobs)) as ex:
        nets = dict(zip(names, ex.map(_extract_job, [(str(layout[n]), n, str(work / "pex" / n)) for n in names])))
        todo = []
        for label, kit in corners.items():
            c = kit_corner(kit)
            res["corners"][label] = {"name": kit, "vdd": c.vdd, "temp": c.temp}
            for n, kind in sorted(plan[label].items()):
                run = str(work / "run" / label / n)
                ins, clocks, outs = pins[n]
                if kind == "dynamic":
                    job = (n, nets[n], kit, run, ins, _clock_roles(n, kit, clocks, outs), outs[0], slew, loads,
                           _idle_level(n, kit, ins, outs), dict(r))
                    todo.append((label, n, ex.submit(_clocked_job, job)))
                else:
                    job = (n, nets[n], kit, run, ins, outs, slew, loads, r["sim.high_min"], r["sim.low_max"])
                    todo.append((label, n, ex.submit(_static_job, job)))
        for label, n, fut in todo:
            rec = fut.result()
            rec["area"] = area[n]
            res["cells"].setdefault(label, {})[n] = rec
            d = rec["delay"]
            state = "; ".join(rec["errors"][:2]) if rec["errors"] else \
                " / ".join(f"{v:.1f}" for v in d.values()) + f" ps, {rec['energy']:.1f} fJ"
            log(f"  compare {label} {n:28s} {rec['kind']:7s} {rec['arcs']:2d} arcs  {state}  "
                f"({rec['cpu_s']:.1f} CPU-s)")
    res["cpu_s"] = _cpu() - t0
    return res


def _extract_job(job) -> str:
    gds, cell, work = job
    return str(extract(Path(gds), cell, Path(work)))


def _clock_roles(cell, kit, clocks, outs) -> list[tuple[str, bool]]:
    """[(clock pin, high in evaluate)]: a clock whose arc to the output with cell_fall (Y falls
    in evaluate) is rising_edge is high in evaluate; falling_edge: low."""
    c = _our_cell(cell, kit)
    roles = []
    for k in clocks:
        types = {g.attr("timing_type") for p, g in liberty.timing_groups(c)
                 if p in outs and g.attr("related_pin") == k and g.sub("cell_fall")}
        if types not in ({"rising_edge"}, {"falling_edge"}):
            raise InputError(c.path, c.line, f"{cell}: clock {k} has evaluate arcs {sorted(types)}")
        roles.append((k, types == {"rising_edge"}))
    if not any(high for _, high in roles):
        raise InputError(c.path, c.line, f"{cell}: no clock rises to evaluate")
    return roles


def _idle_level(cell, kit, ins, outs) -> int:
    """The data inputs' non-controlling level: their arcs to the output fall only; a
    positive_unate one idles high (an input falling discharges the output), negative low."""
    c = _our_cell(cell, kit)
    senses = {g.attr("timing_sense") for p, g in liberty.timing_groups(c)
              if p in outs and g.attr("related_pin") in ins and not g.sub("cell_rise")}
    if senses not in ({"positive_unate"}, {"negative_unate"}):
        raise InputError(c.path, c.line, f"{cell}: data arcs of senses {sorted(senses)}: no single idle level")
    return 1 if senses == {"positive_unate"} else 0


# ---- reports/compare.md: the Checks -----------------------------------------------------------

def _record(results, label, cell):
    return results.get("cells", {}).get(label, {}).get(cell)


def _measured(results, label, cell, what, load=None) -> tuple[float | None, str]:
    """This bench's value of one quantity of a cell, or (None, why)."""
    rec = _record(results, label, cell)
    if rec is None:
        return None, f"{cell} not measured at {label}"
    if what == "area":
        return rec["area"], ""
    if rec["errors"]:
        return None, "bench: " + "; ".join(rec["errors"][:2])
    if what == "delay":
        v = rec["delay"].get(f"{load:g}")
        return v, "" if v is not None else f"not measured at {load:g} fF"
    if what in ("energy", "clock_energy"):
        return rec.get(what), ""
    if what == "edp":
        d = rec["delay"].get(f"{results['loads_ff'][0]:g}")
        return (None, "no delay") if d is None or rec.get("energy") is None else (d * rec["energy"], "")
    return None, f"no quantity '{what}'"


def _setting(results, f: Figure) -> float | None:
    if f.of in ("vdd", "temp"):
        c = results.get("corners", {}).get(f.corner)
        return None if c is None else c[f.of]
    if f.of == "slew":
        return results["slew_ps"]
    if f.of == "ramp":
        return THR.ramp(results["slew_ps"], True)
    return None


def _tolerance(what: str, r) -> float | None:
    """Relative tolerance of a quantity through verify.checks' rule rows (None: exact to digits)."""
    if what == "delay":
        return r[TOLERANCE["cell_rise"]]
    if what in ("energy", "clock_energy"):
        return r[TOLERANCE["rise_power"]]
    if what == "edp":                  # energy x delay: held to the larger of its factors' rows
        return max(r[TOLERANCE["cell_rise"]], r[TOLERANCE["rise_power"]])
    return None


def check_compare(md: Path, results: dict) -> list[Check]:
    """One Check (entry 'compare') per figure of compare.md against this bench's `results`."""
    r = rules_mod.load()
    md = Path(md)
    out = []
    loads = list(results.get("loads_ff", []))
    n_load = 0
    for f in parse_compare(md):
        kit = results.get("corners", {}).get(f.corner, {}).get("name", f.corner)
        if f.what == "setting":
            q = f.of
            if q == "load":             # the k-th load stated is this bench's k-th load
                bench = loads[n_load] if n_load < len(loads) else None
                n_load += 1
                why = "" if bench is not None else f"this bench has the loads {loads} fF only"
            else:
                bench = _setting(results, f)
                why = "" if bench is not None else f"no {q} of corner {f.corner} in the bench"
        elif f.what == "ratio":
            q = f.of
            a, wa = _measured(results, f.corner, f.cells[0], q, f.load)
            b, wb = _measured(results, f.corner, f.cells[1], q, f.load)
            bench = None if a is None or b is None or not b else a / b
            why = wa or wb
        else:
            q = f.what
            bench, why = _measured(results, f.corner, f.cell, q, f.load)
        where = f"{md.name}:{f.line} {f.what}{' ' + f.of if f.of else ''}{f' @{f.load:g}fF' if f.load else ''}"
        at = dict(sense=q, point=f"{f.load:g}" if f.load else "")
        printed = None if f.text in ("FAIL", "n/a") else float(f.text)
        if printed is None or bench is None:
            note = f"printed {f.text}: no figure" if printed is None else why or "not measured"
            out.append(Check(kit, f.cell, "compare", where, printed, bench, False, note, **at))
            continue
        tol, slack = _tolerance(q, r), half_fixed(f.text)
        ok = abs(printed - bench) <= (tol or 0.0) * abs(bench) + slack * (1 + 1e-9)
        note = f"tol {tol:.4g} + {slack:g}" if tol is not None else f"exact to {slack:g}"
        out.append(Check(kit, f.cell, "compare", where, printed, bench, ok, note, **at))
    return out
