"""Characterization of the dynamic 'HH' library cells (umc_pdl_and8) on the Magic R+C
extracted netlist; the timing model is explained in docs/dynamic_liberty.md.

Cell class (docs/dynamic.md): clock pair CLK/CLKB, precharge CLK=0/CLKB=1 (Y = 1), evaluate
CLK=1/CLKB=0 (Y falls when some data input is low and stays low until the next precharge);
data inputs are high in precharge.  Every bench drives CLK and CLKB with complementary ramps
whose 50 % points coincide (what umc_clkinv_pair delivers within dyn.<cell>.overlap).

Benches (one ngspice session each, models loaded once, one thread):
probe   middle slew, loads char.probe_load/4 and char.probe_load: linear fits of delay and
        20-80 transition against load for every arc family -> max_capacitance of Y and the
        grid's step and windows.
grid    per slew (a part = some slews), loads altered:
        - a clock DUT per data vector of clock_vectors() (the first or the last pin low alone,
          the first k pins low for every k >= 2): every input high through precharge, the
          vector's low inputs falling to reach 0 V as the evaluate clock ramps start (the
          stimulus of docs/dynamic_liberty.md); CLK rise -> Y fall (evaluate), CLK fall -> Y
          rise (precharge, the low inputs rise with it); each entry the worst over the vectors;
        - a data DUT per data pin: evaluate running (middle clock slew), then A_k falls -> Y
          falls, A_k rises with the next precharge; each pin its own tables (the pins' arc
          energies differ by up to 15 %: ff, slow input, large load) and, at the middle slew
          and the smallest load, its own input charge per edge (pin capacitance);
        plus one quiet DUT (every input high, Y stays 1) on the clock of the clock DUTs:
        the clock pair's own energy per edge (CLK pin internal power) and the clock pins'
        charges.  Arc energies are supply energy minus the quiet DUT's energy of the same edge
        minus 1/2 C VDD^2 (so the clock pin energy is not counted twice).
cons    per (clock slew, data slew) point: A_k low from the start of precharge, rising at
        offset o from the evaluate clock edge (50 %-50 %); other inputs high.  o is a *pass1*
        when Y never dips below (1-char.dyn_droop) VDD in evaluate and ends >= sim.high_min
        VDD (the late input counted as 1), a *clean0* when Y ends <= sim.low_max VDD and its
        50 % fall is no later than (1+char.dyn_pushout) x the delay of a DUT whose A_k never
        rises (the late input counted as 0).  setup = -(latest o of the pass1 run that starts
        at the earliest o), hold = earliest o after which every o is clean0; searched in rounds
        of char.dyn_offsets offsets per pin and boundary down to char.dyn_resolution.
leak    steady states: precharge (inputs high), evaluate held (inputs high, Y=1), evaluate
        discharged (A0 low, Y=0), each reached by the clock and the input as in operation and
        held until its power settles (leakage(): char.leak_hold, char.leak_agree,
        char.leak_doublings).
"""
from __future__ import annotations

import re
import tempfile
from pathlib import Path

from flow import vref
from flow.common import verilog_ports

from .bench import SLEW_FULL, Deck, cons_slews, corner_of, grid, load_grid, run_ngspice
from .cells import Cell, boundary, expression

CLK, CLKB = "CLK", "CLKB"


def names() -> list[str]:
    from cells import dynamic
    return list(dynamic.CELLS)


def is_dynamic(name: str) -> bool:
    return name in names()


def load(name: str, gds_dir: Path, vdir=None) -> Cell:
    w, h = boundary(Path(gds_dir) / f"{name}.gds", name)
    ins, outs = verilog_ports(name, vdir)
    c = Cell(name, Path(gds_dir) / f"{name}.gds", ins, outs, [], [], w, h)
    c.dynamic = True
    return c


def evaluate_function(cell: Cell) -> dict:
    """{output: Liberty function}: the value each output holds at the end of evaluate (CLK = 1,
    CLKB = 0) for every data vector, from the Verilog model walked one clock cycle per vector
    with the data inputs high in precharge (flow.vref.expected_clocked).  The model must give 1
    in precharge for every vector (the 'HH' cell: docs/dynamic_liberty.md)."""
    pre = {p: 1 for p in data_pins(cell)}
    with tempfile.TemporaryDirectory() as d:
        ins, outs, vecs, in_pre, in_eval = vref.expected_clocked(cell.name, Path(d), [CLK, CLKB], pre)
    if any(v != (1,) * len(outs) for v in in_pre):
        raise RuntimeError(f"verilog/{cell.name}.v: the model's outputs are not 1 in precharge")
    return {o: expression(ins, [v for v, e in zip(vecs, in_eval) if e[j]]) for j, o in enumerate(outs)}


def data_pins(cell: Cell) -> list[str]:
    return [p for p in cell.ins if p not in (CLK, CLKB)]


def clock_pins_low(cell: Cell) -> list[str]:
    """The simulated data pins: the first and the last (the ends of the evaluation bank).
    They are the setup/hold benches' late input; every data pin gets the worse of the two."""
    d = data_pins(cell)
    return [d[0], d[-1]]


def clock_vectors(cell: Cell) -> list[tuple]:
    """The clock benches' data vectors (the pins held low): the first and the last pin alone, and
    the first k pins for every k from 2 to all.  The count of low inputs decides how fast Z
    charges: one low input gives the slowest evaluate edge, every input low the slowest
    precharge edge, and with a slow clock a few low inputs the slowest Y fall (Y starts to fall
    before the clock's 50 % point); where a vector sits in the bank moves a figure by ~1 %
    (one low input: up to 4 %, the first pin the slowest)."""
    d = data_pins(cell)
    out = [(d[0],), (d[-1],)]
    out += [tuple(d[:k]) for k in range(2, len(d) + 1)]
    return list(dict.fromkeys(out))


# ---- deck pieces -------------------------------------------------------------------------

class Bench:
    """A Deck plus named clock pairs and data sources (PWL), DUTs and measurements."""

    def __init__(self, cell, pexnet, corner, r):
        self.D = Deck(cell, pexnet, corner, r)
        self.cell, self.r, self.V = cell, r, self.D.vdd
        self.meas: list[str] = []
        self.nsrc = 0

    def clock(self, ramp, te0, tp0):
        """A clock pair: evaluate ramp from te0, precharge ramp from tp0 (ns); node names."""
        g = self.nsrc
        self.nsrc += 1
        V = self.V
        pts = [(0, 0), (te0, 0), (te0 + ramp, V)] + ([(tp0, V), (tp0 + ramp, 0)] if tp0 else [])
        self.D.L.append(f"Vck{g} ck{g} 0 PWL(" + " ".join(f"{t:.6g}n {v:.6g}" for t, v in pts) + ")")
        self.D.L.append(f"Vcb{g} cb{g} 0 PWL(" + " ".join(f"{t:.6g}n {V - v:.6g}" for t, v in pts) + ")")
        self.D.saves += [f"ck{g}", f"cb{g}"]
        return f"ck{g}", f"cb{g}"

    def wave(self, pts):
        """A data source through PWL points [(t ns, level 0/1)]."""
        g = self.nsrc
        self.nsrc += 1
        self.D.L.append(f"Vs{g} s{g} 0 PWL(" + " ".join(f"{t:.6g}n {v * self.V:.6g}" for t, v in pts) + ")")
        self.D.saves.append(f"s{g}")
        return f"s{g}"

    def dut(self, ck, cb, data: dict, load_pf, amm=()):
        """A DUT on clock pair (ck, cb); data maps data pins to a node or 0/1 (default 1);
        pins in `amm` get an ammeter va<k>_<pin>.  Returns k (y<k> is its output)."""
        k = str(self.D.n)
        conn = {p: data.get(p, 1) for p in data_pins(self.cell)}
        conn.update({CLK: ck, CLKB: cb, "Y": f"y{k}"})
        for p in amm:
            node = conn[p]
            conn[p] = f"i{k}_{p}"
            self.D.L.append(f"Va{k}_{p} {node} i{k}_{p} 0")
            self.D.saves += [f"va{k}_{p}#branch", f"i{k}_{p}"]
        self.D.dut(conn, self.V)
        self.D.saves.append(f"y{k}")
        self.D.L.append(f"Cl{k} y{k} 0 {load_pf * 1e3:.6g}f")
        return k

    def m(self, name, spec):
        self.meas.append(f"meas tran {name} {spec}")
        self.meas.append(f'echo "RES {name} $&{name}"')

    def delay(self, name, trig, trise, k, yrise):
        h = self.V / 2
        self.m(name + "d", f"trig v({trig}) val={h} {'rise' if trise else 'fall'}=1 "
                           f"targ v(y{k}) val={h} {'rise' if yrise else 'fall'}=1")
        a, b = (0.2 * self.V, 0.8 * self.V) if yrise else (0.8 * self.V, 0.2 * self.V)
        e = "rise" if yrise else "fall"
        self.m(name + "t", f"trig v(y{k}) val={a} {e}=1 targ v(y{k}) val={b} {e}=1")

    def energy(self, name, k, t0, t1):
        self.m(name, f"integ i(vd{k}) from={t0:.6g}n to={t1:.6g}n")

    def charge(self, name, k, pin, t0, t1):
        self.m(name, f"integ i(va{k}_{pin}) from={t0:.6g}n to={t1:.6g}n")

    def run(self, path: Path, trans: list[str]):
        """trans: the .control lines (tran, alter, measurements).  A deck identical to the one
        already at `path` whose log finished is not simulated again (the benches are
        bit-reproducible: one thread per session), so an interrupted run resumes."""
        L = self.D.L + self.D.control() + trans + ['echo "RES done 1"', "quit", ".endc", ".end"]
        text = "\n".join(L) + "\n"
        log = path.with_suffix(".log")
        if path.is_file() and log.is_file() and path.read_text() == text:
            out = log.read_text()
            if "RES done 1" in out:
                vals = {}
                for m in re.finditer(r"^RES (\S+) (\S+)", out, re.M):
                    try:
                        vals[m[1]] = float(m[2])
                    except ValueError:
                        pass
                return vals
        return run_ngspice(path, L)


def _ramp(slew):
    return slew * SLEW_FULL


# ---- arcs: probe and grid ----------------------------------------------------------------

def _arc_bench(cell, pexnet, corner, r, slew, load_pf, mid, window):
    """Deck of the clock and data DUTs at one clock/data slew; returns (bench, plan, times).
    plan: [('clk', vector, k)], [('data', pin, k)] and the quiet DUT ('quiet', None, k).
    A clock DUT's low inputs fall with the grid's smallest slew and reach 0 V as the clock
    pair's evaluate ramps start (no input is low in precharge: docs/dynamic_liberty.md); they
    rise again with that slew, 50 % at the precharge clock's 50 %."""
    B = Bench(cell, pexnet, corner, r)
    rc, rm = _ramp(slew), _ramp(mid)
    fast = _ramp(r["char.slew_min"])
    lead = r["char.dyn_lead"]
    te0 = fast + 0.1
    tp0 = te0 + rc + window
    end1 = tp0 + rc + window
    ta0 = te0 + rm + lead
    tpm = ta0 + rc + window
    end2 = tpm + max(rm, rc) + window
    T = {"te0": te0, "tp0": tp0, "end1": end1, "ta0": ta0, "tpm": tpm, "end2": end2,
         "tend": max(end1, end2), "rc": rc, "rm": rm}
    ck, cb = B.clock(rc, te0, tp0)
    mk, mb = B.clock(rm, te0, tpm)
    plan = []
    for v in clock_vectors(cell):
        a = B.wave([(0, 1), (te0 - fast, 1), (te0, 0), (tp0 + rc / 2 - fast / 2, 0), (tp0 + rc / 2 + fast / 2, 1)])
        plan.append(("clk", v, B.dut(ck, cb, {p: a for p in v}, load_pf)))
    for p in data_pins(cell):
        a = B.wave([(0, 1), (ta0, 1), (ta0 + rc, 0), (tpm, 0), (tpm + rc, 1)])
        plan.append(("data", p, B.dut(mk, mb, {p: a}, load_pf, amm=(p,))))
    plan.append(("quiet", None, B.dut(ck, cb, {}, r["char.load_min"] * 1e-3, amm=(CLK, CLKB))))
    return B, plan, T


def _arc_meas(B, plan, T, tag):
    ck, cb = "ck0", "cb0"
    for kind, p, k in plan:
        n = f"{tag}k{k}"
        if kind == "clk":
            B.delay(n + "f", ck, True, k, False)
            B.delay(n + "r", ck, False, k, True)
            B.m(n + "fbd", f"trig v({cb}) val={B.V / 2} fall=1 targ v(y{k}) val={B.V / 2} fall=1")
            B.m(n + "rbd", f"trig v({cb}) val={B.V / 2} rise=1 targ v(y{k}) val={B.V / 2} rise=1")
            B.energy(n + "fe", k, T["te0"], T["tp0"])
            B.energy(n + "re", k, T["tp0"], T["end1"])
        elif kind == "data":
            B.delay(n + "f", f"i{k}_{p}", False, k, False)
            B.energy(n + "fe", k, T["ta0"], T["tpm"])
            B.charge(n + "qf", k, p, T["ta0"], T["tpm"])
            B.charge(n + "qr", k, p, T["tpm"], T["end2"])
        else:
            B.energy(n + "qre", k, T["te0"], T["tp0"])
            B.energy(n + "qfe", k, T["tp0"], T["end1"])
            for pin in (CLK, CLKB):
                B.charge(n + f"q{pin}r", k, pin, T["te0"], T["tp0"])
                B.charge(n + f"q{pin}f", k, pin, T["tp0"], T["end1"])


def _get(vals, name, where):
    if name not in vals:
        raise RuntimeError(f"{where}: measurement {name} missing")
    return vals[name]


def probe(cell, pexnet, corner, work, r) -> dict:
    """{'cmax': pF, 'fit': {'clk_f'|'clk_r'|'data_f': {'d': (a, b), 't': (a, b)}}} at the middle slew."""
    sl = grid(r)
    mid = sl[len(sl) // 2]
    loads = (r["char.probe_load"] * 1e-3 / 4, r["char.probe_load"] * 1e-3)
    B, plan, T = _arc_bench(cell, pexnet, corner, r, mid, loads[1], mid, r["char.dyn_eval"] + _ramp(mid))
    tr = []
    for li in (1, 0):
        for kind, p, k in plan:
            if kind != "quiet":
                tr.append(f"alter cl{k} = {loads[li] * 1e-12:.6g}")
        tr.append(f"tran {r['char.probe_step']:g}p {T['tend']:.6g}n")
        B.meas = []
        _arc_meas(B, plan, T, f"p{li}")
        tr += B.meas
    path = Path(work) / f"probe_{corner}.sp"
    vals = B.run(path, tr)
    fits = {}
    for fam, kind, e in (("clk_f", "clk", "f"), ("clk_r", "clk", "r"), ("data_f", "data", "f")):
        d, t = [], []
        for li in (0, 1):
            ks = [k for kd, p, k in plan if kd == kind]
            d.append(max(_get(vals, f"p{li}k{k}{e}d", path) for k in ks) * 1e9)
            t.append(max(_get(vals, f"p{li}k{k}{e}t", path) for k in ks) * 1e9)

        def lin(v):
            b = (v[1] - v[0]) / (loads[1] - loads[0])
            return v[0] - b * loads[0], b
        fits[fam] = {"d": lin(d), "t": lin(t)}
    lim = r["char.max_transition"]
    cmax = min((lim - f["t"][0]) / f["t"][1] for f in fits.values())
    return {"cmax": cmax, "fit": fits}


def _est(fit, c):
    return fit[0] + fit[1] * c


LOAD_GROUPS = ((0, 1, 2, 3), (4, 5), (6,))     # grid loads simulated in one session (one window)


def load_groups(r) -> list[tuple]:
    n = int(r["char.grid_n"])
    gs = [tuple(i for i in g if i < n) for g in LOAD_GROUPS] + [tuple(range(7, n))]
    return [g for g in gs if g]


def char_grid(cell, pexnet, corner, work, r, pr, slew_idx, load_idx=None, tag="") -> dict:
    """Tables over (slew_idx x load_idx): {(family, pin): {key: {(s, l): value}}}, quiet
    energies and pin charges {(s): ...} (from the smallest load's run).  One session per slew;
    the windows follow the largest load of load_idx."""
    slews = grid(r)
    allloads = load_grid(r, pr["cmax"])
    load_idx = list(range(len(allloads))) if load_idx is None else list(load_idx)
    mid = slews[len(slews) // 2]
    V = corner_of(corner)[2]
    out = {"arcs": {}, "quiet": {}, "q": {}}
    for s in slew_idx:
        slew = slews[s]
        fits = pr["fit"].values()
        win = max(max(_est(f["d"], allloads[li]) + r["char.settle_trans"] * _est(f["t"], allloads[li])
                      for f in fits) for li in load_idx)
        win = max(win, 0.2) + _ramp(slew)
        B, plan, T = _arc_bench(cell, pexnet, corner, r, slew, allloads[load_idx[0]], mid, win)
        tr = []
        for li in load_idx:
            c = allloads[li]
            for kind, p, k in plan:
                if kind != "quiet":
                    tr.append(f"alter cl{k} = {c * 1e-12:.6g}")
            t_fast = min(max(_est(f["t"], c), 1e-3) for f in fits)
            step = max(r["char.tstep"], t_fast * 1e3 / r["char.steps_per_edge"])
            tr.append(f"tran {step:.4g}p {T['tend']:.6g}n")
            B.meas = []
            _arc_meas(B, plan, T, f"s{s}l{li}")
            tr += B.meas
        path = Path(work) / f"grid_{corner}{tag}_s{s}.sp"
        vals = B.run(path, tr)
        for li in load_idx:
            c = allloads[li]
            n0 = f"s{s}l{li}"
            qk = [k for kd, p, k in plan if kd == "quiet"][0]
            eq_r = -_get(vals, f"{n0}k{qk}qre", path) * V * 1e12
            eq_f = -_get(vals, f"{n0}k{qk}qfe", path) * V * 1e12
            if li == 0:
                out["quiet"][s] = (eq_r, eq_f)
                out["q"][s] = {pin: (abs(_get(vals, f"{n0}k{qk}q{pin}r", path)) / V * 1e12,
                                     abs(_get(vals, f"{n0}k{qk}q{pin}f", path)) / V * 1e12)
                               for pin in (CLK, CLKB)}
            for kind, p, k in plan:
                n = f"{n0}k{k}"
                if kind == "clk":
                    rows = {("clk", "f"): (_get(vals, n + "fd", path), _get(vals, n + "ft", path),
                                           -_get(vals, n + "fe", path) * V * 1e12 - eq_r - 0.5 * c * V * V,
                                           _get(vals, n + "fbd", path)),
                            ("clk", "r"): (_get(vals, n + "rd", path), _get(vals, n + "rt", path),
                                           -_get(vals, n + "re", path) * V * 1e12 - eq_f - 0.5 * c * V * V,
                                           _get(vals, n + "rbd", path))}
                    for (fam, e), (d, t, en, db) in rows.items():
                        key = out["arcs"].setdefault((fam + "_" + e, p), {})
                        key[(s, li)] = (d * 1e9, t * 1e9, en, db * 1e9)
                elif kind == "data":
                    d, t = _get(vals, n + "fd", path), _get(vals, n + "ft", path)
                    en = -_get(vals, n + "fe", path) * V * 1e12 - 0.5 * c * V * V
                    out["arcs"].setdefault(("data_f", p), {})[(s, li)] = (d * 1e9, t * 1e9, en, 0.0)
                    if s == len(slews) // 2 and li == 0:
                        out["q"].setdefault("data", {})[p] = (
                            abs(_get(vals, n + "qr", path)) / V * 1e12, abs(_get(vals, n + "qf", path)) / V * 1e12)
    return out


def point(cell, pexnet, corner, work, r, slew, load_pf) -> dict:
    """The clock arcs at one (clock slew, load), worst over the data vectors as in the library:
    {'clk_f': (delay, transition), 'clk_r': (...)} in ns."""
    sl = grid(r)
    mid = sl[len(sl) // 2]
    B, plan, T = _arc_bench(cell, pexnet, corner, r, slew, load_pf, mid, r["char.dyn_eval"] + _ramp(slew))
    plan = [x for x in plan if x[0] != "data"]
    B.meas = []
    _arc_meas(B, plan, T, "x")
    Path(work).mkdir(parents=True, exist_ok=True)
    path = Path(work) / f"point_{corner}.sp"
    vals = B.run(path, [f"tran {r['char.tstep']:g}p {T['end1']:.6g}n"] + B.meas)
    ks = [k for kd, p, k in plan if kd == "clk"]
    return {f"clk_{e}": (max(_get(vals, f"xk{k}{e}d", path) for k in ks) * 1e9,
                         max(_get(vals, f"xk{k}{e}t", path) for k in ks) * 1e9) for e in "fr"}


def classify(cell, pexnet, corner, work, r, sc, sa, load_pf, tf, pin, offsets) -> list[tuple]:
    """[(offset, pass1, clean0)] of a rising `pin` at the given offsets (ns) from the evaluate
    edge; tf: the expected Y fall transition (ns, sets the step)."""
    Path(work).mkdir(parents=True, exist_ok=True)
    return _cons_round(cell, pexnet, corner, work, r, tf, sc, sa, load_pf, {pin: list(offsets)}, "_x")[pin][0]


# ---- setup / hold -------------------------------------------------------------------------

def _cons_round(cell, pexnet, corner, work, r, tf, sc, sa, load_pf, offs: dict, tag):
    """One session: DUTs at the offsets {pin: [o ns]} and a reference DUT per pin (tf: the
    expected Y fall transition, ns, sets the step).
    Returns {pin: ([(o, pass1, clean0)], d_ref)}."""
    B = Bench(cell, pexnet, corner, r)
    rc, ra = _ramp(sc), _ramp(sa)
    allo = [o for v in offs.values() for o in v]
    te0 = max(0.5, -min(allo) + ra + 0.2 - rc / 2) if allo else 0.5
    te50 = te0 + rc / 2
    tend = te50 + max(max(allo), 0) + ra + rc + r["char.dyn_eval"]
    ck, cb = B.clock(rc, te0, 0)
    V = B.V
    plan = {}
    for p, os_ in offs.items():
        ref = B.dut(ck, cb, {p: 0}, load_pf)
        ks = []
        for o in os_:
            t50 = te50 + o
            a = B.wave([(0, 0), (t50 - ra / 2, 0), (t50 + ra / 2, 1)])
            ks.append((o, B.dut(ck, cb, {p: a}, load_pf)))
        plan[p] = (ref, ks)
    for p, (ref, ks) in plan.items():
        B.m(f"r{ref}", f"trig v({ck}) val={V / 2} rise=1 targ v(y{ref}) val={V / 2} fall=1")
        for o, k in ks:
            B.m(f"m{k}", f"min v(y{k}) from={te50:.6g}n to={tend:.6g}n")
            B.m(f"e{k}", f"find v(y{k}) at={tend:.6g}n")
            B.m(f"f{k}", f"when v(y{k})={V / 2} fall=1 td={te50:.6g}n")
    step = max(r["char.tstep"], tf * 1e3 / r["char.steps_per_edge"])
    path = Path(work) / f"cons_{corner}{tag}.sp"
    vals = B.run(path, [f"tran {step:g}p {tend + 0.05:.6g}n"] + B.meas)
    res = {}
    hi, lo = r["sim.high_min"] * V, r["sim.low_max"] * V
    for p, (ref, ks) in plan.items():
        dref = _get(vals, f"r{ref}", path) * 1e9
        rows = []
        for o, k in ks:
            ymin, yend = _get(vals, f"m{k}", path), _get(vals, f"e{k}", path)
            tf = vals.get(f"f{k}")
            pass1 = ymin >= (1 - r["char.dyn_droop"]) * V and yend >= hi
            clean0 = yend <= lo and tf is not None and tf * 1e9 - te50 <= (1 + r["char.dyn_pushout"]) * dref
            rows.append((o, pass1, clean0))
        res[p] = (rows, dref)
    return res


def _bounds(rows):
    """(last pass1 of the leading run, first non-pass1; last non-clean0, first clean0 of the
    trailing run) from rows sorted by offset; None where a side is missing."""
    rows = sorted(rows)
    s_lo = s_hi = None
    for o, p1, c0 in rows:
        if p1:
            s_lo = o
        else:
            s_hi = o
            break
    h_lo = h_hi = None
    for o, p1, c0 in reversed(rows):
        if c0:
            h_hi = o
        else:
            h_lo = o
            break
    return s_lo, s_hi, h_lo, h_hi


def constraints(cell, pexnet, corner, work, r, pr, ic, ia, tag="") -> dict:
    """{pin: (setup ns, hold ns, rounds, d_ref ns)} at clock slew index ic, data slew index ia
    of cons_slews(); load = middle of the grid's loads.  The pins of clock_pins_low() are
    searched and every data pin gets their worst; '_searched' holds the per-pin results."""
    cs = cons_slews(r)
    sc, sa = cs[ic], cs[ia]
    load_pf = load_grid(r, pr["cmax"])[int(r["char.grid_n"]) // 2]
    rc, ra = _ramp(sc), _ramp(sa)
    n = int(r["char.dyn_offsets"])
    res_ns = r["char.dyn_resolution"] * 1e-3
    pins = clock_pins_low(cell)
    # round 0: one wide sweep shared by both boundaries
    lo, hi = -(rc + ra) - 0.5, (rc + ra) + 1.0
    m = 3 * n
    sweep = [lo + (hi - lo) * i / (m - 1) for i in range(m)]
    rows = {p: [] for p in pins}
    dref = {}
    rnd = 0
    offs = {p: list(sweep) for p in pins}
    while True:
        got = _cons_round(cell, pexnet, corner, work, r, _est(pr["fit"]["clk_f"]["t"], load_pf), sc, sa, load_pf, offs, f"{tag}_c{ic}{ia}_r{rnd}")
        for p, (rw, d) in got.items():
            rows[p] += rw
            dref[p] = d
        offs = {}
        for p in pins:
            s_lo, s_hi, h_lo, h_hi = _bounds(rows[p])
            if None in (s_lo, s_hi, h_lo, h_hi):
                raise RuntimeError(f"{work}: {cell.name} {p}: setup/hold boundary outside the sweep "
                                   f"{lo:.3f}..{hi:.3f} ns (clock slew {sc}, data slew {sa})")
            new = []
            for a, b in ((s_lo, s_hi), (h_lo, h_hi)):
                if b - a > res_ns:
                    new += [a + (b - a) * (i + 1) / (n + 1) for i in range(n)]
            if new:
                offs[p] = new
        rnd += 1
        if not offs:
            break
    out = {}
    for p in pins:
        s_lo, s_hi, h_lo, h_hi = _bounds(rows[p])
        out[p] = (-s_lo, h_hi, rnd, dref[p])
    # every data pin gets the worst of the searched pins
    worst = (max(v[0] for v in out.values()), max(v[1] for v in out.values()), rnd,
             max(v[3] for v in out.values()))
    res = {p: worst for p in data_pins(cell)}
    res["_searched"] = out
    return res


# ---- leakage ------------------------------------------------------------------------------

def leak_states(cell) -> list[tuple[str, dict, str]]:
    """(description, {pin: 0/1}, Liberty when) of the steady states."""
    d = data_pins(cell)
    allhi = {p: 1 for p in d}
    a0 = {**allhi, d[0]: 0}

    def when(v, clk):
        w = [p if v[p] else f"!{p}" for p in d]
        return "&".join(w + ([CLK, f"!{CLKB}"] if clk else [f"!{CLK}", CLKB]))
    return [("precharge, inputs high", allhi, when(allhi, False), False),
            ("evaluate, inputs high, Y=1 held", allhi, when(allhi, True), True),
            (f"evaluate, {d[0]} low, Y=0", a0, when(a0, True), True)]


def leakage(cell, pexnet, corner, work, r) -> list[float]:
    """Settled leakage (nW) of the leak_states(), reached legally: supplies and the precharge
    state from t = 0 (every input high), the evaluate states by an evaluate edge, the low input
    falling after it.  Each state is held char.leak_hold; the VPWR+VPB power of the hold's last
    tenth must agree with the tenth before within char.leak_agree (a dynamic cell's floating
    internal nodes settle by leakage, over microseconds), else the hold is doubled, at most
    char.leak_doublings times (then an error: no unsettled figure is written)."""
    fast = _ramp(r["char.slew_min"])
    te0 = 1.0                                       # ns: the evaluate ramp starts
    tf0 = te0 + fast + 0.1                          # the low input's fall starts
    h0 = tf0 + fast + 1.0                           # the hold starts
    hold = r["char.leak_hold"]
    path = Path(work) / f"leak_{corner}.sp"
    for _ in range(int(r["char.leak_doublings"]) + 1):
        B = Bench(cell, pexnet, corner, r)
        stop = h0 + hold
        ks = []
        for desc, vec, when, ev in leak_states(cell):
            ck, cb = B.clock(fast, te0 if ev else 2 * stop, 0)
            data = {p: (1 if v else B.wave([(0, 1), (tf0, 1), (tf0 + fast, 0)])) for p, v in vec.items()}
            k = str(B.D.n)
            conn = {**data, CLK: ck, CLKB: cb, "Y": f"y{k}"}
            B.D.dut(conn, f"{B.V}")
            B.D.saves.append(f"y{k}")
            ks.append(k)
        for k in ks:
            B.m(f"p{k}", f"avg i(vd{k}) from={h0 + 0.8 * hold:.6g}n to={h0 + 0.9 * hold:.6g}n")
            B.m(f"l{k}", f"avg i(vd{k}) from={h0 + 0.9 * hold:.6g}n to={stop:.6g}n")
            B.m(f"w{k}", f"find v(y{k}) at={h0 + 0.95 * hold:.6g}n")
        # Gear integration: the trapezoidal rule rings on Y (a dynamic node, steps of hold/400)
        # and its supply current never settles
        vals = B.run(path, ["option method=gear", f"tran {hold / 400:g}n {stop:.6g}n"] + B.meas)
        late = [-_get(vals, f"l{k}", path) * B.V * 1e9 for k in ks]
        before = [-_get(vals, f"p{k}", path) * B.V * 1e9 for k in ks]
        for (desc, vec, when, ev), k in zip(leak_states(cell), ks):
            want = 0 if (ev and not all(vec.values())) else 1
            y = _get(vals, f"w{k}", path) / B.V
            if (y >= r["sim.high_min"]) if want else (y <= r["sim.low_max"]):
                continue
            raise RuntimeError(f"{path}: {cell.name} leakage state '{desc}': Y at {y:.2f} VDD, want {want}")
        if all(abs(a - b) <= r["char.leak_agree"] * abs(a) for a, b in zip(late, before)):
            return late
        hold *= 2
    bad = [d for (d, *_), a, b in zip(leak_states(cell), late, before) if abs(a - b) > r["char.leak_agree"] * abs(a)]
    raise RuntimeError(f"{path}: {cell.name} leakage not settled after {int(r['char.leak_doublings'])} doublings "
                       f"of the hold (states: {'; '.join(bad)})")


# ---- assembly -----------------------------------------------------------------------------

def jobs(r) -> list[tuple]:
    """The parts of one cell and corner after the probe: grid parts, constraint points, leakage."""
    n = int(r["char.grid_n"])
    parts = [("grid", ((s,), g)) for g in reversed(load_groups(r)) for s in range(n)]
    m = int(r["char.dyn_cons_n"])
    parts += [("cons", (ic, ia)) for ic in range(m) for ia in range(m)]
    parts.append(("leak", ()))
    return parts


def run_part(cell, pexnet, corner, work, r, pr, part):
    kind, arg = part
    if kind == "grid":
        return char_grid(cell, pexnet, corner, work, r, pr, arg[0], arg[1], tag=f"_l{arg[1][0]}")
    if kind == "cons":
        return constraints(cell, pexnet, corner, work, r, pr, *arg)
    return leakage(cell, pexnet, corner, work, r)


def assemble(cell, r, pr, results: list[tuple]) -> dict:
    """Per-part results -> the cell's Liberty data."""
    slews = grid(r)
    loads = load_grid(r, pr["cmax"])
    arcs, quiet, q, cons, leak = {}, {}, {}, {}, None
    for (kind, arg), val in results:
        if kind == "grid":
            for key, d in val["arcs"].items():
                arcs.setdefault(key, {}).update(d)
            quiet.update(val["quiet"])
            for s, v in val["q"].items():
                q.setdefault(s, {}).update(v)
        elif kind == "cons":
            cons[arg] = val
        else:
            leak = val
    ns, nl = len(slews), len(loads)

    def tab(fn):
        return [[fn(s, l) for l in range(nl)] for s in range(ns)]
    pins = data_pins(cell)
    T = {}
    for e in ("f", "r"):
        fam = f"clk_{e}"
        # the clock arcs: worst over the data vectors (clock_vectors()) per entry
        T[fam] = {x: tab(lambda s, l, i=i: max(arcs[(fam, v)][(s, l)][i] for v in clock_vectors(cell)))
                  for x, i in (("d", 0), ("t", 1), ("e", 2), ("db", 3))}
    for p in pins:          # each data pin its own A->Y tables
        T[("data_f", p)] = {x: tab(lambda s, l, i=i, p=p: arcs[("data_f", p)][(s, l)][i])
                            for x, i in (("d", 0), ("t", 1), ("e", 2))}
    mid = ns // 2
    pincap = {pin: q[mid][pin] for pin in (CLK, CLKB)}
    pincap.update({p: q["data"][p] for p in pins})
    m = int(r["char.dyn_cons_n"])
    setup = {p: [[cons[(ic, ia)][p][0] for ia in range(m)] for ic in range(m)] for p in pins}
    hold = {p: [[cons[(ic, ia)][p][1] for ia in range(m)] for ic in range(m)] for p in pins}
    return {"slews": slews, "loads": loads, "cmax": pr["cmax"], "T": T, "pincap": pincap,
            "clock_energy": [quiet[s] for s in range(ns)], "setup": setup, "hold": hold,
            "cons_slews": cons_slews(r), "leak": leak, "function": evaluate_function(cell),
            "dref": {p: cons[(m // 2, m // 2)][p][3] for p in pins}}
