"""reports/compare.md's figures re-measured by the independent bench (no code shared with
flow/compare.py and flow/compare_dynamic.py, which wrote the file: their docstrings state what
each figure is, and that is all that is used).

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
import re
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from umcheck import rules as rules_mod
from umcheck.errors import InputError

from . import liberty, measure
from .bench import CellBench, Thresholds, corner as kit_corner
from .checks import TOLERANCE, Check
from .extract import boundary_area, extract, kit_root, ports
from .markdown import MdTable, half_fixed, number, read_md
from .spice import Session, cpu_seconds, model_lines

REPO = Path(__file__).resolve().parent.parent
COMPARE_MD = REPO / "reports" / "compare.md"
HD_PREFIX = "sky130_fd_sc_hd__"

# the comparison bench: delays 50 %-50 %, slews 20-80 % (compare.md's stated definitions); the
# first guess of the time an output takes to settle after an input edge (CellBench lengthens it)
THR = Thresholds(0.5, 0.5, 0.5, 0.5, 0.2, 0.8, 0.2, 0.8, 1.0)
WINDOW_NS = 2.0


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
    t0 = cpu_seconds()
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
    rec["cpu_s"] = cpu_seconds() - t0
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
    t0 = cpu_seconds()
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
    rec["cpu_s"] = cpu_seconds() - t0
    return rec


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
    t0 = cpu_seconds()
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
    res["cpu_s"] = cpu_seconds() - t0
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

