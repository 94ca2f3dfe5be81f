"""Combinational cells (no clock pin): every Liberty entry re-simulated on the extracted cell.

Two steps, so a planted fault in a Liberty copy is judged on the same simulations:
  measure_cell()  the simulations a cell's Liberty asks for -> a plain dict of results
  compare_cell()  the Liberty's entries against those results -> one Check per comparison

What is simulated (verify.bench):
  * the DC operating point of every input vector: leakage power (VPWR+VPB, settled by
    definition) and the output levels, which give the cell's truth table as the circuit has
    it: the sensitizing side vectors of each input and their sense come from here, not from
    the Liberty;
  * per output, related input and sensitizing side vector, the input toggled at the table
    points (interior points and the max_capacitance point of the Liberty's own indices): delay,
    transition, energy; the output under test at the point's load, every other output at the
    smallest load of its own tables;
  * per input and sensitizing side vector, the input charge at the middle slew with every
    output at its smallest load (the Liberty header's pin-capacitance convention).

How the Liberty is judged (tolerances: verify.* rows; checks.py):
  * a timing or power group without `when` must hold the WORST (largest) value over every side
    vector that sensitizes it with its sense (a group with `when`: the vectors it names);
  * timing_sense and the table kinds a group carries must match the measured directions, and
    every arc the circuit has must have a group;
  * internal power, read as OpenSTA reads it: supply energy of an input edge minus 1/2 C VDD^2
    of each switching output equals the sum of the switching outputs' tables (one output: its
    table) and of the toggled input's own groups whose `when` holds; an output's groups of one
    related pin are averaged whatever their `when` (OpenSTA ignores it where the function holds
    the pin); an input pin's group is judged in the totals it adds to;
  * leakage_power of a `when`: the mean over the vectors it names; cell_leakage_power: the mean
    over every vector;
  * pin capacitance: the largest charge per edge over the side vectors / VDD (rise, fall; the
    plain `capacitance` against the larger);
  * max_capacitance: the worst output transition over the arcs at that load and the middle
    slew equals the library's default_max_transition;
  * function: the Liberty expression equals the DC truth table.
"""
from __future__ import annotations

import itertools
from pathlib import Path

from . import liberty
from .bench import CellBench, Corner, library_setup
from .checks import Check, compare

KINDS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def _vkey(vec: dict) -> str:
    return ",".join(f"{p}={v}" for p, v in sorted(vec.items())) or "-"


def _skey(pin, side, slew, loads) -> str:
    return f"{pin}|{_vkey(side)}|{slew:.9g}|" + ",".join(f"{o}={c:.9g}" for o, c in sorted(loads.items()))


def pins(cell) -> tuple[list[str], list[str]]:
    ins = [p.name for p in cell.sub("pin") if p.attr("direction") == "input"]
    outs = [p.name for p in cell.sub("pin") if p.attr("direction") == "output"]
    return ins, outs


def points(t: liberty.Table) -> list[tuple[int, int]]:
    """Interior points (1,1), (mid,mid), (n-2,m-2) of a table and its max-load point (mid, m-1)."""
    n, m = len(t.index_1), len(t.index_2)
    if n < 3 or m < 3:
        return [(n // 2, m // 2)]
    return sorted({(1, 1), (n // 2, m // 2), (n - 2, m - 2), (n // 2, m - 1)})


def _out_tables(lib, cell, out) -> list[tuple[liberty.Group, str, liberty.Table]]:
    """(timing or internal_power group, table kind, table) of every table on output `out`."""
    res = []
    for o, g in liberty.timing_groups(cell) + liberty.power_groups(cell):
        if o != out:
            continue
        for t in g.groups:
            if t.kind in KINDS + ("rise_power", "fall_power"):
                res.append((g, t.kind, liberty.table(t, lib)))
    return res


def min_load(lib, cell, out) -> float:
    tabs = [t for g, k, t in _out_tables(lib, cell, out) if t.index_2]
    return min(t.index_2[0] for t in tabs) if tabs else 0.0


class Plan:
    """The DC truth table of a cell and what it implies: sensitizing vectors per (input, output)."""

    def __init__(self, ins, outs, dc, hi, lo):
        self.ins, self.outs = ins, outs
        self.level = {}               # (vector tuple, out) -> 0/1/None
        for vec, rec in dc.items():
            for o in outs:
                x = rec["out"][o]
                self.level[(vec, o)] = 1 if x >= hi else 0 if x <= lo else None

    def sens(self, pin, out) -> list[tuple[dict, str]]:
        """[(side vector, 'positive_unate'|'negative_unate')] under which `out` follows `pin`."""
        others = [p for p in self.ins if p != pin]
        res = []
        for bits in itertools.product((0, 1), repeat=len(others)):
            side = dict(zip(others, bits))
            y0 = self.level.get((_vkey({**side, pin: 0}), out))
            y1 = self.level.get((_vkey({**side, pin: 1}), out))
            if y0 is not None and y1 is not None and y0 != y1:
                res.append((side, "positive_unate" if y1 else "negative_unate"))
        return res


# ---- measure -------------------------------------------------------------------------------

def measure_cell(lib, cell, netlist: Path, corner: Corner, run: Path, r, cache: dict | None = None,
                 log=print) -> dict:
    """Every simulation compare_cell() needs, keyed by stimulus; `cache` (a previous result of
    the same cell and corner) is reused where the stimulus is the same."""
    thr, units = library_setup(lib)
    ins, outs = pins(cell)
    cache = cache or {}
    res = {"dc": dict(cache.get("dc", {})), "edges": dict(cache.get("edges", {}))}
    bench = None

    def get_bench():
        nonlocal bench
        if bench is None:
            bench = CellBench(cell.name, netlist, corner, thr, run, ins, outs)
        return bench
    try:
        for bits in itertools.product((0, 1), repeat=len(ins)):
            vec = dict(zip(ins, bits))
            k = _vkey(vec)
            if k not in res["dc"]:
                leak, lv = get_bench().dc(vec)
                res["dc"][k] = {"leak": leak, "out": lv}
        plan = Plan(ins, outs, res["dc"], r["sim.high_min"], r["sim.low_max"])
        # a tie cell: its outputs pulled to the other rail and let go at max_capacitance
        if not ins:
            for o in outs:
                mc = cell_pin(cell, o).attr("max_capacitance")
                key = f"release|{o}|{mc}"
                if mc is not None and key not in res["edges"]:
                    level = plan.level[(_vkey({}), o)]
                    c = float(mc) * units.cap / 1e-12
                    res["edges"][key] = get_bench().release(o, 1 if level else 0, c, 1.0 + 25.0 * c, 5.0)
        for key, (pin, side, slew, loads, window, step) in stimuli(lib, cell, plan, units).items():
            if key in res["edges"]:
                continue
            b = get_bench()
            up, down = b.toggle(pin, side, slew, loads, window, step)
            res["edges"][key] = {"up": _edge_dict(up), "down": _edge_dict(down)}
        if bench is not None:
            res["runs"] = bench.runs
            log(f"  {corner.name} {cell.name}: {len(res['dc'])} DC points, {len(res['edges'])} input edges")
    finally:
        if bench is not None:
            bench.close()
    return res


def _edge_dict(e) -> dict:
    return {"energy": e.energy, "charge": e.charge,
            "outputs": {o: (None if v is None else [v[0], v[1], bool(v[2])]) for o, v in e.outputs.items()}}


def stimuli(lib, cell, plan: Plan, units) -> dict:
    """key -> (pin, side, slew ns, loads pF per output, window ns, first step ps).

    The window after each ramp and the first step are first guesses taken from the Liberty's
    own tables at the point (delay + 3 transitions; the fastest transition / 12.5): the bench
    checks both on the waveform (steps per edge, settled outputs) and repeats a run that
    misses, so a wrong Liberty costs a rerun, never a wrong measurement."""
    ins, outs = plan.ins, plan.outs
    t_ns, c_pf = units.time / 1e-9, units.cap / 1e-12
    lmin = {o: min_load(lib, cell, o) * c_pf for o in outs}
    want = {}

    def guess(pin, slew, loads):
        d, tr = [], []
        for o in outs:
            for g, k, t in _out_tables(lib, cell, o):
                if g.attr("related_pin") == pin and k in KINDS and t.index_2:
                    v = _interp(t, slew / t_ns, loads[o] / c_pf) * t_ns
                    (d if k.startswith("cell_") else tr).append(v)
        if not d or not tr:
            return 1.0 + 25.0 * max(loads.values(), default=0.0), 2.0
        return max(d) + 3 * max(tr) + 0.05, max(0.2, min(tr) * 1e3 / 12.5)
    for o in outs:
        mc = cell_pin(cell, o).attr("max_capacitance")
        rel = {}
        for g, k, t in _out_tables(lib, cell, o):
            rp = g.attr("related_pin")
            if rp in ins and t.index_2:
                rel.setdefault(rp, set())
                for i, j in points(t):
                    rel[rp].add((t.index_1[i] * t_ns, t.index_2[j] * c_pf))
                if mc is not None:
                    rel[rp].add((t.index_1[len(t.index_1) // 2] * t_ns, float(mc) * c_pf))
        for rp, pts in rel.items():
            for slew, load in sorted(pts):
                loads = dict(lmin)
                loads[o] = load
                w, st = guess(rp, slew, loads)
                for side, _ in plan.sens(rp, o):
                    want[_skey(rp, side, slew, loads)] = (rp, side, slew, loads, w, st)
    for p in ins:
        mid = cap_slew(lib, cell, p, units)
        if mid is None:
            continue
        w, st = guess(p, mid, lmin)
        sides = {_vkey(s): s for o in outs for s, _ in plan.sens(p, o)}
        for side in sides.values():
            want[_skey(p, side, mid, lmin)] = (p, side, mid, dict(lmin), w, st)
    return want


def cap_slew(lib, cell, pin, units) -> float | None:
    """The middle slew (ns) of the first table related to `pin`: the pin-capacitance bench's."""
    for o, g in liberty.timing_groups(cell):
        if g.attr("related_pin") == pin:
            for t in g.groups:
                if t.kind in KINDS:
                    idx = liberty.table(t, lib).index_1
                    return idx[len(idx) // 2] * units.time / 1e-9
    return None


def cell_pin(cell, name):
    for p in cell.sub("pin"):
        if p.name == name:
            return p
    raise KeyError(name)


# ---- compare -------------------------------------------------------------------------------

def compare_cell(lib, cell, res: dict, corner: Corner, r) -> list[Check]:
    thr, units = library_setup(lib)
    ins, outs = pins(cell)
    V = corner.vdd
    C = []
    cn, name = corner.name, cell.name
    t_ns, c_pf, e_pj, l_nw = units.time / 1e-9, units.cap / 1e-12, units.energy / 1e-12, units.leak / 1e-9
    plan = Plan(ins, outs, res["dc"], r["sim.high_min"], r["sim.low_max"])
    vecs = [dict(zip(ins, b)) for b in itertools.product((0, 1), repeat=len(ins))]

    # function: the Liberty expression against the DC truth table
    for o in outs:
        f = cell_pin(cell, o).attr("function")
        if f is None:
            C.append(Check(cn, name, "function", o, None, None, False, "no function", pin=o))
            continue
        try:
            e = liberty.expr(f)
        except ValueError as err:
            C.append(Check(cn, name, "function", o, None, None, False, str(err), pin=o))
            continue
        bad = [v for v in vecs if plan.level[(_vkey(v), o)] != e.eval(v)]
        C.append(Check(cn, name, "function", f"{o} = {f}", len(vecs) - len(bad), len(vecs), not bad,
                       f"wrong at {_vkey(bad[0])}" if bad else "every vector", pin=o))

    # leakage
    leak = {_vkey(v): res["dc"][_vkey(v)]["leak"] for v in vecs}
    for when, value, g in liberty.leakage_groups(cell):
        sel = [v for v in vecs if when is None or liberty.expr(when).eval(v)]
        if not sel:
            C.append(Check(cn, name, "leakage_power", when or "-", value * l_nw, None, False, "no vector", sense=when or ""))
            continue
        bench = sum(leak[_vkey(v)] for v in sel) / len(sel)
        C.append(compare(cn, name, "leakage_power", when or "(no when)", value * l_nw, bench, r, sense=when or ""))
    total = cell.attr("cell_leakage_power")
    if total is not None or liberty.leakage_groups(cell):
        C.append(compare(cn, name, "cell_leakage_power", "mean over vectors",
                         None if total is None else float(total) * l_nw, sum(leak.values()) / len(leak), r))

    edges = res["edges"]
    lmin = {o: min_load(lib, cell, o) * c_pf for o in outs}

    def edge_of(pin, side, slew, loads, in_rise):
        rec = edges.get(_skey(pin, side, slew, loads))
        return None if rec is None else rec["up" if in_rise else "down"]

    # timing groups
    for o in outs:
        seen = set()
        for po, g in liberty.timing_groups(cell):
            if po != o:
                continue
            rel, sense = g.attr("related_pin"), g.attr("timing_sense")
            ttype = g.attr("timing_type", "combinational")
            where = f"{o}<-{rel} {sense}"
            if ttype != "combinational":
                C.append(Check(cn, name, "timing_type", where, None, None, False,
                               f"{ttype} in a cell without clock", pin=o, related=rel, sense=ttype))
                continue
            when = g.attr("when")
            cand = [(s, m) for s, m in plan.sens(rel, o) if _when_ok(when, s, rel)]
            sel = [s for s, m in cand if sense == "non_unate" or m == sense]
            seen |= {(rel, m) for s, m in cand if sense == "non_unate" or m == sense}
            C.append(Check(cn, name, "timing_sense", where, len(sel), len(cand), bool(sel),
                           f"{len(sel)} of {len(cand)} sensitizing vectors measured {sense}" if sel
                           else f"no sensitizing vector gives {sense} (measured: "
                                f"{sorted({m for _, m in cand}) or 'none'})", pin=o, related=rel, sense=sense))
            if not sel:
                continue
            kinds = {t.kind: t for t in g.groups if t.kind in KINDS}
            for k in KINDS:
                if k not in kinds:
                    C.append(Check(cn, name, k, where, None, None, False, "table missing: the output makes this edge",
                                   pin=o, related=rel, sense=sense))
            for k, tg in kinds.items():
                t = liberty.table(tg, lib)
                out_rise = k in ("cell_rise", "rise_transition")
                for i, j in points(t):
                    slew, load = t.index_1[i] * t_ns, t.index_2[j] * c_pf
                    loads = dict(lmin)
                    loads[o] = load
                    got = _arc_point(plan, edges, o, rel, sel, k, slew, loads)
                    miss = [v for v, x in got.items() if x is None]
                    w = f"{where} ({i},{j}) over {len(sel)} vector(s)"
                    at = dict(pin=o, related=rel, sense=sense, point=f"{i},{j}")
                    if miss:
                        C.append(Check(cn, name, k, w, t.at(i, j) * t_ns, None, False,
                                       f"no {'rising' if out_rise else 'falling'} output measured at {miss[0]}", **at))
                    else:
                        C.append(compare(cn, name, k, w, t.at(i, j) * t_ns, max(got.values()), r, **at))
        for rel in ins:
            for s, m in plan.sens(rel, o):
                if (rel, m) not in seen:
                    C.append(Check(cn, name, "timing_sense", f"{o}<-{rel} {m}", None, None, False,
                                   f"the circuit has this arc (at {_vkey(s)}) and the Liberty no group",
                                   pin=o, related=rel, sense=m))
                    seen.add((rel, m))

    # internal power: per related pin and point, the switching outputs' tables summed
    C += _power(lib, cell, plan, edges, lmin, corner, units, r)

    # pin capacitance
    for p in ins:
        pg = cell_pin(cell, p)
        slew = cap_slew(lib, cell, p, units)
        sides = {_vkey(s): s for o in outs for s, _ in plan.sens(p, o)}
        q = {True: [], False: []}
        for s in sides.values():
            for rise in (True, False):
                e = edge_of(p, s, slew, lmin, rise) if slew is not None else None
                if e is not None:
                    q[rise].append(abs(e["charge"]) / V)
        for attr, vals in (("rise_capacitance", q[True]), ("fall_capacitance", q[False]),
                           ("capacitance", q[True] + q[False])):
            lib_v = pg.attr(attr)
            if lib_v is None and attr != "capacitance":
                continue
            C.append(compare(cn, name, attr, f"{p} over {len(sides)} vector(s)",
                             None if lib_v is None else float(lib_v) * c_pf, max(vals) if vals else None, r, pin=p))

    # max_capacitance: the worst transition at that load and the middle slew (a tie cell: the
    # transition with which it pulls its output back), against the pin's or the library's
    # max_transition
    for o in outs:
        pg = cell_pin(cell, o)
        mc = pg.attr("max_capacitance")
        if mc is None:
            C.append(Check(cn, name, "max_capacitance", o, None, None, False, "no max_capacitance", pin=o))
            continue
        limit = pg.attr("max_transition", lib.attr("default_max_transition"))
        trs = []
        if not ins:
            if isinstance(edges.get(f"release|{o}|{mc}"), float):
                trs.append(edges[f"release|{o}|{mc}"])
        for po, g in liberty.timing_groups(cell):
            if po != o or g.attr("related_pin") not in ins:
                continue
            for tg in g.groups:
                if tg.kind not in KINDS:
                    continue
                t = liberty.table(tg, lib)
                slew = t.index_1[len(t.index_1) // 2] * t_ns
                loads = dict(lmin)
                loads[o] = float(mc) * c_pf
                for s, m in plan.sens(g.attr("related_pin"), o):
                    for rise in (True, False):
                        e = edge_of(g.attr("related_pin"), s, slew, loads, rise)
                        if e and e["outputs"].get(o):
                            trs.append(e["outputs"][o][1])
        C.append(compare(cn, name, "max_capacitance", f"{o}: worst transition at {float(mc):g}",
                         None if limit is None else float(limit) * t_ns, max(trs) if trs else None, r,
                         note="" if limit is not None else "no max_transition", pin=o))
    return C


def _arc_point(plan, edges, o, rel, sel, kind, slew, loads) -> dict:
    """{side vector key: delay or transition (ns) of output o, or None if not measured} of one
    table kind at one point, over the side vectors `sel` of input `rel`."""
    out_rise = kind in ("cell_rise", "rise_transition")
    got = {}
    for s in sel:
        in_rise = out_rise == (_sense_of(plan, rel, o, s) == "positive_unate")
        rec = edges.get(_skey(rel, s, slew, loads))
        m = None if rec is None else rec["up" if in_rise else "down"]["outputs"].get(o)
        got[_vkey(s)] = None if m is None or m[2] != out_rise else (m[0] if kind.startswith("cell_") else m[1])
    return got


def vector_values(lib, cell, res: dict, r, out, rel, sense, kind, i, j) -> dict:
    """The bench's value of one timing table entry per sensitizing side vector (what the
    worst is taken over): {side vector key: ns}."""
    _, units = library_setup(lib)
    ins, outs = pins(cell)
    plan = Plan(ins, outs, res["dc"], r["sim.high_min"], r["sim.low_max"])
    t_ns, c_pf = units.time / 1e-9, units.cap / 1e-12
    for po, g in liberty.timing_groups(cell):
        if po == out and g.attr("related_pin") == rel and g.attr("timing_sense") == sense:
            t = liberty.table([x for x in g.groups if x.kind == kind][0], lib)
            loads = {o: min_load(lib, cell, o) * c_pf for o in outs}
            loads[out] = t.index_2[j] * c_pf
            sel = [s for s, m in plan.sens(rel, out) if m == sense]
            return _arc_point(plan, res["edges"], out, rel, sel, kind, t.index_1[i] * t_ns, loads)
    raise KeyError(f"{cell.name}: no timing group {out}<-{rel} {sense}")


def _sense_of(plan, rel, o, side) -> str:
    for s, m in plan.sens(rel, o):
        if s == side:
            return m
    raise KeyError(side)


def _when_ok(when, side, rel) -> bool:
    if when is None:
        return True
    e = liberty.expr(when)
    return bool(e.eval({**side, rel: 0}) or e.eval({**side, rel: 1}))


def _power(lib, cell, plan, edges, lmin, corner, units, r) -> list[Check]:
    """Power groups, read as OpenSTA reads them: an output pin's groups of one related pin are
    averaged whatever their `when` when the output's function holds that pin (OpenSTA weighs
    them by the function's Boolean difference, power/Power.cc findInputDuty); an input pin's
    groups (no related pin, by slew) add their energy when their `when` holds.  Per stimulus
    of an arc at a table point, the energy against the sum of the switching outputs' entries
    and the toggled input's own groups (judged there: an input_power Check per total one of
    them adds to)."""
    cn, name, V = corner.name, cell.name, corner.vdd
    t_ns, c_pf, e_pj = units.time / 1e-9, units.cap / 1e-12, units.energy / 1e-12
    outs = set(plan.outs)
    groups = {}                   # (out, rel, when) -> [group]
    ingroups = {}                 # (input pin, when) -> [group]
    for o, g in liberty.power_groups(cell):
        if o in outs:
            groups.setdefault((o, g.attr("related_pin"), g.attr("when")), []).append(g)
        elif g.attr("related_pin") is None:
            ingroups.setdefault((o, g.attr("when")), []).append(g)
    funcs = {}
    for o in outs:
        f = cell_pin(cell, o).attr("function")
        try:
            funcs[o] = liberty.expr(f).pins if f else set()
        except ValueError:
            funcs[o] = set()
    C = []

    def entry(o, rel, side, kind, slew, load):
        """The Liberty's energy (pJ) of output o's `kind` edge as OpenSTA reads it, or None."""
        gs = [g for (oo, rr, w), lst in groups.items() if oo == o and rr == rel
              and (rel in funcs[o] or _when_ok(w, side, rel)) for g in lst]
        tabs = [t for g in gs for t in g.groups if t.kind == kind]
        if not tabs:
            return None
        vals = [_interp(liberty.table(t, lib), slew / t_ns, load / c_pf) for t in tabs]
        return sum(vals) / len(vals) * e_pj

    def in_entry(pin, side, in_rise, slew):
        """(energy pJ, when) of the input pin's own groups whose `when` holds at this edge (each
        adds, as OpenSTA weighs an input pin's group by its `when`), or None when none holds."""
        kind = "rise_power" if in_rise else "fall_power"
        tot, whens = 0.0, []
        for (pp, w), lst in ingroups.items():
            if pp != pin or not _when_ok(w, side, pin):
                continue
            for g in lst:
                for t in g.groups:
                    if t.kind == kind:
                        tot += _interp(liberty.table(t, lib), slew / t_ns, 0.0) * e_pj
                        whens.append(w)
        return (tot, whens[0] if len(whens) == 1 else None) if whens else None

    def outputs_sum(rel, side, e, slew, loads):
        sw = {oo: v for oo, v in e["outputs"].items() if v}
        libs = [entry(oo, rel, side, "rise_power" if v[2] else "fall_power", slew, loads[oo]) for oo, v in sw.items()]
        return sw, (None if any(x is None for x in libs) else sum(libs))
    for (o, rel, when), gs in sorted(groups.items(), key=lambda kv: (kv[0][0], kv[0][1] or "", kv[0][2] or "")):
        n_avg = len(gs) if rel not in funcs[o] else sum(len(lst) for (oo, rr, w), lst in groups.items() if (oo, rr) == (o, rel))
        label = f"{o}<-{rel}" + (f" when {when}" if when else "") + (f" ({n_avg} groups averaged)" if n_avg > 1 else "")
        for kind in ("rise_power", "fall_power"):
            tabs = [t for g in gs for t in g.groups if t.kind == kind]
            if not tabs:
                continue
            t = liberty.table(tabs[0], lib)
            out_rise = kind == "rise_power"
            for i, j in points(t):
                slew, load = t.index_1[i] * t_ns, t.index_2[j] * c_pf
                loads = dict(lmin)
                loads[o] = load
                # side vectors the Liberty tells apart (by the toggled input's groups that hold
                # there) are judged apart; those it does not, by their worst (pessimism)
                best = {}
                for side, m in plan.sens(rel, o):
                    if not _when_ok(when, side, rel):
                        continue
                    in_rise = out_rise == (m == "positive_unate")
                    rec = edges.get(_skey(rel, side, slew, loads))
                    if rec is None:
                        continue
                    e = rec["up" if in_rise else "down"]
                    sw, lib_sum = outputs_sum(rel, side, e, slew, loads)
                    bench = e["energy"] - sum(0.5 * loads[oo] * V * V for oo in sw)
                    own = in_entry(rel, side, in_rise, slew)
                    if lib_sum is not None and own is not None:
                        lib_sum += own[0]
                    cls = None if own is None else (own[1], in_rise)
                    if cls not in best or bench > best[cls][1]:
                        best[cls] = (lib_sum, bench, side, sorted(sw), own, in_rise)
                at = dict(pin=o, related=rel, sense=when or "", point=f"{i},{j}")
                if not best:
                    C.append(Check(cn, name, kind, f"{label} ({i},{j})", t.at(i, j) * e_pj, None, False,
                                   "no sensitizing vector", **at))
                    continue
                for cls in sorted(best, key=lambda c: (c is not None, str(c))):
                    lib_sum, bench, side, sw, own, in_rise = best[cls]
                    w = f"{label} ({i},{j})"
                    if len(sw) > 1:
                        w += " sum of " + "+".join(sw)
                    if own is not None:
                        w += f" + {rel}'s own" + (f" when {own[1]}" if own[1] else "")
                    C.append(compare(cn, name, kind, w, lib_sum, bench, r, **at))
                    if own is not None:          # the input pin's group, judged in the total it adds to
                        C.append(compare(cn, name, "input_power", w, lib_sum, bench, r, pin=rel, related="",
                                         sense=power_sense("rise_power" if in_rise else "fall_power", own[1]),
                                         point=str(i)))
    return C


def power_sense(kind: str, when: str | None) -> str:
    """The `sense` field of an input-pin power Check (verify/coverage.py matches on it)."""
    return kind + (f" when {when}" if when else "")


def _interp(t: liberty.Table, x: float, y: float) -> float:
    """Bilinear interpolation (extrapolation at the ends) of a 2-D table, linear in 1-D."""
    def seg(idx, v):
        k = 0
        while k < len(idx) - 2 and v > idx[k + 1]:
            k += 1
        return k, (v - idx[k]) / (idx[k + 1] - idx[k])
    i, a = seg(t.index_1, x)
    if not t.index_2:
        return t.at(i) + a * (t.at(i + 1) - t.at(i))
    j, b = seg(t.index_2, y)
    v00, v01, v10, v11 = t.at(i, j), t.at(i, j + 1), t.at(i + 1, j), t.at(i + 1, j + 1)
    return (1 - a) * (1 - b) * v00 + (1 - a) * b * v01 + a * (1 - b) * v10 + a * b * v11
