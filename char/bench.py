"""ngspice benches on the Magic R+C extracted netlist of a combinational or tie cell.

One ngspice process per part of a cell and corner (char.run), each loading the models once:

leak   the DC operating point of every input vector, supplies at VDD: VPWR+VPB current x VDD
       (the settled leakage, by definition); the outputs must sit at their rails.
probe  one transient at the middle slew of the grid, one DUT per arc and sensitizing side
       vector, at char.probe_load / 4 and char.probe_load: per arc linear fits of delay and
       20-80 output transition against load (worst over the side vectors), which size the grid
       runs' steps and windows and give the first guess of max_capacitance.
cmax   max_capacitance of an output: the load where the worst 20-80 transition over every arc and
       side vector of that output, at the middle slew, equals char.max_transition; secant steps
       from the probe's fit, each a simulation, at most char.cmax_steps, until within
       char.cmax_agree (a tie cell: its output started at the other rail by an initial condition
       and let go at t = 0, the transition with which the cell pulls it back).
grid   one DUT per (arc, side vector) with its own supply and an ammeter on its input; the input
       slew changed with `alter` (one transient per slew and load). Per DUT and input edge:
       50-50 delay, 20-80 output transition, supply energy, input charge. Every table entry is
       the worst (largest) over the arc's side vectors: a group without `when` is pessimistic.

Conventions (as the kit's Liberty): a DUT's other outputs carry char.load_min; side inputs held
high come from their own source (their coupling charge is not the cell's energy); internal
energy = energy drawn from VPWR+VPB during the edge window minus 1/2 C VDD^2 of every switching
output (so a falling output gives a negative value); with n outputs switching on one edge, each
output's table holds its own load's share: its energy (other outputs at the smallest load) less
(n - 1)/n of the energy with every output at the smallest load, so that the tables of the
switching outputs add up to the cell's energy; pin capacitance = the largest input charge of an
edge over the side vectors / VDD at the smallest load and middle slew.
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
        # held-high inputs: their own source, not a DUT's supply (whose current is the energy)
        self.L = [f"* umc characterization of {cell.name}, corner {corner}",
                  f".lib {model_file(self.proc, pexnet)} {self.proc}", f".include {pexnet}",
                  ".option scale=1e-6", f".temp {self.temp}", f"Vhi vhi 0 {self.vdd}"]
        self.n = 0
        self.saves: list[str] = []

    def control(self) -> list[str]:
        """Start of the .control block: keep only the measured vectors (memory, speed)."""
        L = [".control"]
        for i in range(0, len(self.saves), 20):
            L.append("save " + " ".join(self.saves[i:i + 20]))
        return L

    def dut(self, conn: dict, supply: str, load_pf: float | None = None) -> str:
        """A DUT with its own supply source; conn maps signal pins to nodes or 0/1 (held, from
        ground or the high source).  Outputs not in conn: own nodes, loaded with load_pf if given."""
        k = self.n
        self.n += 1
        m = {"VPWR": f"vd{k}", "VPB": f"vd{k}", "VGND": "0", "VNB": "0"}
        m.update({p: conn.get(p, f"o{k}_{p}") for p in self.cell.ins + self.cell.outs})
        for p in self.cell.ins:
            v = m[p]
            if v in (0, 1):
                m[p] = "vhi" if v else "0"
        self.L.append(f"Vd{k} vd{k} 0 {supply}")
        self.saves.append(f"vd{k}#branch")
        self.L.append(f"X{k} " + " ".join(m[p] for p in self.ports) + f" {self.cell.name}")
        if load_pf is not None:
            for o in self.cell.outs:
                if o not in conn:
                    self.L.append(f"Cx{k}_{o} o{k}_{o} 0 {load_pf * 1e3:.6g}f")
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
    """A DUT of `arc` at side vector `side`: input from `src` through an ammeter, the arc's
    output on a load altered per point, every other output at char.load_min."""
    k = str(D.n)
    conn = {p: v for p, v in side.items()}
    conn[arc.inp] = f"a{k}"
    conn[arc.out] = f"y{k}"
    D.dut(conn, D.vdd, D.r["char.load_min"] * 1e-3)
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


def _getter(vals, path, cell):
    def get(name):
        if name not in vals:
            raise RuntimeError(f"{path.with_suffix('.log')}: {cell.name}: measurement {name} missing")
        return vals[name]
    return get


def leakage(cell: Cell, pexnet: Path, corner: str, work: Path, r) -> list[float]:
    """Leakage (nW) of every input vector, in cell.vecs order: VPWR+VPB power at the DC
    operating point.  A vector whose outputs are not at their rails (a tie cell found in
    another state) is an error, not a number."""
    D = Deck(cell, pexnet, corner, r)
    ks = [D.dut(dict(zip(cell.ins, v)), D.vdd) for v in cell.vecs]
    D.saves += [f"o{k}_{o}" for k in ks for o in cell.outs]
    L = D.L + D.control() + ["op"]
    for k in ks:
        L.append(f'echo "RES l{k} $&vd{k}#branch"')
        L += [f'echo "RES v{k}_{o} $&v(o{k}_{o})"' for o in cell.outs]
    L += ['echo "RES done 1"', "quit", ".endc", ".end"]
    path = Path(work) / f"leak_{corner}.sp"
    get = _getter(run_ngspice(path, L), path, cell)
    res = []
    for vi, k in enumerate(ks):
        for o in cell.outs:
            want = cell.table[vi][cell.outs.index(o)]
            v = get(f"v{k}_{o}") / D.vdd
            lvl = 1 if v >= r["sim.high_min"] else 0 if v <= r["sim.low_max"] else None
            if lvl != want:
                raise RuntimeError(f"{path}: {cell.name} {o} at {v:.3f} VDD at the operating point of "
                                   f"{dict(zip(cell.ins, cell.vecs[vi]))}, want {want}")
        res.append(-get(f"l{k}") * D.vdd * 1e9)
    return res


def probe(cell: Cell, pexnet: Path, corner: str, work: Path, r, arcs=None, tag="") -> dict:
    """Per arc (index -> value) linear fits of delay and transition against load, worst over
    the arc's side vectors: {'fit': {ai: {'d': (a, b), 't': (a, b)}}} (ns, ns per pF).
    `arcs` (indices): those arcs only (one ngspice process per part of a cell)."""
    D = Deck(cell, pexnet, corner, r)
    sel = range(len(cell.arcs)) if arcs is None else arcs
    slews = grid(r)
    slew = slews[len(slews) // 2]
    ramp, td, hold = _timing(r, slew)
    loads = (r["char.probe_load"] * 1e-3 / 4, r["char.probe_load"] * 1e-3)
    D.L.append(f"Vin src 0 {_pulse(D.vdd, td, ramp, hold)}")
    plan = [(ai, _arc_duts(D, cell.arcs[ai], side, loads[1], "src")) for ai in sel for side in cell.arcs[ai].sides]
    L = D.L + D.control()
    for li in (1, 0):
        for ai, k in plan:
            L.append(f"alter cl{k} = {loads[li] * 1e-12:.6g}")
        L.append(f"tran {r['char.probe_step']:g}p {td + 2 * ramp + 2 * hold}n")
        for ai, k in plan:
            _meas_both(D, L, k, cell.arcs[ai], f"p{li}k{k}", td, ramp, hold)
    L += ['echo "RES done 1"', "quit", ".endc", ".end"]
    path = Path(work) / f"probe_{corner}{tag}.sp"
    get = _getter(run_ngspice(path, L), path, cell)
    res = {"fit": {}}
    for ai in sel:
        ks = [k for a2, k in plan if a2 == ai]
        d = [max(max(get(f"p{li}k{k}rd"), get(f"p{li}k{k}fd")) for k in ks) * 1e9 for li in (0, 1)]
        t = [max(max(get(f"p{li}k{k}rt"), get(f"p{li}k{k}ft")) for k in ks) * 1e9 for li in (0, 1)]

        def lin(v):       # (value at 0 pF, slope per pF) of the line through the two loads
            b = (v[1] - v[0]) / (loads[1] - loads[0])
            return v[0] - b * loads[0], b
        res["fit"][ai] = {"d": lin(d), "t": lin(t)}
    return res


def merge(cell: Cell, parts: list) -> dict:
    """Join probe() parts: 'fit' as a list per arc."""
    fit = {}
    for p in parts:
        fit.update(p["fit"])
    return {"fit": [fit[ai] for ai in range(len(cell.arcs))]}


def _est(fit, c):
    a, b = fit
    return a + b * c


def solve_cmax(r, measure, c1: float, slope: float, where: str) -> tuple[float, list]:
    """The load (pF) where measure(c) (the worst transition, ns) equals char.max_transition:
    measure at c1, then secant steps (the first with `slope` ns/pF), at most char.cmax_steps
    simulations, until within char.cmax_agree.  Returns (load, [(load, transition)])."""
    lim, agree = r["char.max_transition"], r["char.cmax_agree"]
    pts = []
    c = c1
    for _ in range(int(r["char.cmax_steps"])):
        t = measure(c)
        pts.append((c, t))
        if abs(t / lim - 1) <= agree:
            return c, pts
        if len(pts) == 1:
            b = slope
        else:
            (ca, ta), (cb, tb) = pts[-2], pts[-1]
            b = (tb - ta) / (cb - ca)
        if not b > 0:
            break
        c = c + (lim - t) / b
        if c <= 0:
            break
    raise RuntimeError(f"{where}: max_capacitance not found within {int(r['char.cmax_steps'])} simulations "
                       f"(load pF, transition ns: {', '.join(f'{a:.4g} {b:.4g}' for a, b in pts)})")


def cmax_logic(cell: Cell, pexnet: Path, corner: str, work: Path, r, out: str, fits: list) -> tuple[float, list]:
    """max_capacitance (pF) of output `out` of a logic cell: every arc and side vector of `out`
    at the middle slew (other outputs at char.load_min), worst transition of both edges."""
    sel = [ai for ai, a in enumerate(cell.arcs) if a.out == out]
    lim = r["char.max_transition"]
    # the first guess: where the probe's worst line reaches the limit
    c1 = min((lim - fits[ai]["t"][0]) / fits[ai]["t"][1] for ai in sel)
    slope = max(fits[ai]["t"][1] for ai in sel)
    slews = grid(r)
    slew = slews[len(slews) // 2]
    n = [0]

    def measure(c):
        D = Deck(cell, pexnet, corner, r)
        ramp, td, _ = _timing(r, slew)
        settle = max(_est(fits[ai]["d"], c) + r["char.settle_trans"] * _est(fits[ai]["t"], c) for ai in sel)
        hold = ramp + max(settle, 0.05)
        D.L.append(f"Vin src 0 {_pulse(D.vdd, td, ramp, hold)}")
        plan = [(ai, _arc_duts(D, cell.arcs[ai], side, c, "src")) for ai in sel for side in cell.arcs[ai].sides]
        t_fast = min(max(_est(fits[ai]["t"], c), 1e-3) for ai in sel)
        step = max(r["char.tstep"], t_fast * 1e3 / r["char.steps_per_edge"])
        L = D.L + D.control() + [f"tran {step:.4g}p {td + 2 * ramp + 2 * hold:.5g}n"]
        for ai, k in plan:
            _meas_both(D, L, k, cell.arcs[ai], f"k{k}", td, ramp, hold)
        L += ['echo "RES done 1"', "quit", ".endc", ".end"]
        path = Path(work) / f"cmax_{corner}_{out}_{n[0]}.sp"
        n[0] += 1
        get = _getter(run_ngspice(path, L), path, cell)
        return max(max(get(f"k{k}rt"), get(f"k{k}ft")) for ai, k in plan) * 1e9
    return solve_cmax(r, measure, c1, slope, f"{work}: {cell.name} {out}")


TIE_PULL = (0.05, 0.05, 0.5)     # ns: a tie output's disturbance starts, takes, and is let go at


def cmax_tie(cell: Cell, pexnet: Path, corner: str, work: Path, r) -> dict:
    """max_capacitance (pF) per output of a tie cell: from its settled state, the output on the
    load is pulled to the other rail through a switch (TIE_PULL: a disturbance, short against
    the recovery of the cell's gate nodes) and let go; the 20-80 transition with which the cell
    pulls it back, against char.max_transition."""
    V = corner_of(corner)[2]
    t_on, ramp, t_off = TIE_PULL
    res = {}
    for vi, out in enumerate(cell.outs):
        level = cell.table[0][vi]
        n = [0]

        def measure(c, out=out, level=level):
            D = Deck(cell, pexnet, corner, r)
            k = D.dut({}, D.vdd, r["char.load_min"] * 1e-3)
            node = f"o{k}_{out}"
            D.L = [x for x in D.L if not x.startswith(f"Cx{k}_{out} ")]
            lim = r["char.max_transition"]
            stop = t_off + 8 * max(lim, 25.0 * c)
            D.L += [f"Cy {node} 0 {c * 1e3:.6g}f",
                    f"Vpull pull 0 PWL(0 {level * V:g} {t_on:g}n {level * V:g} {t_on + ramp:g}n {(1 - level) * V:g})",
                    f"Vctl ctl 0 PWL(0 0 {t_on:g}n 0 {t_on + 0.001:g}n 1 {t_off:g}n 1 {t_off + 0.001:g}n 0)",
                    ".model pullsw sw vt=0.5 vh=0 ron=1 roff=1e16",
                    f"Spull {node} pull ctl 0 pullsw"]
            D.saves.append(node)
            step = max(r["char.tstep"], 1e3 * min(lim, 25.0 * c) / r["char.steps_per_edge"])
            a, b = (0.2 * V, 0.8 * V) if level else (0.8 * V, 0.2 * V)
            e = "rise=1" if level else "fall=1"
            L = D.L + D.control() + [f"tran {step:.4g}p {stop:.5g}n",
                                     f"meas tran t trig v({node}) val={a:g} {e} td={t_off}n "
                                     f"targ v({node}) val={b:g} {e} td={t_off}n",
                                     f"meas tran end find v({node}) at={0.99 * stop:.5g}n",
                                     'echo "RES t $&t"', 'echo "RES end $&end"',
                                     'echo "RES done 1"', "quit", ".endc", ".end"]
            path = Path(work) / f"cmax_{corner}_{out}_{n[0]}.sp"
            n[0] += 1
            get = _getter(run_ngspice(path, L), path, cell)
            end = get("end") / V
            if abs(end - level) > 1 - r["sim.high_min"]:
                raise RuntimeError(f"{path}: {cell.name} {out} at {end:.3f} VDD at the end of {stop:.4g} ns")
            return get("t") * 1e9
        c100 = r["char.probe_load"] * 1e-3
        t100 = measure(c100)
        c1 = c100 * r["char.max_transition"] / t100
        res[out] = solve_cmax(r, measure, c1, t100 / c100, f"{work}: {cell.name} {out}")[0]
    return res


def char_grid(cell: Cell, pexnet: Path, corner: str, work: Path, r, cmax: dict, fits: list,
              only=None, tag="") -> list:
    """Tables per arc index: {'loads': [...], 'slews': [...], key: [[...]]} with keys
    d_r/d_f (delay of the rising / falling output), t_r/t_f, e_r/e_f (pJ) and pin charge
    caps q_rise/q_fall (pF, input rising / falling), each the worst over the arc's side vectors.

    One DUT per (arc, side vector); one transient per (slew, load) point with the loads altered.
    The step resolves the fastest output edge expected at that point (estimated 20-80 output
    transition / char.steps_per_edge, at least char.tstep; the input ramp is piecewise linear
    with breakpoints, so it needs no step of its own); the window after each input ramp is the
    estimated delay + char.settle_trans x transition.  `only` (arc indices): those arcs only
    (one ngspice process per part of a cell); the tables are in that order."""
    D = Deck(cell, pexnet, corner, r)
    sel = list(range(len(cell.arcs))) if only is None else list(only)
    fsel = [fits[ai] for ai in sel]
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
        for si, side in enumerate(arc.sides):
            duts.append((ai, si, _arc_duts(D, arc, side, grids[-1][0], "src")))
    L = D.L + D.control()
    n = len(grids[0]) if grids else 0
    for s, slew in enumerate(slews):
        ramp, td, _ = _timing(r, slew)
        for li in range(n):
            t_fast = min(max(_est(f["t"], g[li]), 1e-3) for f, g in zip(fsel, grids))
            settle = max(_est(f["d"], g[li]) + r["char.settle_trans"] * _est(f["t"], g[li])
                         for f, g in zip(fsel, grids))
            hold = ramp + max(settle, 0.05)
            step = max(r["char.tstep"], t_fast * 1e3 / r["char.steps_per_edge"])
            for ai, si, k in duts:
                L.append(f"alter cl{k} = {gridof[ai][li] * 1e-12:.6g}")
            L.append(f"alter @vin[pulse] = [ 0 {D.vdd} {td}n {ramp}n {ramp}n {hold:.5g}n {4 * (ramp + hold) + 10:.5g}n ]")
            L.append(f"tran {step:.4g}p {td + 2 * ramp + 2 * hold:.5g}n")
            for ai, si, k in duts:
                _meas_both(D, L, k, cell.arcs[ai], f"s{s}l{li}k{k}", td, ramp, hold)
    L += ['echo "RES done 1"', "quit", ".endc", ".end"]
    path = Path(work) / f"grid_{corner}{tag}.sp"
    vals = run_ngspice(path, L)
    V = D.vdd
    cmin = r["char.load_min"] * 1e-3
    out = []
    for ai in sel:
        arc = cell.arcs[ai]
        loads = gridof[ai]
        T = {"slews": slews, "loads": loads, "sides": list(arc.sides)}
        for key in ("d_r", "d_f", "t_r", "t_f", "e_r", "e_f"):
            T[key] = [[-math.inf] * len(loads) for _ in slews]
        T["q_rise"] = T["q_fall"] = 0.0
        pos = arc.sense == "positive_unate"
        for a2, si, k in duts:
            if a2 != ai:
                continue
            side = arc.sides[si]
            # outputs that switch with the input at this side vector: each holds its share
            nsw = sum(cell.value({**side, arc.inp: 0}, o) != cell.value({**side, arc.inp: 1}, o)
                      for o in cell.outs)
            for edge in "rf":
                o = "r" if (edge == "r") == pos else "f"
                e0 = None
                for s in range(len(slews)):
                    for li, c in enumerate(loads):
                        tg = f"s{s}l{li}k{k}{edge}"
                        miss = [tg + x for x in "dteq" if tg + x not in vals]
                        if miss:
                            raise RuntimeError(f"{path.with_suffix('.log')}: {cell.name} {arc.inp}->{arc.out}: "
                                               f"measurement {miss[0]} missing (slew {slews[s]} ns, load {c} pF)")
                        # internal energy: supply energy less 1/2 C VDD^2 of every switching output
                        e = -vals[tg + "e"] * V * 1e12 - 0.5 * c * V * V - (nsw - 1) * 0.5 * cmin * V * V
                        if li == 0:
                            e0 = e
                        e -= (nsw - 1) / nsw * e0
                        for key, v in (("d_", vals[tg + "d"] * 1e9), ("t_", vals[tg + "t"] * 1e9), ("e_", e)):
                            T[key + o][s][li] = max(T[key + o][s][li], v)
                        if li == 0 and s == len(slews) // 2:
                            q = "q_rise" if edge == "r" else "q_fall"
                            T[q] = max(T[q], abs(vals[tg + "q"]) / V * 1e12)
        out.append(T)
    return out
