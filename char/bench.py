"""ngspice benches on the Magic R+C extracted netlist of a cell.

Two ngspice sessions per cell and corner, each loading the models once:

probe  one transient at the middle slew of the grid with, for every arc and every candidate
       side-input vector, a DUT at char.load_min and one at char.probe_load; plus, on the
       same circuit, one static DUT per input vector for leakage (supply ramped from 0 V so a
       bistable tie cell powers up as it would; current averaged over the last quarter of
       char.leak_settle). Gives the worst side vector of each arc (largest delay at the probe
       load) and max_capacitance (linear fit of the worst 20-80 output transition between the
       two loads, solved for char.max_transition).
grid   one DUT per (arc, load) with its own supply and an ammeter on its input; the input
       slew is changed with `alter` (one transient per slew). Per DUT and input edge:
       50-50 delay, 20-80 output transition, supply energy, input charge.

Conventions (as the kit's Liberty): internal energy = energy drawn from VPWR+VPB during the
edge window minus 1/2 C_load VDD^2 (so a falling output gives a negative value); pin
capacitance = input charge of the edge / VDD at the smallest load and middle slew.
"""
from __future__ import annotations

import math
import os
import re
import subprocess
from pathlib import Path

from flow import models, netlist
from flow.common import POWER, spiceinit, tool

from .cells import Arc, Cell

SLEW_FULL = 1 / 0.6                 # 0-100 ramp per 20-80 slew


def corner_of(name: str) -> tuple[str, float, float]:
    """'tt_025C_1v80' -> ('tt', 25.0, 1.80); 'ff_n40C_1v95' -> ('ff', -40.0, 1.95)."""
    m = re.fullmatch(r"([a-z]{2})_(n?)(\d+)C_(\d+)v(\d+)", name)
    if not m:
        raise ValueError(f"corner '{name}' is not <process>_<[n]temp>C_<V>v<mV>")
    temp = float(m[3]) * (-1 if m[2] else 1)
    return m[1], temp, float(f"{m[4]}.{m[5]}")


def grid(r) -> list[float]:
    n, a, b = r["char.grid_n"], r["char.slew_min"], r["char.slew_max"]
    return [a * (b / a) ** (i / (n - 1)) for i in range(n)]


def cons_slews(r) -> list[float]:
    """Slews of the dynamic cells' setup/hold tables: first, middle, last of the grid."""
    g = grid(r)
    n = int(r["char.dyn_cons_n"])
    return [g[round(i * (len(g) - 1) / (n - 1))] for i in range(n)]


def load_grid(r, cmax_pf: float) -> list[float]:
    """Loads in pF, geometric from char.load_min to cmax."""
    n, a = r["char.grid_n"], r["char.load_min"] * 1e-3
    return [a * (cmax_pf / a) ** (i / (n - 1)) for i in range(n)]


def model_file(proc: str, pexnet: Path) -> Path:
    """The kit's `proc` section trimmed to the devices of the extracted netlist (flow/models.py)."""
    return models.lib_for(proc, models.devices_in(Path(pexnet).read_text()))


class Deck:
    def __init__(self, cell: Cell, pexnet: Path, corner: str, r):
        self.cell, self.r = cell, r
        self.proc, self.temp, self.vdd = corner_of(corner)
        self.ports = netlist.subckt(pexnet, cell.name)["ports"]
        miss = [p for p in cell.ins + cell.outs + list(POWER) if p not in self.ports]
        if miss:
            raise RuntimeError(f"{pexnet}: extracted {cell.name} lacks ports {miss}")
        self.L = [f"* umc characterization of {cell.name}, corner {corner}",
                  f".lib {model_file(self.proc, pexnet)} {self.proc}", f".include {pexnet}",
                  ".option scale=1e-6", f".temp {self.temp}"]
        self.n = 0
        self.saves: list[str] = []

    def control(self) -> list[str]:
        """Start of the .control block: keep only the measured vectors (memory, speed)."""
        L = [".control"]
        for i in range(0, len(self.saves), 20):
            L.append("save " + " ".join(self.saves[i:i + 20]))
        return L

    def dut(self, conn: dict, supply: str) -> str:
        """A DUT with its own supply source; conn maps signal pins to nodes."""
        k = self.n
        self.n += 1
        m = {"VPWR": f"vd{k}", "VPB": f"vd{k}", "VGND": "0", "VNB": "0"}
        m.update({p: conn.get(p, f"o{k}_{p}") for p in self.cell.ins + self.cell.outs})
        for p in self.cell.ins:
            v = m[p]
            if v in (0, 1):
                m[p] = f"vd{k}" if v else "0"
        self.L.append(f"Vd{k} vd{k} 0 {supply}")
        self.saves.append(f"vd{k}#branch")
        self.L.append(f"X{k} " + " ".join(m[p] for p in self.ports) + f" {self.cell.name}")
        return str(k)


def _pulse(vdd, td, ramp, hold):
    return f"PULSE(0 {vdd} {td}n {ramp}n {ramp}n {hold}n {4 * (ramp + hold) + 10}n)"


def run_ngspice(deck: Path, lines: list[str]) -> dict[str, float]:
    """Write and run `deck` in its folder, the run folder of the one job that owns it (char.run
    part_dir()), with the `.spiceinit` there.  No wall-clock limit: the run is bounded by its
    tstop and step and by ngspice's iteration limits."""
    deck.write_text("\n".join(lines) + "\n")
    # the flows' .spiceinit (flow.common.spiceinit): the kit's spinit, one OpenMP thread per
    # ngspice (parallelism comes from -j, so -j N uses N cores) and the rule table's iteration limits
    spiceinit(deck.parent)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    p = subprocess.run([tool("ngspice"), "-b", deck.name], cwd=deck.parent, capture_output=True,
                       text=True, env=env)
    out = p.stdout + p.stderr
    deck.with_suffix(".log").write_text(out)
    vals = {}
    for m in re.finditer(r"^RES (\S+) (\S+)", out, re.M):
        try:
            vals[m[1]] = float(m[2])
        except ValueError:
            pass
    if "RES done 1" not in out:
        raise RuntimeError(f"{deck}: ngspice did not finish (see {deck.with_suffix('.log')})")
    return vals


def _edge_meas(L, tag, k, inp_node, out_node, in_rise, out_rise, t0, t1, vdd):
    """Measurements of one input edge of DUT k (window t0..t1 ns)."""
    h, lo, hi = vdd / 2, 0.2 * vdd, 0.8 * vdd
    ie = "rise=1" if in_rise else "fall=1"
    oe = "rise=1" if out_rise else "fall=1"
    L.append(f"meas tran {tag}d trig v({inp_node}) val={h} {ie} targ v({out_node}) val={h} {oe}")
    a, b = (lo, hi) if out_rise else (hi, lo)
    L.append(f"meas tran {tag}t trig v({out_node}) val={a} {oe} targ v({out_node}) val={b} {oe}")
    L.append(f"meas tran {tag}e integ i(vd{k}) from={t0}n to={t1}n")
    L.append(f"meas tran {tag}q integ i(va{k}) from={t0}n to={t1}n")
    for s in "dteq":
        L.append(f'echo "RES {tag}{s} $&{tag}{s}"')


def _arc_duts(D: Deck, arc: Arc, side: dict, load_pf: float, src: str) -> str:
    k = str(D.n)
    conn = {p: v for p, v in side.items()}
    conn[arc.inp] = f"a{k}"
    conn[arc.out] = f"y{k}"
    D.dut(conn, D.vdd)
    D.L.append(f"Va{k} {src} a{k} 0")
    D.saves += [f"a{k}", f"y{k}", f"va{k}#branch"]
    D.L.append(f"Cl{k} y{k} 0 {load_pf * 1e3:.6g}f")
    return k


def _timing(r, slew_ns):
    ramp = slew_ns * SLEW_FULL
    td = 0.1
    hold = ramp + r["char.settle"]
    return ramp, td, hold


def _meas_both(D: Deck, L, k, arc, prefix, td, ramp, hold):
    pos = arc.sense == "positive_unate"
    t0, t1 = td, td + ramp + hold
    _edge_meas(L, f"{prefix}r", k, f"a{k}", f"y{k}", True, pos, t0, t1, D.vdd)
    t0, t1 = td + ramp + hold, td + 2 * ramp + 2 * hold
    _edge_meas(L, f"{prefix}f", k, f"a{k}", f"y{k}", False, not pos, t0, t1, D.vdd)


def _screen(sides: list, n: int) -> list[int]:
    """Indices of at most n side vectors, spread evenly over the list."""
    if len(sides) <= n:
        return list(range(len(sides)))
    return sorted({round(i * (len(sides) - 1) / (n - 1)) for i in range(n)})


def probe(cell: Cell, pexnet: Path, corner: str, work: Path, r, leakage=True, arcs=None,
          tag="") -> dict:
    """Worst side vector per arc, max_capacitance per output (pF), leakage per state (nW),
    and per arc linear fits of delay and transition against load (to size the grid runs).

    A part of the work only (to spread one cell over several ngspice processes):
    `leakage` False skips the leakage states, `arcs` (indices) limits the screened arcs; the result's
    'side' and 'fit' then map arc index -> value and 'tfit' output -> [lines] (merge())."""
    D = Deck(cell, pexnet, corner, r)
    sel = range(len(cell.arcs)) if arcs is None else arcs
    slews = grid(r)
    slew = slews[len(slews) // 2]
    ramp, td, _ = _timing(r, slew)
    hold = ramp + r["char.settle"]
    loads = (r["char.probe_load"] * 1e-3 / 4, r["char.probe_load"] * 1e-3)
    D.L.append(f"Vin src 0 {_pulse(D.vdd, td, ramp, hold)}")
    plan = []        # one DUT per screened side vector, run at both probe loads (alter)
    for ai in sel:
        arc = cell.arcs[ai]
        for si in _screen(arc.sides, r["char.max_sides"]):
            plan.append((ai, si, _arc_duts(D, arc, arc.sides[si], loads[1], "src")))
    leak = []
    ls = r["char.leak_settle"]
    for vi, v in enumerate(cell.vecs if leakage else []):
        k = D.dut(dict(zip(cell.ins, v)), f"PWL(0 0 1n {D.vdd})")
        leak.append((vi, k))
    # leakage: its own coarse transient (static after the supply ramp); then the edges
    L = D.L + D.control() + ([f"tran {ls / 200:g}n {ls}n"] if leak else [])
    for vi, k in leak:
        L.append(f"meas tran l{k} avg i(vd{k}) from={0.75 * ls}n to={ls}n")
        L.append(f'echo "RES l{k} $&l{k}"')
    for li in (1, 0):
        if not plan:
            break
        for ai, si, k in plan:
            L.append(f"alter cl{k} = {loads[li] * 1e-12:.6g}")
        L.append(f"tran {r['char.probe_step']:g}p {td + 2 * ramp + 2 * hold}n")
        for ai, si, k in plan:
            _meas_both(D, L, k, cell.arcs[ai], f"p{li}k{k}", td, ramp, hold)
    L += ['echo "RES done 1"', "quit", ".endc", ".end"]
    vals = run_ngspice(Path(work) / f"probe_{corner}{tag}.sp", L)

    def get(name):
        if name not in vals:
            raise RuntimeError(f"{work}/probe_{corner}{tag}.log: {cell.name}: measurement {name} missing")
        return vals[name]
    res = {"leak": [], "side": {}, "cmax": {}, "fit": {}}
    for vi, k in leak:
        res["leak"].append(-get(f"l{k}") * D.vdd * 1e9)          # nW
    worst_t = {o: [] for o in cell.outs}
    for ai in sel:
        arc = cell.arcs[ai]
        # the slowest side vector at each probe load (they can differ: internal stages
        # dominate at small loads, the output stage at large ones); the grid runs both and
        # keeps the worst value per point
        best = []
        for li in (0, 1):
            cand = [(get(f"p{li}k{k}rd") + get(f"p{li}k{k}fd"), si) for a2, si, k in plan if a2 == ai]
            best.append(max(cand)[1])
        res["side"][ai] = sorted(set(best))
        k = [k for a2, si, k in plan if a2 == ai and si == best[1]][0]
        d = [max(get(f"p{li}k{k}rd"), get(f"p{li}k{k}fd")) * 1e9 for li in (0, 1)]
        t = [max(get(f"p{li}k{k}rt"), get(f"p{li}k{k}ft")) * 1e9 for li in (0, 1)]

        def lin(v):       # (value at 0 pF, slope per pF) of the line through the two loads
            b = (v[1] - v[0]) / (loads[1] - loads[0])
            return v[0] - b * loads[0], b
        res["fit"][ai] = {"d": lin(d), "t": lin(t)}
        worst_t[arc.out].append(lin(t))
    res["tfit"] = worst_t
    if arcs is None:
        return merge(cell, r, [res])
    return res


def merge(cell: Cell, r, parts: list) -> dict:
    """Join probe() parts: 'side' and 'fit' as lists per arc, 'cmax' per output."""
    res = {"leak": [], "side": {}, "cmax": {}, "fit": {}}
    worst_t = {o: [] for o in cell.outs}
    for p in parts:
        res["leak"] += p["leak"]
        res["side"].update(p["side"])
        res["fit"].update(p["fit"])
        for o, v in p["tfit"].items():
            worst_t[o] += v
    res["side"] = [res["side"][ai] for ai in range(len(cell.arcs))]
    res["fit"] = [res["fit"][ai] for ai in range(len(cell.arcs))]
    lim = r["char.max_transition"]
    for o, fits in worst_t.items():
        if fits:
            # the worst arc's line reaches the limit first
            res["cmax"][o] = min((lim - a) / b for a, b in fits)
    return res


def _est(fit, c):
    a, b = fit
    return a + b * c


def char_grid(cell: Cell, pexnet: Path, corner: str, work: Path, r, sides: list[int],
              cmax: dict, fits: list, only=None, tag="") -> list:
    """Tables per arc index: {'loads': [...], 'slews': [...], key: [[...]]} with keys
    d_r/d_f (delay of the rising / falling output), t_r/t_f, e_r/e_f (pJ) and pin charge
    caps q_rise/q_fall (pF, input rising / falling).

    One DUT per arc; one transient per (slew, load) point with the loads altered. The step
    resolves the fastest output edge expected at that point (estimated 20-80 output transition
    / char.steps_per_edge, at least char.tstep; the input ramp is piecewise linear with
    breakpoints, so it needs no step of its own); the window
    after each input ramp is the estimated delay + char.settle_trans x transition.
    `only` (arc indices): those arcs only (one ngspice process per part of a cell), step
    and window then follow those arcs' estimates; the tables are in that order."""
    D = Deck(cell, pexnet, corner, r)
    sel = list(range(len(cell.arcs))) if only is None else list(only)
    fits = [fits[ai] for ai in sel]
    slews = grid(r)
    ramp0, td, hold0 = _timing(r, slews[0])
    D.L.append(f"Vin src 0 {_pulse(D.vdd, td, ramp0, hold0)}")
    duts = []        # (arc index, side index, dut)
    grids = []
    gridof = {}
    for ai in sel:
        arc = cell.arcs[ai]
        grids.append(load_grid(r, cmax[arc.out]))
        gridof[ai] = grids[-1]
        for si in sides[ai]:
            duts.append((ai, si, _arc_duts(D, arc, arc.sides[si], grids[-1][0], "src")))
    L = D.L + D.control()
    n = len(grids[0]) if grids else 0
    for s, slew in enumerate(slews):
        ramp, td, _ = _timing(r, slew)
        for li in range(n):
            # the input is a linear ramp between breakpoints (simulated exactly at any step):
            # the step only has to resolve the outputs' edges
            t_fast = min(max(_est(f["t"], g[li]), 1e-3) for f, g in zip(fits, grids))
            settle = max(_est(f["d"], g[li]) + r["char.settle_trans"] * _est(f["t"], g[li])
                         for f, g in zip(fits, grids))
            hold = ramp + max(settle, 0.05)
            step = max(r["char.tstep"], t_fast * 1e3 / r["char.steps_per_edge"])
            for ai, si, k in duts:
                L.append(f"alter cl{k} = {gridof[ai][li] * 1e-12:.6g}")
            L.append(f"alter @vin[pulse] = [ 0 {D.vdd} {td}n {ramp}n {ramp}n {hold:.5g}n {4 * (ramp + hold) + 10:.5g}n ]")
            L.append(f"tran {step:.4g}p {td + 2 * ramp + 2 * hold:.5g}n")
            for ai, si, k in duts:
                _meas_both(D, L, k, cell.arcs[ai], f"s{s}l{li}k{k}", td, ramp, hold)
    L += ['echo "RES done 1"', "quit", ".endc", ".end"]
    vals = run_ngspice(Path(work) / f"grid_{corner}{tag}.sp", L)
    V = D.vdd
    out = []
    for ai in sel:
        arc = cell.arcs[ai]
        loads = gridof[ai]
        T = {"slews": slews, "loads": loads, "sides": [arc.sides[si] for si in sides[ai]]}
        for key in ("d_r", "d_f", "t_r", "t_f", "e_r", "e_f"):
            T[key] = [[-math.inf] * len(loads) for _ in slews]
        T["q_rise"] = T["q_fall"] = 0.0
        pos = arc.sense == "positive_unate"
        for a2, si, k in duts:
            if a2 != ai:
                continue
            for s in range(len(slews)):
                for li, c in enumerate(loads):
                    for edge in "rf":
                        tag = f"s{s}l{li}k{k}{edge}"
                        miss = [tag + x for x in "dteq" if tag + x not in vals]
                        if miss:
                            raise RuntimeError(f"{work}/grid_{corner}{tag}.log: {cell.name} {arc.inp}->{arc.out}: "
                                               f"measurement {miss[0]} missing (slew {slews[s]} ns, load {c} pF)")
                        o = "r" if (edge == "r") == pos else "f"
                        # worst over the side vectors, per entry
                        for key, v in (("d_", vals[tag + "d"] * 1e9), ("t_", vals[tag + "t"] * 1e9),
                                       ("e_", -vals[tag + "e"] * V * 1e12 - 0.5 * c * V * V)):
                            T[key + o][s][li] = max(T[key + o][s][li], v)
                        if li == 0 and s == len(slews) // 2:
                            q = "q_rise" if edge == "r" else "q_fall"
                            T[q] = max(T[q], abs(vals[tag + "q"]) / V * 1e12)
        out.append(T)
    return out


def point(cell: Cell, pexnet: Path, corner: str, work: Path, r, arc: Arc, side: dict,
          slew_ns: float, load_pf: float) -> dict:
    """One arc at one (slew, load): d_r, d_f, t_r, t_f (ns), e_r, e_f (pJ) as in the grid."""
    D = Deck(cell, pexnet, corner, r)
    ramp, td, hold = _timing(r, slew_ns)
    D.L.append(f"Vin src 0 {_pulse(D.vdd, td, ramp, hold)}")
    k = _arc_duts(D, arc, side, load_pf, "src")
    L = D.L + D.control() + [f"tran {r['char.tstep']:g}p {td + 2 * ramp + 2 * hold}n"]
    _meas_both(D, L, k, arc, "x", td, ramp, hold)
    L += ['echo "RES done 1"', "quit", ".endc", ".end"]
    Path(work).mkdir(parents=True, exist_ok=True)
    vals = run_ngspice(Path(work) / f"point_{corner}.sp", L)
    pos = arc.sense == "positive_unate"
    res = {}
    for edge in "rf":
        o = "r" if (edge == "r") == pos else "f"
        for x in "dte":
            if f"x{edge}{x}" not in vals:
                raise RuntimeError(f"{work}/point_{corner}.log: measurement x{edge}{x} missing")
        res["d_" + o] = vals[f"x{edge}d"] * 1e9
        res["t_" + o] = vals[f"x{edge}t"] * 1e9
        res["e_" + o] = -vals[f"x{edge}e"] * D.vdd * 1e12 - 0.5 * load_pf * D.vdd ** 2
    return res
