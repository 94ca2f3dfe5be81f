"""The test bench of one cell at one corner: the extracted cell, its sources and loads in one
ngspice session (verify.spice), and the edges measured on the waveforms (verify.measure).

Stimulus (what the Liberty header states: thresholds and slew derate are read from the
Liberty, not assumed): an input edge is a linear ramp whose slew between the Liberty's lower
and upper slew thresholds equals the table's slew; the cell starts from the DC operating point
of its input vector, the input rises, the outputs settle, the input falls, the outputs settle.
Per edge: the delay from the input's to each output's delay threshold, the output transition
between the slew thresholds, the energy drawn from VPWR and VPB over the edge's window, and the
charge into the input pin.

Accuracy is decided by counts, not by guesses: every measured output edge must span at least
`verify.steps_per_edge` transient steps between its slew thresholds, and each window must end
with the outputs settled within `verify.settle` of their rails; a run that misses either is
repeated with the step or the window changed (at most `verify.reruns` times), and a run that
still misses fails with that reason.
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

from umcheck import rules as rules_mod
from umcheck.errors import InputError

from . import measure
from .extract import ports
from .spice import Session, model_lines

SUPPLIES = {"VPWR": "vpwr", "VPB": "vpb"}
GROUNDS = ("VGND", "VNB")


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp: float
    vdd: float


def corner(name: str) -> Corner:
    """A kit corner name: tt_025C_1v80 -> tt, 25 C, 1.80 V; ff_n40C_1v95 -> ff, -40 C, 1.95 V."""
    m = re.fullmatch(r"(tt|ss|ff|sf|fs)_(n?)(\d+)C_(\d)v(\d\d)", name)
    if not m:
        raise InputError(name, 0, "not a kit corner name like tt_025C_1v80")
    sign = -1 if m[2] else 1
    return Corner(name, m[1], sign * float(m[3]), float(m[4]) + float(m[5]) / 100)


@dataclass(frozen=True)
class Thresholds:
    """Fractions of VDD, from the Liberty's library attributes."""
    delay_in_rise: float
    delay_in_fall: float
    delay_out_rise: float
    delay_out_fall: float
    slew_lo_rise: float
    slew_hi_rise: float
    slew_lo_fall: float
    slew_hi_fall: float
    derate: float

    def ramp(self, slew: float, rising: bool) -> float:
        """Full 0-100 % linear ramp whose thresholded slew (derated) is `slew`."""
        span = (self.slew_hi_rise - self.slew_lo_rise) if rising else (self.slew_hi_fall - self.slew_lo_fall)
        return slew / self.derate / span


@dataclass
class Edge:
    """One input edge of one transient: per output (delay ns, transition ns, rising) or None
    when the output did not switch; energy (pJ, VPWR+VPB over the window) and input charge (pC)."""
    outputs: dict
    energy: float
    charge: float
    short: tuple = ()          # outputs that moved past half VDD but missed a threshold in the window


class CellBench:
    """The cell `name` from `netlist` with its signal pins driven and loaded, in `run`."""

    def __init__(self, name: str, netlist: Path, corner_: Corner, thr: Thresholds, run: Path,
                 inputs: list[str], outputs: list[str]):
        self.r = rules_mod.load()
        self.name, self.c, self.thr = name, corner_, thr
        self.inputs, self.outputs = list(inputs), list(outputs)
        have = ports(netlist, name)
        need = [p for p in self.inputs + self.outputs + list(SUPPLIES) + list(GROUNDS) if p not in have]
        if need:
            raise InputError(netlist, 0, f"extracted {name} has no port(s) {', '.join(need)}")
        node = {p: f"n_{p.lower()}" for p in self.inputs + self.outputs}
        node.update(SUPPLIES)
        node.update({g: "0" for g in GROUNDS})
        V = corner_.vdd
        deck = [f"* independent bench: {name} at {corner_.name}", *model_lines(corner_.process),
                f".include {Path(netlist).resolve()}", ".option scale=1e-6", f".temp {corner_.temp:g}"]
        deck += [f"V{n} {n} 0 {V:g}" for n in SUPPLIES.values()]
        deck += [f"V{node[p]} {node[p]} 0 PULSE(0 0 0 1p 1p 1n 2n)" for p in self.inputs]
        deck += [f"C{node[p]} {node[p]} 0 1f" for p in self.outputs]
        if not self.inputs:
            # a tie cell: each output can be pulled to the other rail through a switch and let
            # go (release()); open, the switch leaks 1e-15 S (fW at the operating point)
            deck.append(f".model vrelease sw vt={V / 2:g} vh=0 ron=10 roff=1e15")
            for p in self.outputs:
                n = node[p]
                deck += [f"S{n} {n} f_{n} k_{n} 0 vrelease", f"Vf_{n} f_{n} 0 PULSE(0 0 0 1p 1p 1n 2n)",
                         f"Vk_{n} k_{n} 0 PULSE(0 0 0 1p 1p 1n 2n)"]
        deck.append("XDUT " + " ".join(node[p] for p in have if p in node) + f" {name}")
        unknown = [p for p in have if p not in node]
        if unknown:
            raise InputError(netlist, 0, f"extracted {name} has port(s) the bench does not know: {unknown}")
        self.node = node
        self.s = Session(deck, run)
        self.levels = {p: 0 for p in self.inputs}
        self.runs = 0                 # transients run (reruns included)

    def close(self):
        self.s.close()

    # ---- sources and loads
    def _pulse(self, pin, v1, v2, td, ramp, width, period):
        self.s.cmd(f"alter @v{self.node[pin]}[pulse] = [ {v1:.6g} {v2:.6g} {td:.9g}n {ramp:.9g}n "
                   f"{ramp:.9g}n {width:.9g}n {period:.9g}n ]")

    def hold(self, pin, level: int):
        v = level * self.c.vdd
        self._pulse(pin, v, v, 0, 0.001, 1, 2)
        self.levels[pin] = level

    def load(self, pin, c_pf: float):
        self.s.cmd(f"alter c{self.node[pin]} = {c_pf * 1e-12:.9g}")

    # ---- DC
    def dc(self, vec: dict) -> tuple[float, dict]:
        """Leakage power (nW, VPWR+VPB) and output voltages at the operating point of `vec`."""
        for p in self.inputs:
            self.hold(p, vec[p])
        want = [f"i(v{n})" for n in SUPPLIES.values()] + [f"v({self.node[o]})" for o in self.outputs]
        vals = self.s.op(want)
        p_nw = -sum(vals[f"i(v{n})"] for n in SUPPLIES.values()) * self.c.vdd * 1e9
        return p_nw, {o: vals[f"v({self.node[o]})"] / self.c.vdd for o in self.outputs}

    # ---- one input toggled: rise, settle, fall, settle
    def toggle(self, pin: str, side: dict, slew: float, loads: dict, window: float,
               step_ps: float) -> tuple[Edge, Edge]:
        """`pin` rises then falls with the other inputs held at `side`; `loads` pF per output;
        `window` ns after each ramp; `step_ps` the first guess of the largest step."""
        for p in self.inputs:
            if p != pin:
                self.hold(p, side[p])
        for o in self.outputs:
            self.load(o, loads[o])
        settle = self.r["verify.settle"]
        n_edge = self.r["verify.steps_per_edge"]
        rr, rf = self.thr.ramp(slew, True), self.thr.ramp(slew, False)
        t0 = 0.05
        why = ""
        for _ in range(int(self.r["verify.reruns"]) + 1):
            t1 = t0 + rr + window
            stop = t1 + rf + window
            self.s.cmd(f"alter @v{self.node[pin]}[pulse] = [ 0 {self.c.vdd:.6g} {t0:.9g}n {rr:.9g}n "
                       f"{rf:.9g}n {window:.9g}n 0 ]")
            vecs = ["time", f"v({self.node[pin]})", f"i(v{self.node[pin]})"] + \
                   [f"i(v{n})" for n in SUPPLIES.values()] + [f"v({self.node[o]})" for o in self.outputs]
            w = self.s.tran(step_ps, stop, vecs)
            self.runs += 1
            up = self._edge(w, pin, True, t0, t1)
            down = self._edge(w, pin, False, t1, stop)
            why = ""
            # settled: every output within `settle` of a rail at both window ends; else the
            # window is made long enough for the slowest edge seen (its 80 % point + 4 of its
            # transitions after the ramp), at least 1.5 x
            need = window
            for ed, (a, ramp) in ((up, (t0, rr)), (down, (t1, rf))):
                for o, e in ed.outputs.items():
                    if e:
                        need = max(need, e[4] * 1e9 - (a + ramp) + 4 * e[1])
            for o in self.outputs:
                for tend in (t1, stop):
                    x = measure.value_at(w["time"], w[f"v({self.node[o]})"], tend * 1e-9) / self.c.vdd
                    if min(abs(x), abs(1 - x)) > settle and not why:
                        why = f"{o} at {x:.3f} VDD at the end of a {window:.3g} ns window"
            for ed in (up, down):
                if ed.short and not why:
                    why = f"{ed.short[0]} short of a threshold at the end of a {window:.3g} ns window"
                    need = max(need, 2 * window)
            if why:
                window = max(1.5 * window, need)
                continue
            # resolved: every output edge spans at least n_edge steps between its slew thresholds
            edges = [e for ed in (up, down) for e in ed.outputs.values() if e]
            coarse = [e for e in edges if measure.largest_step(w["time"], e[3], e[4]) * 1e9 > e[1] / n_edge]
            if not coarse:
                return up, down
            why = f"a {coarse[0][1] * 1e3:.1f} ps edge spans fewer than {n_edge:g} steps of {step_ps:.3g} ps"
            step_ps = min(e[1] for e in edges) * 1e3 / n_edge / 1.25
        raise RuntimeError(f"{self.s.run}: {self.name} {pin} edge not measured within "
                           f"{int(self.r['verify.reruns'])} reruns: {why}")

    def release(self, out: str, level: int, load_pf: float, window: float, step_ps: float) -> float:
        """A tie cell's output `out` (which sits at `level`) held at the other rail through a
        switch, then let go: the 20-80 % transition (ns) with which the cell pulls it back,
        under `load_pf` (accuracy rules as toggle())."""
        n, V = self.node[out], self.c.vdd
        self.load(out, load_pf)
        a, b = (0.2, 0.8) if level else (0.8, 0.2)
        t_on, t_off = 0.05, 0.5                    # switch closed from t_on, opened at t_off (ns)
        for _ in range(int(self.r["verify.reruns"]) + 1):
            stop = t_off + window
            self.s.cmd(f"alter @vf_{n}[pulse] = [ {level * V:.6g} {(1 - level) * V:.6g} {t_on:g}n 0.05n 0.05n "
                       f"{stop:.9g}n 0 ]")
            self.s.cmd(f"alter @vk_{n}[pulse] = [ 0 {V:.6g} {t_on:g}n 1p 1p {t_off - t_on:.9g}n 0 ]")
            w = self.s.tran(step_ps, stop, ["time", f"v({n})"])
            self.runs += 1
            t, v = w["time"], w[f"v({n})"]
            T0, T1 = (t_off + 0.002) * 1e-9, stop * 1e-9
            ta = measure.last_crossing(t, v, a * V, bool(level), T0, T1)
            tb = measure.last_crossing(t, v, b * V, bool(level), T0, T1)
            end = measure.value_at(t, v, T1) / V
            if None in (ta, tb) or abs(end - level) > self.r["verify.settle"]:
                window *= 2
                continue
            tr = (tb - ta) * 1e9 * self.thr.derate
            if measure.largest_step(t, min(ta, tb), max(ta, tb)) * 1e9 > tr / self.r["verify.steps_per_edge"]:
                step_ps = tr * 1e3 / self.r["verify.steps_per_edge"] / 1.25
                continue
            self.s.cmd(f"alter @vk_{n}[pulse] = [ 0 0 0 1p 1p 1n 2n ]")
            return tr
        raise RuntimeError(f"{self.s.run}: {self.name} {out}: release not measured within "
                           f"{int(self.r['verify.reruns'])} reruns")

    def _edge(self, w, pin, rising, a, b) -> Edge:
        """Measurements of the input edge that starts at a (ns) and whose window ends at b."""
        t = w["time"]
        V, th = self.c.vdd, self.thr
        A, B = a * 1e-9, b * 1e-9
        vin = w[f"v({self.node[pin]})"]
        lin = (th.delay_in_rise if rising else th.delay_in_fall) * V
        tin = measure.crossing(t, vin, lin, rising, A, B)
        outs, short = {}, []
        for o in self.outputs:
            v = w[f"v({self.node[o]})"]
            start, end = measure.value_at(t, v, A), measure.value_at(t, v, B)
            if abs(end - start) < 0.5 * V:
                outs[o] = None
                continue
            up = end > start
            lo, hi = (th.slew_lo_rise, th.slew_hi_rise) if up else (th.slew_lo_fall, th.slew_hi_fall)
            lvl = (th.delay_out_rise if up else th.delay_out_fall) * V
            tout = measure.last_crossing(t, v, lvl, up, A, B)
            ta = measure.last_crossing(t, v, (lo if up else hi) * V, up, A, B)
            tb = measure.last_crossing(t, v, (hi if up else lo) * V, up, A, B)
            if None in (tin, tout, ta, tb):
                short.append(o)           # still moving at the window's end: toggle() lengthens it
                outs[o] = None
                continue
            tr = (tb - ta) * th.derate
            outs[o] = ((tout - tin) * 1e9, tr * 1e9, up, min(ta, tb), max(ta, tb))
        e = -sum(measure.integral(t, w[f"i(v{n})"], A, B) for n in SUPPLIES.values()) * V * 1e12
        q = measure.integral(t, w[f"i(v{self.node[pin]})"], A, B) * 1e12
        return Edge(outs, e, q, tuple(short))


@dataclass(frozen=True)
class Units:
    """SI value of one Liberty unit: time (s), capacitance (F), leakage power (W), energy (J)."""
    time: float
    cap: float
    leak: float
    energy: float


_SI = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3}


def _unit(text: str, base: str, path, line) -> float:
    m = re.fullmatch(rf"\s*([\d.]+)\s*([fpnumk]?){base}\s*", text or "", re.I)
    if not m:
        raise InputError(path, line, f"unit {text!r} is not a number and a {base} unit")
    return float(m[1]) * _SI[m[2].lower()]


def library_setup(lib) -> tuple[Thresholds, Units]:
    """Thresholds and units stated by the Liberty's library group (every one required)."""
    def need(name):
        v = lib.attr(name)
        if v is None:
            raise InputError(lib.path, lib.line, f"library has no {name}")
        try:
            return float(v)
        except ValueError:
            raise InputError(lib.path, lib.attr_lines.get(name, lib.line), f"{name} {v!r} is not a number")
    pct = {k: need(k) / 100 for k in (
        "input_threshold_pct_rise", "input_threshold_pct_fall", "output_threshold_pct_rise",
        "output_threshold_pct_fall", "slew_lower_threshold_pct_rise", "slew_upper_threshold_pct_rise",
        "slew_lower_threshold_pct_fall", "slew_upper_threshold_pct_fall")}
    thr = Thresholds(pct["input_threshold_pct_rise"], pct["input_threshold_pct_fall"],
                     pct["output_threshold_pct_rise"], pct["output_threshold_pct_fall"],
                     pct["slew_lower_threshold_pct_rise"], pct["slew_upper_threshold_pct_rise"],
                     pct["slew_lower_threshold_pct_fall"], pct["slew_upper_threshold_pct_fall"],
                     need("slew_derate_from_library"))
    cl = lib.cattrs.get("capacitive_load_unit")
    if not cl or len(cl[0]) != 2:
        raise InputError(lib.path, lib.line, "library has no capacitive_load_unit (n, unit)")
    cap = float(cl[0][0]) * _unit("1" + cl[0][1].replace("pf", "pF").replace("ff", "fF"), "F", lib.path, lib.line)
    volt = _unit(lib.attr("voltage_unit", ""), "V", lib.path, lib.attr_lines.get("voltage_unit", lib.line))
    t = _unit(lib.attr("time_unit", ""), "s", lib.path, lib.attr_lines.get("time_unit", lib.line))
    leak = _unit(lib.attr("leakage_power_unit", ""), "W", lib.path, lib.attr_lines.get("leakage_power_unit", lib.line))
    return thr, Units(t, cap, leak, cap * volt * volt)
