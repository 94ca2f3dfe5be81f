"""Margin tests of the dynamic cells (PDL, SSS) at tt, ss and ff.  Test instances run in small
ngspice decks, a few at once (see _decks: instances with the same clock edges share a deck, the
1000 ns held evaluate has its own), since ngspice steps every instance at every edge of its deck.
Each deck runs in a folder of its own, <work>/<corner>/<main|refine>.<deck key>/ (deck, log,
`.spiceinit`); <work> holds the extractions (pex/) and margins.json.

Clocking model (docs/dynamic.md): CLK = A, CLKB = !A; precharge while CLK=0 / CLKB=1,
evaluate while CLK=1 / CLKB=0; period dyn.period, 50 % duty, edges sim.slew long.
Inputs of a cell move like the outputs of the gates that may drive them (the PDL cascade
rule): 'CLKB' inputs (precharged low by an 'HL' gate) take the cycle's vector dyn.in_delay
after CLKB falls and return low dyn.in_delay after CLKB rises; 'CLK' inputs (from 'LH'/'HH'
gates, precharged high) follow CLK the same way; 'static' inputs change in the middle of
the precharge phase.  Every output is high during precharge.

Margins (stated figures in rules/umc.rules, `dyn.*`):
* hold    -- the evaluate phase is held dyn.hold_time with the hold vector (every parallel
             evaluation device off and leaking), its inputs at the worst legal levels
             (0 at sim.low_max*VDD, 1 at sim.high_min*VDD); Y stays >= dyn.hold_min*VDD, never
             < dyn.flip*VDD.
* noise   -- in the evaluate phase of a hold cycle (after a discharging cycle) a trapezoid
             pulse of the stated height (dyn.<cell>.noise, flat dyn.noise_width, ramps sim.slew)
             on every noise input at once; Y never < dyn.flip*VDD, ends >= dyn.hold_min*VDD.
* overlap -- CLKB shifted against CLK so that both are low (CLKB high pulse narrowed) or both
             high (widened) for the stated time at every edge; the clocked inputs follow
             CLKB/CLK; every evaluate ends (at the earlier of CLK falling / CLKB rising) with Y
             equal to the function and a hold cycle never dips below dyn.flip*VDD.
* swing   -- the zero-overlap run: (min VOH - max VOL) >= dyn.swing_min*VDD.
Besides the pass/fail at the stated figure, --sweep reports the measured limit per corner
(largest sweep point that passes together with every smaller one; a second sweep refines it
inside the interval to the first failing point).

Usage:  python3 -m flow.margins [--cells ...] [--corners tt,ss,ff] [--netlist CELL=PATH ...]
        [--gds umc.gds] [--rules table] [--work dir] [--sweep] [--table] [--only noise,...] [--jobs 3]
--netlist takes any netlist with the cell's .subckt (schematic or extracted; ports matched
by name); --gds extracts every cell from a GDS with flow.sim.pex first.
"""
from __future__ import annotations

import argparse
import json
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from umcheck import rules as rules_mod  # noqa: E402
from umcheck.errors import InputError  # noqa: E402

from flow import models, netlist  # noqa: E402
from flow.common import BUILD, SCHEM_DIR, spiceinit, tool  # noqa: E402
from flow.sim import run_folder  # noqa: E402

CORNERS = ("tt", "ss", "ff")
A8 = [f"A{i}" for i in range(8)]
B8 = [f"B{i}" for i in range(8)]


@dataclass
class Spec:
    key: str                      # rule-table key stem (dyn.<key>.noise / .overlap)
    ins: list
    drive: str                    # 'CLKB', 'CLK' or 'static'
    pre: dict                     # input values during precharge (static: none)
    func: object                  # dict input -> 0/1  ->  Y
    cycles: list                  # evaluate vectors of the function / overlap run
    hold: dict                    # the hold vector (Y stays high, evaluation devices off)
    disch: dict                   # a discharging vector (run before the noise cycle)
    noise_ins: list               # inputs the noise pulse is added to
    noise_sign: int               # +1: pulse up from the quiet level, -1: down
    clocks: tuple = ("CLK", "CLKB")
    dyn_node: str = ""            # internal dynamic node name in the schematic (reported)
    dyn_high: bool = True
    twin: str = ""                # the static cell of the same function (flow/compare_dynamic.py)


def _vec(names, bits):
    return {n: b for n, b in zip(names, bits)}


def _ab(a, b):
    return {**{f"A{i}": (a >> i) & 1 for i in range(8)}, **{f"B{i}": (b >> i) & 1 for i in range(8)}}


def _all(v):
    return {n: v for n in A8}


def _one(n, v, rest):
    d = _all(rest)
    d[n] = v
    return d


SPECS = {
    "umc_pdl_nor8": Spec(
        "pdl_nor8", A8, "CLKB", _all(0), lambda v: int(not any(v[n] for n in A8)),
        [_one("A0", 1, 0), _all(0), _one("A7", 1, 0), _all(0), _all(1), _all(0), _one("A4", 1, 0), _all(0)],
        _all(0), _one("A3", 1, 0), A8, +1, dyn_node="x", dyn_high=True, twin="umc_nor8_1"),
    "umc_pdl_and8": Spec(
        "pdl_and8", A8, "CLK", _all(1), lambda v: int(all(v[n] for n in A8)),
        [_one("A0", 0, 1), _all(1), _one("A7", 0, 1), _all(1), _all(0), _all(1), _one("A4", 0, 1), _all(1)],
        _all(1), _one("A3", 0, 1), A8, -1, dyn_node="z", dyn_high=False, twin="umc_and8_1"),
    "umc_pdl_eq8": Spec(
        "pdl_eq8", A8 + B8, "static", {}, lambda v: int(all(v[f"A{i}"] == v[f"B{i}"] for i in range(8))),
        [_ab(0x01, 0x00), _ab(0x00, 0x00), _ab(0x00, 0x80), _ab(0xFF, 0xFF), _ab(0x5A, 0x5B), _ab(0x5A, 0x5A),
         _ab(0xFF, 0x00), _ab(0xA5, 0xA5)],
        _ab(0x00, 0x00), _ab(0x08, 0x00), A8, +1, dyn_node="z", dyn_high=False, twin="umc_eq8_1"),
    "umc_sss_nand8": Spec(
        "sss_nand8", A8, "CLKB", _all(0), lambda v: int(not all(v[n] for n in A8)),
        [_all(1), _one("A0", 0, 1), _all(1), _one("A7", 0, 1), _all(1), _all(0), _all(1), _one("A3", 0, 1)],
        _one("A0", 0, 1), _all(1), ["A0"], +1, clocks=("CLKB",), dyn_node="f", dyn_high=False,
        twin="umc_nand8_1"),
}


def corner_env(r, corner):
    if corner == "ff":
        return r["dyn.ff.vdd"], r["dyn.ff.temp"]
    return r[f"sim.{corner}.vdd"], r[f"sim.{corner}.temp"]


# ---- stimuli ---------------------------------------------------------------------------------
class Wave:
    """A piecewise-linear level: `to(t, v)` ramps to v over sim.slew centred on t."""

    def __init__(self, v0, sl):
        self.pts, self.sl, self.v = [(0.0, v0)], sl, v0

    def to(self, t, v):
        if v == self.v:
            return
        a = max(t - self.sl / 2, self.pts[-1][0] + 1e-4)
        self.pts += [(a, self.v), (a + self.sl, v)]
        self.v = v

    def pwl(self):
        return "PWL(" + " ".join(f"{t:.5f}n {v:.4f}" for t, v in self.pts) + ")"


@dataclass
class Inst:
    name: str
    cell: str
    test: str                      # func / ov_lo / ov_hi / noise / hold
    param: float = 0.0             # overlap (ns) or noise height (V)
    stated: bool = False
    src: dict = field(default_factory=dict)    # pin -> Wave
    checks: list = field(default_factory=list)  # (meas name, kind, limit, what)
    group: str = ""                # deck key (default: from test and param, see _decks)


def _clock_edges(k, T, ov, pol):
    """(CLK rise, CLK fall, CLKB fall, CLKB rise) of cycle k."""
    s = -1 if pol == "lo" else 1
    return k * T + T / 2, (k + 1) * T, k * T + T / 2 + s * ov, (k + 1) * T - s * ov


def _stimulus(inst, spec, cycles, T, vdd, r, ov=0.0, pol="hi", noise=None, hold_T=None):
    """cycles: list of evaluate vectors (None = hold vector); cycle 0 is a warm-up hold."""
    sl, d = r["sim.slew"], r["dyn.in_delay"]
    clk, clkb = Wave(0.0, sl), Wave(vdd, sl)
    hv = spec.hold
    first = spec.pre if spec.drive != "static" else hv
    ins = {n: Wave(first[n] * vdd, sl) for n in spec.ins}
    seq = [hv] + [c if c is not None else hv for c in cycles]
    windows = []
    for k, vec in enumerate(seq):
        cr, cf, bf, br = _clock_edges(k, T, ov, pol)
        last = k == len(seq) - 1 and hold_T is not None
        if last:
            cf = br = cr + hold_T
        clk.to(cr, vdd)
        clk.to(cf, 0.0)
        clkb.to(bf, 0.0)
        clkb.to(br, vdd)
        if spec.drive == "static":
            for n in spec.ins:
                v = vec[n] * vdd
                if last:
                    v = r["sim.high_min"] * vdd if vec[n] else r["sim.low_max"] * vdd
                ins[n].to(k * T + T / 4, v)
        else:
            e0, e1 = (bf, br) if spec.drive == "CLKB" else (cr, cf)
            for n in spec.ins:
                v = vec[n] * vdd
                if last:     # held evaluate: every input at its worst legal level (most leakage)
                    v = r["sim.high_min"] * vdd if vec[n] else r["sim.low_max"] * vdd
                ins[n].to(e0 + d, v)
                ins[n].to(e1 + d, spec.pre[n] * vdd)
        windows.append((cr, min(cf, br), vec))
    if noise is not None:
        k = len(seq) - 1
        t0 = k * T + T / 2 + T / 10
        w = r["dyn.noise_width"]
        for n in spec.noise_ins:
            base = seq[k][n] * vdd
            peak = base + spec.noise_sign * noise
            wv = ins[n]
            wv.pts = [p for p in wv.pts if p[0] < t0]
            wv.pts += [(t0, base), (t0 + sl, peak), (t0 + sl + w, peak), (t0 + 2 * sl + w, base)]
    inst.src = {"CLK": clk, "CLKB": clkb, **ins}
    return windows


def _eval_checks(inst, spec, windows):
    """Every evaluate (cycle >= 1) ends with Y = the function; Y never dips in a hold cycle."""
    for k, (t0, t1, vec) in enumerate(windows):
        if k == 0:
            continue
        y = spec.func(vec)
        inst.checks.append((f"{inst.name}_e{k}", "find", t1 - 0.02, y, f"cycle {k} end of evaluate"))
        if y == 1:
            inst.checks.append((f"{inst.name}_g{k}", "min", (t0, t1), None, f"cycle {k} hold"))


MARGINS = ("function", "hold", "noise", "overlap")     # 'function' includes the swing


def _noise_checks(inst, windows):
    t0, t1, _ = windows[-1]
    inst.checks.append((f"{inst.name}_min", "min", (t0, t1), None, "noise cycle"))
    inst.checks.append((f"{inst.name}_end", "find", t1 - 0.02, 1, "end of noise cycle"))


def build_instances(cells, r, vdd, sweep=False, only=MARGINS):
    T = r["dyn.period"]
    n = r["dyn.sweep_n"]
    out = []
    add_checks = _eval_checks
    for cell in cells:
        spec = SPECS[cell]
        stated_ov = r[f"dyn.{spec.key}.overlap"]
        stated_nz = r[f"dyn.{spec.key}.noise"]
        # function + swing (zero overlap)
        if "function" in only:
            inst = Inst(f"f_{spec.key}", cell, "func")
            w = _stimulus(inst, spec, spec.cycles, T, vdd, r)
            add_checks(inst, spec, w)
            for k, (t0, t1, vec) in enumerate(w):
                inst.checks.append((f"{inst.name}_p{k}", "find", t0 - 0.02, 1, f"cycle {k} end of precharge"))
            out.append(inst)
        # overlap: sweep + stated, both polarities (the stated runs of all cells share a deck per polarity)
        half = T / 2
        for pol in ("lo", "hi") if "overlap" in only else ():
            pts = ([(half * j / n, False) for j in range(n)] if sweep else []) + [(stated_ov, True)]
            for j, (ov, st) in enumerate(pts):
                inst = Inst(f"o{pol}{j}_{spec.key}", cell, f"ov_{pol}", ov, st, group=f"ov_{pol}_stated" if st else "")
                w = _stimulus(inst, spec, spec.cycles, T, vdd, r, ov, pol)
                add_checks(inst, spec, w)
                out.append(inst)
        # noise: sweep + stated
        pts = ([(vdd * 0.6 * (j + 1) / n, False) for j in range(n)] if sweep else []) + [(stated_nz, True)]
        for j, (h, st) in enumerate(pts if "noise" in only else ()):
            inst = Inst(f"n{j}_{spec.key}", cell, "noise", h, st)
            w = _stimulus(inst, spec, [spec.disch, None], T, vdd, r, noise=h)
            _noise_checks(inst, w)
            out.append(inst)
        # hold
        if "hold" not in only:
            continue
        inst = Inst(f"h_{spec.key}", cell, "hold", r["dyn.hold_time"], True)
        w = _stimulus(inst, spec, [spec.disch, None], T, vdd, r, hold_T=r["dyn.hold_time"])
        t0, t1, _ = w[-1]
        inst.checks.append((f"{inst.name}_min", "min", (t0, t1), None, "held evaluate"))
        inst.checks.append((f"{inst.name}_end", "find", t1 - 0.02, 1, "end of held evaluate"))
        inst.dyn = (t1 - 0.02)
        out.append(inst)
    return out


# ---- deck, run, judge --------------------------------------------------------------------------
def deck_text(nets: dict, corner, r, insts, schematic: dict):
    """One ngspice deck for `insts`: the held-evaluate instances get a transient of their own
    (coarse maximum step), the rest one fine transient; a deck holds one or the other."""
    vdd, temp = corner_env(r, corner)
    cells = sorted({i.cell for i in insts})
    lib = models.lib_for(corner, models.devices_in(*(Path(nets[c]).read_text() for c in cells)))
    L = [f"* dynamic-cell margins, corner {corner}", f".lib {lib} {corner}"]
    for p in sorted({str(Path(nets[c]).resolve()) for c in cells}):
        L.append(f".include {p}")
    L += [".option scale=1e-6", f".temp {temp}",
          f"Vvpwr VPWR 0 {vdd}", "Vvgnd VGND 0 0", "Vvpb VPB 0 {}".format(vdd), "Vvnb VNB 0 0"]
    ports = _ports(cells, nets)
    for inst in insts:
        spec = SPECS[inst.cell]
        conn = {}
        for pin, wave in inst.src.items():
            if pin in spec.clocks or pin in spec.ins:
                node = f"{inst.name}_{pin}"
                L.append(f"V{node} {node} 0 {wave.pwl()}")
                conn[pin] = node
        conn["Y"] = f"{inst.name}_Y"
        L.append(f"C{inst.name} {inst.name}_Y 0 {r['sim.load']}f")
        L.append(f"X{inst.name} " + " ".join(conn.get(p, p) for p in ports[inst.cell]) + f" {inst.cell}")
    hold = [i for i in insts if i.test == "hold"]
    fast = [i for i in insts if i.test != "hold"]
    assert not (hold and fast), "a deck holds either held-evaluate instances or the rest"
    saves = [f"{i.name}_Y" for i in insts]
    saves += [f"x{i.name}.{SPECS[i.cell].dyn_node}" for i in hold if schematic.get(i.cell)]
    L += [".control", "set noaskquit", "save " + " ".join(saves)]
    if fast:
        tend = max(max(t for t, _ in w.pts) for i in fast for w in i.src.values()) + r["dyn.period"]
        L += [f"tran 1p {tend:.4f}n 0 20p"]
        for inst in fast:
            L += _meas(inst)
    if hold:
        # the held evaluate: a coarse maximum step once the fast edges are over
        thold = max(i.dyn for i in hold) + 0.1
        L += [f"tran 1p {thold:.4f}n 0 {r['dyn.hold_time'] / 200:.4f}n"]
        for inst in hold:
            L += _meas(inst)
            if schematic.get(inst.cell):
                node = SPECS[inst.cell].dyn_node
                L.append(f"meas tran {inst.name}_dyn find v(x{inst.name}.{node}) at={inst.dyn:.5f}n")
    L += ["let margins_done = 1", "print margins_done", "quit", ".endc", ".end"]
    return "\n".join(L) + "\n"


def _ports(cells, nets):
    ports = {c: netlist.subckt(Path(nets[c]), c)["ports"] for c in cells}
    for c in cells:
        spec = SPECS[c]
        need = spec.ins + list(spec.clocks) + ["Y", "VPWR", "VGND", "VPB", "VNB"]
        missing = [p for p in need if p not in ports[c]]
        if missing:
            raise InputError(nets[c], 0, f"subckt {c} lacks ports {missing}")
    return ports


def _meas(inst):
    y, L = f"v({inst.name}_Y)", []
    for m, kind, at, _, _ in inst.checks:
        if kind == "find":
            L.append(f"meas tran {m} find {y} at={at:.5f}n")
        else:
            L.append(f"meas tran {m} min {y} from={at[0] + 0.05:.5f}n to={at[1] - 0.02:.5f}n")
    return L


def _decks(insts):
    """Instances grouped into decks: ngspice steps every instance of a deck at the union of
    their edges, so instances with the same clock edges (function and noise runs; one overlap
    value) share a deck, and the 1000 ns held evaluate runs apart from the 20 ns runs."""
    groups = {}
    for i in insts:
        if i.group:
            key = i.group
        elif i.test == "hold":
            key = "hold"
        elif i.test == "func" or (i.test == "noise" and i.stated):
            key = "base"
        elif i.test == "noise":      # swept heights: one deck per cell (parallel decks)
            key = f"noise_{SPECS[i.cell].key}"
        else:
            key = f"{i.test}_{i.param:.5f}"
        groups.setdefault(key, []).append(i)
    return groups


def _ngspice(deck: Path):
    work = deck.parent
    log = deck.with_suffix(".log")
    p = subprocess.run([tool("ngspice"), "-b", str(deck)], cwd=work, stdout=subprocess.PIPE,
                       stderr=subprocess.STDOUT, text=True, env={**os.environ, "OMP_NUM_THREADS": "1"})
    log.write_text(p.stdout)
    vals = {m.group(1).lower(): float(m.group(2))
            for m in re.finditer(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)", p.stdout, re.M)}
    if "margins_done" not in vals:
        raise RuntimeError(f"{log}: ngspice did not finish\n{p.stdout[-1500:]}")
    vals.pop("margins_done")
    return vals


def simulate(pool, jobs_by_corner, nets, r, work: Path, schematic, tag):
    """jobs_by_corner: {corner: [Inst]}; every deck of every corner runs in `pool`, each in
    its own run folder work/<corner>/<tag>.<key>/; returns {corner: {measure: value}}."""
    futs = []
    for corner, insts in jobs_by_corner.items():
        for key, group in _decks(insts).items():
            # the decks of a corner run at once: each in a run folder of its own,
            # work/<corner>/<tag>.<key>/, with its own .spiceinit
            d = run_folder(work, corner, f"{tag}.{key}")
            spiceinit(d)
            deck = d / f"margins.{corner}.{tag}.{key}.sp"
            deck.write_text(deck_text(nets, corner, r, group, schematic))
            futs.append((corner, pool.submit(_ngspice, deck)))
    vals = {c: {} for c in jobs_by_corner}
    for corner, f in futs:
        vals[corner].update(f.result())
    return vals


def verdict(inst, vals, r, vdd):
    """The failed checks of one instance (empty: it passes)."""
    flip, hmin = r["dyn.flip"] * vdd, r["dyn.hold_min"] * vdd
    lo_max = (1 - r["dyn.hold_min"]) * vdd
    bad = []
    for m, kind, at, exp, what in inst.checks:
        v = vals.get(m.lower())
        if v is None:
            bad.append(f"{what}: not measured")
        elif kind == "min" and v < flip:
            bad.append(f"{what}: Y dips to {v:.3f} V")
        elif kind == "find" and exp == 1 and v < hmin:
            bad.append(f"{what}: Y={v:.3f} V, expected 1")
        elif kind == "find" and exp == 0 and v > lo_max:
            bad.append(f"{what}: Y={v:.3f} V, expected 0")
    return bad


TESTS = (("ov_lo", "overlap_both_low"), ("ov_hi", "overlap_both_high"), ("noise", "noise"))


def judge(cells, insts, vals, r, vdd, corner):
    res = {}
    for cell in cells:
        spec = SPECS[cell]
        mine = [i for i in insts if i.cell == cell]
        out = {"vdd": vdd}
        f = next((i for i in mine if i.test == "func"), None)
        if f is not None:
            _judge_function(out, f, vals, r, vdd)
        for test, name in TESTS:
            sweep = sorted((i for i in mine if i.test == test and not i.stated), key=lambda i: i.param)
            st = next((i for i in mine if i.test == test and i.stated), None)
            if st is None:
                continue
            limit, fail = (None, None) if sweep else ("not swept", None)
            for i in sweep:
                if verdict(i, vals, r, vdd):
                    fail = i.param
                    break
                limit = i.param
            bad = verdict(st, vals, r, vdd)
            # open: every swept point passed, the limit is at least the last one
            out[name] = {"ok": not bad, "stated": st.param, "limit": limit, "first_fail": fail,
                         "open": bool(sweep) and fail is None, "why": bad[:3]}
        h = next((i for i in mine if i.test == "hold"), None)
        if h is not None:
            _judge_hold(out, h, spec, vals, r, vdd)
        res[cell] = out
    return res


def _judge_function(out, f, vals, r, vdd):
    bad = verdict(f, vals, r, vdd)
    out["function"] = {"ok": not bad, "why": bad[:3]}
    vo = [vals.get(m.lower()) for m, kind, at, e, _ in f.checks if kind == "find" and e == 1]
    vl = [vals.get(m.lower()) for m, kind, at, e, _ in f.checks if kind == "find" and e == 0]
    sw = (min(vo) - max(vl)) / vdd if vo and vl and None not in vo + vl else float("nan")
    out["swing"] = {"ok": sw >= r["dyn.swing_min"], "measured": sw, "stated": r["dyn.swing_min"],
                    "why": [] if sw >= r["dyn.swing_min"] else [f"swing {sw:.4f} x VDD"]}


def _judge_hold(out, h, spec, vals, r, vdd):
    lo_max = (1 - r["dyn.hold_min"]) * vdd
    hmin = r["dyn.hold_min"] * vdd
    bad = verdict(h, vals, r, vdd)
    dn = vals.get(f"{h.name}_dyn")
    if dn is not None:     # the dynamic node itself, where the netlist names it
        if spec.dyn_high and dn < hmin:
            bad.append(f"dynamic node {spec.dyn_node} droops to {dn:.3f} V")
        if not spec.dyn_high and dn > lo_max:
            bad.append(f"dynamic node {spec.dyn_node} rises to {dn:.3f} V")
    out["hold"] = {"ok": not bad, "stated": h.param, "y_min": vals.get(f"{h.name}_min"),
                   "dyn_node": vals.get(f"{h.name}_dyn"), "why": bad[:3]}


def _refine_insts(res, corner, r, vdd):
    """The second sweep level: dyn.sweep_n points evenly inside (limit, first failure) of
    every coarse sweep that has both ends."""
    T, n = r["dyn.period"], r["dyn.sweep_n"]
    out = []
    for cell, m in res.items():
        spec = SPECS[cell]
        for test, name in TESTS:
            if name not in m:
                continue
            lo, hi = m[name]["limit"], m[name]["first_fail"]
            if hi is None or isinstance(lo, str):
                continue
            lo = lo or 0.0
            for j in range(n):
                p = lo + (hi - lo) * (j + 1) / (n + 1)
                # one deck per sweep index: the cells' edges differ a little, not by cycles
                inst = Inst(f"r{test.replace('_', '')}{j}_{spec.key}", cell, test, p,
                            group=f"r{test}_{j}" if test != "noise" else f"rnoise_{spec.key}")
                if test == "noise":
                    w = _stimulus(inst, spec, [spec.disch, None], T, vdd, r, noise=p)
                    _noise_checks(inst, w)
                else:
                    w = _stimulus(inst, spec, spec.cycles, T, vdd, r, p, test[3:])
                    _eval_checks(inst, spec, w)
                out.append(inst)
    return out


def schematic_nets(cells):
    return {c: SCHEM_DIR / f"{c}.spice" for c in cells}


def run(cells=None, nets=None, corners=CORNERS, work=None, rules_path=None, jobs=None, sweep=False,
        only=MARGINS):
    """Returns ({corner: {cell: {margin: {...}}}}, ok).  `only`: the margins to test (MARGINS).
    With sweep, each swept limit is refined by a second sweep of dyn.sweep_n points between it
    and the first failing point (the limit stays the largest point that passes together with
    every smaller point, on the finer grid).  Decks run `jobs` at a time (default 3)."""
    r = rules_mod.load(rules_path)
    bad = [m for m in only if m not in MARGINS]
    if bad or not only:
        raise InputError("flow/margins.py", 0, f"unknown margins {bad}, expected some of {list(MARGINS)}")
    cells = list(cells or SPECS)
    for c in cells:
        if c not in SPECS:
            raise InputError("flow/margins.py", 0, f"no margin spec for cell '{c}'")
    nets = {**schematic_nets(cells), **(nets or {})}
    for c in cells:
        if not Path(nets[c]).is_file():
            raise InputError(nets[c], 0, "missing netlist")
    _ports(cells, nets)
    # the internal dynamic node is measured where the netlist names it (schematics do)
    schematic = {c: any(SPECS[c].dyn_node in [x.lower() for x in d[2]]
                        for d in netlist.subckt(Path(nets[c]), c)["devices"]) for c in cells}
    work = Path(work or BUILD / "margins").resolve()
    vdds = {c: corner_env(r, c)[0] for c in corners}
    insts = {c: build_instances(cells, r, vdds[c], sweep, only) for c in corners}
    with ThreadPoolExecutor(jobs or 3) as pool:
        vals = simulate(pool, insts, nets, r, work, schematic, "main")
        res = {c: judge(cells, insts[c], vals[c], r, vdds[c], c) for c in corners}
        if sweep:
            fine = {c: _refine_insts(res[c], c, r, vdds[c]) for c in corners}
            fvals = simulate(pool, fine, nets, r, work, schematic, "refine")
            for c in corners:
                for cell in cells:
                    for test, name in TESTS:
                        m = res[c][cell].get(name)
                        if m is None:
                            continue
                        pts = sorted((i for i in fine[c] if i.cell == cell and i.test == test), key=lambda i: i.param)
                        for i in pts:
                            if verdict(i, fvals[c], r, vdds[c]):
                                m["first_fail"] = i.param
                                break
                            m["limit"] = i.param
    ok = all(m["ok"] for cr in res.values() for cell in cr.values() for k, m in cell.items() if k != "vdd")
    (work / "margins.json").write_text(json.dumps(res, indent=1))
    return res, ok


def report(res) -> str:
    lines = []
    for corner, cr in res.items():
        for cell, m in cr.items():
            parts = []
            for k in ("function", "swing", "hold", "noise", "overlap_both_low", "overlap_both_high"):
                if k not in m:
                    continue
                v = m[k]
                s = "ok" if v["ok"] else "FAIL"
                if k == "swing":
                    s += f" {v['measured']:.3f}"
                elif k == "hold":
                    s += f" Ymin={v['y_min']:.3f}V" if v["y_min"] is not None else ""
                    if v.get("dyn_node") is not None:
                        s += f" node={v['dyn_node']:.3f}V"
                elif k != "function":
                    u = "V" if k == "noise" else "ns"
                    lim = v["limit"] if isinstance(v["limit"], str) else (
                        "none" if v["limit"] is None else (">=" if v["open"] else "") + f"{v['limit']:.3f}")
                    s += f" (stated {v['stated']:.3f}{u}, limit {lim}{u})"
                if not v["ok"]:
                    s += " [" + "; ".join(v["why"]) + "]"
                parts.append(f"{k}: {s}")
            lines.append(f"{corner} {cell}: " + " | ".join(parts))
    return "\n".join(lines)


def limits_table(res, r) -> str:
    """Markdown table of the measured limits (a sweep run): per cell and corner the noise
    limit and the overlap limit (the smaller of both-low and both-high), and the stated figures."""
    def f(v, key):
        m = v.get(key)
        if m is None or isinstance(m["limit"], str):
            return "-"
        if m["limit"] is None:
            return "none"
        return (">= " if m["open"] else "") + f"{m['limit']:.3f}"

    L = ["| cell | corner | VDD V | noise limit V | overlap both-low limit ns | overlap both-high limit ns |"
         " stated noise V | stated overlap ns |", "|---|---|---|---|---|---|---|---|"]
    cells = list(next(iter(res.values())))
    for cell in cells:
        key = SPECS[cell].key
        for corner, cr in res.items():
            v = cr[cell]
            L.append(f"| {cell} | {corner} | {v['vdd']:.2f} | {f(v, 'noise')} | {f(v, 'overlap_both_low')} | "
                     f"{f(v, 'overlap_both_high')} | {r[f'dyn.{key}.noise']:.2f} | {r[f'dyn.{key}.overlap']:.2f} |")
    return "\n".join(L)


def supported(res, r) -> dict:
    """Per cell: the figures its measured limits support, worst over the corners (overlap: over
    both polarities) times (1 - dyn.guard), rounded down to 0.01; None where a limit is missing.
    An open limit (">= x", every swept point passed) counts as x."""
    out = {}
    for cell in next(iter(res.values())):
        fig = {}
        for name, keys in (("noise", ("noise",)), ("overlap", ("overlap_both_low", "overlap_both_high"))):
            lims = [cr[cell].get(k, {}).get("limit") for cr in res.values() for k in keys]
            if not lims or any(not isinstance(x, (int, float)) for x in lims):
                fig[name] = None
                continue
            fig[name] = math.floor(min(lims) * (1 - r["dyn.guard"]) * 100 + 1e-9) / 100
        out[cell] = fig
    return out


def supported_table(res, r) -> str:
    """Markdown: stated figure beside the figure the measured limits support (dyn.guard)."""
    L = ["| cell | supported noise V | stated noise V | supported overlap ns | stated overlap ns | stated within |",
         "|---|---|---|---|---|---|"]
    for cell, fig in supported(res, r).items():
        key = SPECS[cell].key
        st = {n: r[f"dyn.{key}.{n}"] for n in ("noise", "overlap")}
        ok = all(fig[n] is not None and st[n] <= fig[n] + 1e-9 for n in st)
        L.append(f"| {cell} | {_fmt(fig['noise'])} | {st['noise']:.2f} | {_fmt(fig['overlap'])} | "
                 f"{st['overlap']:.2f} | {'yes' if ok else 'NO'} |")
    return "\n".join(L)


def _fmt(x):
    return "-" if x is None else f"{x:.2f}"


def main(argv=None):
    ap = argparse.ArgumentParser(description="margin tests of the dynamic cells")
    ap.add_argument("--cells", nargs="*")
    ap.add_argument("--corners", default=",".join(CORNERS))
    ap.add_argument("--netlist", action="append", default=[], help="CELL=PATH (schematic or extracted)")
    ap.add_argument("--gds", help="extract every cell from this GDS (flow.sim.pex) and test that")
    ap.add_argument("--rules")
    ap.add_argument("--work")
    ap.add_argument("--sweep", action="store_true", help="also sweep noise height and overlap for the measured limits")
    ap.add_argument("--only", default=",".join(MARGINS), help="margins to test (default: all of %(default)s)")
    ap.add_argument("--jobs", type=int, default=3, help="ngspice decks run at once (default 3)")
    ap.add_argument("--table", action="store_true", help="also print the measured limits as a Markdown table")
    a = ap.parse_args(argv)
    try:
        cells = a.cells or list(SPECS)
        nets = {}
        for item in a.netlist:
            if "=" not in item:
                raise InputError("--netlist", 0, f"expected CELL=PATH, got '{item}'")
            c, p = item.split("=", 1)
            nets[c] = Path(p)
        work = Path(a.work or BUILD / "margins").resolve()
        if a.gds:
            from flow.sim import pex
            gds = Path(a.gds)
            if not gds.is_file():
                raise InputError(gds, 0, "missing GDS")
            for c in cells:
                nets[c], _ = pex(gds, c, work / "pex" / c)
        res, ok = run(cells, nets, [c for c in a.corners.split(",") if c], work, a.rules, a.jobs, a.sweep,
                      tuple(m for m in a.only.split(",") if m))
    except InputError as e:
        print(f"{e}", file=sys.stderr)
        return 2
    print(report(res))
    if a.table:
        r = rules_mod.load(a.rules)
        print(limits_table(res, r))
        if a.sweep:
            print()
            print(supported_table(res, r))
    print("margins: " + ("all pass" if ok else "FAIL"))
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
