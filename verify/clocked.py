"""The clocked cell's bench (for verify/dynamic.py): SLOTS copies of the extracted cell in one
ngspice session, the stimuli of its arcs, constraints and leakage states as items laid out on
PWL sources, and the runner that packs items into transients, measures them on the waveforms
and repeats what the accuracy rules reject (see verify/dynamic.py for what each item is)."""
from __future__ import annotations

import bisect
import os
from pathlib import Path

from umcheck import rules as rules_mod
from umcheck.errors import InputError

from . import measure as M
from .bench import Corner
from .extract import ports
from .spice import Session, model_lines

CLK, CLKB = "CLK", "CLKB"
SLOTS = 8                   # DUT copies in the deck (each transient simulates all of them)
T0 = 20e-12                 # the first ramp starts no earlier (s)
TMAX = 50e-12               # largest transient step outside refined windows (s)
GAP = 0.1e-9                # quiet time between a clock ramp and a data edge (s)
LTE = ".option klu chgtol=1e-18 trtol=1"
RELTOL = 1e-3               # ngspice's default; the constraint stimuli use CONS_RELTOL
CONS_RELTOL = 1e-4          # pass-1 / clean-0 compare Y's fall with 1.1 x a reference that can be
                            # ~20 ps (slow clocks): the ratio must be right to ~1e-4
BP_STEPS = 4                # steps ngspice takes per breakpoint gap (restart at 1/10, doubling)


def _w0(c_f: float) -> float:
    """First window after a ramp for a load of c_f farads (doubled when Y has not settled)."""
    return 0.3e-9 + 2.0e4 * c_f


def sci(x: float) -> str:
    return f"{x:.6e}"



# ---- the cell's pins -------------------------------------------------------------------------

class Pins:
    def __init__(self, cell):
        ps = cell.sub("pin")
        names = [p.name for p in ps]
        for need in (CLK, CLKB):
            p = next((x for x in ps if x.name == need), None)
            if p is None or p.attr("clock") != "true":
                raise InputError(cell.path, cell.line, f"{cell.name}: clocked cell without clock pin {need} "
                                 "(the bench knows the pair CLK/CLKB, evaluate = CLK high)")
        self.clocks = [CLK, CLKB]
        self.data = [p.name for p in ps if p.attr("direction") == "input" and p.name not in self.clocks]
        outs = [p.name for p in ps if p.attr("direction") == "output"]
        if len(outs) != 1 or not self.data:
            raise InputError(cell.path, cell.line, f"{cell.name}: want one output and data inputs, "
                             f"found outputs {outs} and inputs {self.data}")
        self.out = outs[0]
        self.all = names
        self.group = {p.name: p for p in ps}


# ---- the deck: SLOTS copies of the cell --------------------------------------------------------

def _pwl(pts) -> str:
    return "[ " + " ".join(f"{t:.10e} {v:.6g}" for t, v in pts) + " ]"


class Pool:
    """ngspice on SLOTS copies of the cell; sources changed with alter; one transient at a time."""

    def __init__(self, cellname, netlist: Path, corner: Corner, run: Path, pins: Pins, n=SLOTS):
        have = ports(netlist, cellname)
        sup = {"VPWR": "p", "VPB": "b"}
        need = [p for p in [*pins.data, CLK, CLKB, pins.out, *sup, "VGND", "VNB"] if p not in have]
        if need:
            raise InputError(netlist, 0, f"extracted {cellname} has no port(s) {', '.join(need)}")
        unknown = [p for p in have if p not in [*pins.data, CLK, CLKB, pins.out, *sup, "VGND", "VNB"]]
        if unknown:
            raise InputError(netlist, 0, f"extracted {cellname} has port(s) the bench does not know: {unknown}")
        V = corner.vdd
        self.V, self.n, self.pins = V, n, pins
        deck = [f"* independent bench: {cellname} (clocked) at {corner.name}", LTE,
                *model_lines(corner.process), f".include {Path(netlist).resolve()}",
                ".option scale=1e-6", f".temp {corner.temp:g}"]
        self.src = {}
        for k in range(n):
            node = {"VPWR": f"p{k}", "VPB": f"b{k}", "VGND": "0", "VNB": "0", CLK: f"c{k}", CLKB: f"cb{k}",
                    pins.out: f"y{k}"}
            node.update({p: f"a{k}_{p.lower()}" for p in pins.data})
            deck += [f"Vp{k} p{k} 0 {V:g}", f"Vb{k} b{k} 0 {V:g}"]
            for p in [CLK, CLKB, *pins.data]:
                deck.append(f"V{node[p]} {node[p]} 0 PWL(0 0 1 0)")
                self.src[(k, p)] = None
            deck.append(f"Cl{k} y{k} 0 1e-15")
            deck.append(f"X{k} " + " ".join(node[p] for p in have) + f" {cellname}")
        deck += ["Vbp bp 0 PWL(0 0 1 0)", "Rbp bp 0 1k"]
        self.load = {k: None for k in range(n)}
        self.bp = None
        self.reltol = RELTOL
        self.s = Session(deck, run)
        self.runs = 0
        self.reruns = 0
        self.steps = 0          # transient points x slots (the cost)

    def node(self, k, p):
        return {CLK: f"c{k}", CLKB: f"cb{k}"}.get(p, f"a{k}_{p.lower()}")

    def set(self, k, waves: dict, load: float):
        """Slot k: waves {pin: PWL points (s, V)} for every signal input; load on Y (F)."""
        cmds = []
        for p in [CLK, CLKB, *self.pins.data]:
            text = _pwl(waves[p])
            if self.src[(k, p)] != text:
                cmds.append(f"alter @v{self.node(k, p)}[pwl] = {text}")
                self.src[(k, p)] = text
        if self.load[k] != load:
            cmds.append(f"alter cl{k} = {load:.9g}")
            self.load[k] = load
        if cmds:
            self.s.cmd("\n".join(cmds))

    def idle(self, k):
        V = self.V
        w = {CLK: [(0, 0), (1, 0)], CLKB: [(0, V), (1, V)]}
        w.update({p: [(0, V), (1, V)] for p in self.pins.data})
        self.set(k, w, self.load[k] if self.load[k] is not None else 1e-15)

    def breakpoints(self, windows, stop):
        """Breakpoints of the spare source Vbp every g inside each window (a, b, g): ngspice
        restarts its step after a breakpoint and takes about BP_STEPS steps per gap."""
        pts = []
        for a, b, g in windows:
            t = max(a, 1e-13)
            while t < min(b, stop):
                pts.append(t)
                t += g
        pts.sort()
        keep = [0.0]
        for t in pts:
            if t - keep[-1] > 0.2e-12:
                keep.append(t)
        text = _pwl([(t, 0) for t in keep] + [(max(keep[-1], stop) + 1e-9, 0)])
        if text != self.bp:
            self.s.cmd(f"alter @vbp[pwl] = {text}")
            self.bp = text

    def tran(self, tmax: float, stop: float, vectors: list[str], reltol=RELTOL) -> dict:
        if reltol != self.reltol:
            self.s.cmd(f"option reltol={reltol:g}")
            self.reltol = reltol
        w = self.s.tran(tmax * 1e12, stop * 1e9, vectors)
        self.runs += 1
        self.steps += len(w["time"]) * self.n
        return w

    def cpu(self) -> float:
        """CPU seconds of the ngspice process so far."""
        try:
            f = Path(f"/proc/{self.s.p.pid}/stat").read_text().rsplit(")", 1)[1].split()
            return (int(f[11]) + int(f[12])) / os.sysconf("SC_CLK_TCK")
        except (OSError, ValueError, IndexError):
            return 0.0

    def close(self):
        self.s.close()


# ---- stimuli -----------------------------------------------------------------------------------

def _rise(t_x, ramp, x, V):
    """A rising ramp 0 -> V crossing x*V at t_x: its two corners."""
    return [(t_x - x * ramp, 0.0), (t_x + (1 - x) * ramp, V)]


def _fall(t_x, ramp, x, V):
    """A falling ramp V -> 0 crossing x*V at t_x."""
    return [(t_x - (1 - x) * ramp, V), (t_x + x * ramp, 0.0)]


class Clock:
    """The clock pair of one slew: ramps and the lead / tail of its edge around the instant at
    which CLK and CLKB cross their delay thresholds."""

    def __init__(self, thr, slew, V):
        self.up, self.dn = thr.ramp(slew, True), thr.ramp(slew, False)
        self.xr, self.xf, self.V = thr.delay_in_rise, thr.delay_in_fall, V
        self.lead = max(self.xr * self.up, (1 - self.xf) * self.dn)
        self.tail = max((1 - self.xr) * self.up, self.xf * self.dn)

    def waves(self, te, tp=None):
        V = self.V
        ck = [(0, 0.0)] + _rise(te, self.up, self.xr, V)
        cb = [(0, V)] + _fall(te, self.dn, self.xf, V)
        if tp is not None:
            ck += _fall(tp, self.dn, self.xf, V)
            cb += _rise(tp, self.up, self.xr, V)
        return ck, cb


class Item:
    """One stimulus on one slot: layout(anchor) places it, measure(w, k) reads its waveforms."""
    kind = ""
    reltol = RELTOL

    def __init__(self, key, family):
        self.key, self.family = key, family
        self.result = None

    def lead(self) -> float:
        raise NotImplementedError

    def vectors(self, k) -> list[str]:
        return [f"v(y{k})", f"i(vp{k})", f"i(vb{k})"]

    def grow(self, what):
        setattr(self, what, getattr(self, what) * 2)


def _energy(w, k, a, b, V):
    t = w["time"]
    return -(M.integral(t, w[f"i(vp{k})"], a, b) + M.integral(t, w[f"i(vb{k})"], a, b)) * V


def _charge(w, k, name, a, b):
    """Charge delivered into the pin by its source over [a, b] (C)."""
    return -M.integral(w["time"], w[name], a, b)


def _edge(t, y, V, thr, a, b, t_in):
    """Y's switching in [a, b] measured from t_in: None when Y moves less than half the supply."""
    y0, y1 = M.value_at(t, y, a), M.value_at(t, y, b)
    if abs(y1 - y0) < 0.5 * V:
        return None
    up = y1 > y0
    lo, hi = (thr.slew_lo_rise, thr.slew_hi_rise) if up else (thr.slew_lo_fall, thr.slew_hi_fall)
    tx = M.last_crossing(t, y, (thr.delay_out_rise if up else thr.delay_out_fall) * V, up, a, b)
    ta = M.last_crossing(t, y, (lo if up else hi) * V, up, a, b)
    tb = M.last_crossing(t, y, (hi if up else lo) * V, up, a, b)
    if None in (tx, ta, tb):
        return {"rising": up, "why": "a threshold of Y was not crossed"}
    return {"rising": up, "delay": tx - t_in, "trans": abs(tb - ta) * thr.derate, "ta": min(ta, tb),
            "tb": max(ta, tb)}


def _settled(t, y, V, at, settle):
    x = M.value_at(t, y, at) / V
    return min(abs(x), abs(1 - x)) <= settle


class ClockItem(Item):
    """One evaluate + precharge cycle with the data vector `lows` (pins low; () = quiet).  The
    data inputs are high through precharge; the low ones fall with the ramp `drop` (0-100 %),
    reaching 0 V as the clock pair's evaluate ramps start (not earlier: an input low in
    precharge is not a legal stimulus), and rise again with the ramp `ret`, crossing their delay
    threshold at the precharge instant."""
    kind = "clk"

    def __init__(self, clock: Clock, slew, load, lows, drop, ret, pins, thr, V):
        key = f"clk|{sci(slew)}|{sci(load)}|{'.'.join(lows)}"
        super().__init__(key, ("clk", sci(slew), sci(load)))
        self.ck, self.slew, self.load, self.lows = clock, slew, load, tuple(lows)
        self.df, self.rf = drop, ret
        self.pins, self.thr, self.V = pins, thr, V
        self.we = self.wp = _w0(load)

    def lead(self):
        return T0 + self.ck.lead + (self.df if self.lows else 0.0)

    def layout(self, anchor):
        ck = self.ck
        self.te = anchor
        self.ev0 = self.te - ck.lead                    # the clock pair's evaluate ramps start
        self.low0 = self.ev0                            # the low inputs are at 0 V from here
        self.pre0 = self.te + ck.tail + self.we
        self.tp = self.pre0 + ck.lead
        self.stop = self.tp + ck.tail + self.wp
        c, cb = ck.waves(self.te, self.tp)
        V = self.V
        w = {CLK: c, CLKB: cb}
        for p in self.pins.data:
            w[p] = ([(0, V), (self.low0 - self.df, V), (self.low0, 0.0)] +
                    _rise(self.tp, self.rf, self.thr.delay_in_rise, V)) if p in self.lows else [(0, V), (1, V)]
        return w

    def anchors(self):
        return {"te": self.te, "tp": self.tp}

    def vectors(self, k):
        v = super().vectors(k)
        return v + ([f"i(vc{k})", f"i(vcb{k})"] if not self.lows else [])

    def measure(self, w, k, r):
        t, y, V, thr = w["time"], w[f"v(y{k})"], self.V, self.thr
        res = {"y_pre": M.value_at(t, y, self.ev0) / V, "y_eval_end": M.value_at(t, y, self.pre0) / V,
               "y_pre_min": M.extreme(t, y, 0.0, self.ev0, True) / V,
               "y_end": M.value_at(t, y, self.stop) / V,
               "e_eval": _energy(w, k, self.ev0, self.pre0, V), "e_pre": _energy(w, k, self.pre0, self.stop, V),
               "ev": _edge(t, y, V, thr, self.ev0, self.pre0, self.te),
               "pr": _edge(t, y, V, thr, self.pre0, self.stop, self.tp)}
        if not self.lows:
            for p, n in ((CLK, f"i(vc{k})"), (CLKB, f"i(vcb{k})")):
                res[f"q_{p}_eval"] = _charge(w, k, n, self.ev0, self.pre0)
                res[f"q_{p}_pre"] = _charge(w, k, n, self.pre0, self.stop)
        edges = [(n, res[e]) for n, e in (("te", "ev"), ("tp", "pr")) if res[e] and "ta" in res[e]]
        grow = [a for a, at in (("we", self.pre0), ("wp", self.stop)) if not _settled(t, y, V, at, r["verify.settle"])]
        return res, edges, grow


class DataItem(Item):
    """Evaluate running (all inputs high); `pin` falls (Y falls), then rises again in the same
    evaluate (rise_in 'eval': Y must stay low) or with the next precharge edge ('pre': the pin
    capacitance; its threshold at the clock pair's instant)."""
    kind = "data"

    def __init__(self, clock: Clock, pin, slew, load, rise_in, pins, thr, V):
        key = f"data|{pin}|{sci(slew)}|{sci(load)}|{sci(clock.up)}|{rise_in}"
        super().__init__(key, ("data", sci(slew), sci(load), rise_in))
        self.ck, self.pin, self.slew, self.load, self.rise_in = clock, pin, slew, load, rise_in
        self.pins, self.thr, self.V = pins, thr, V
        self.rf, self.rr = thr.ramp(slew, False), thr.ramp(slew, True)
        self.w1 = self.w2 = _w0(load)

    def lead(self):
        return T0 + self.ck.lead

    def layout(self, anchor):
        ck, thr, V = self.ck, self.thr, self.V
        self.te = anchor
        self.ev0 = self.te - ck.lead
        self.fa0 = self.te + ck.tail + GAP                     # the pin's fall starts
        self.ta = self.fa0 + (1 - thr.delay_in_fall) * self.rf  # its threshold instant
        self.fa1 = self.fa0 + self.rf + self.w1                 # the fall window ends
        if self.rise_in == "eval":          # rises again in the same evaluate; no precharge
            self.ra0 = self.fa1
            self.tr = self.ra0 + thr.delay_in_rise * self.rr
            self.ra1 = self.ra0 + self.rr + self.w2
            self.tp = None
            self.stop = self.ra1
        else:                               # rises with the next precharge edge
            self.pre0 = self.fa1
            self.tp = self.pre0 + ck.lead
            self.tr = self.tp
            self.ra0 = min(self.pre0, self.tr - thr.delay_in_rise * self.rr)
            self.ra1 = max(self.tp + ck.tail, self.tr + (1 - thr.delay_in_rise) * self.rr) + self.w2
            self.stop = self.ra1
        c, cb = ck.waves(self.te, self.tp)
        w = {CLK: c, CLKB: cb}
        for p in self.pins.data:
            w[p] = [(0, V), (1, V)]
        w[self.pin] = [(0, V)] + _fall(self.ta, self.rf, thr.delay_in_fall, V) + \
            _rise(self.tr, self.rr, thr.delay_in_rise, V)
        return w

    def anchors(self):
        return {"ta": self.ta}

    def vectors(self, k):
        return super().vectors(k) + [f"i(v{self.pin_node(k)})"]

    def pin_node(self, k):
        return f"a{k}_{self.pin.lower()}"

    def measure(self, w, k, r):
        t, y, V, thr = w["time"], w[f"v(y{k})"], self.V, self.thr
        n = f"i(v{self.pin_node(k)})"
        res = {"fall": _edge(t, y, V, thr, self.fa0, self.fa1, self.ta),
               "e_fall": _energy(w, k, self.fa0, self.fa1, V),
               "q_fall": _charge(w, k, n, self.fa0, self.fa1),
               "q_rise": _charge(w, k, n, self.ra0, self.ra1),
               "y_before": M.value_at(t, y, self.fa0) / V,
               "y_rise_max": M.extreme(t, y, self.ra0, self.ra1, False) / V,
               "y_rise_start": M.value_at(t, y, self.ra0) / V}
        edges = [("ta", res["fall"])] if res["fall"] and "ta" in res["fall"] else []
        s = r["verify.settle"]
        grow = [a for a, at in (("w1", self.fa1), ("w2", self.ra1)) if not _settled(t, y, V, at, s)]
        return res, edges, grow


class ConsItem(Item):
    """A_k low from the start of precharge, rising at offset `o_fs` (fs) from the evaluate edge;
    o_fs None: never rising (the reference delay)."""
    kind = "cons"
    reltol = CONS_RELTOL

    def __init__(self, clock: Clock, pin, sc, sa, load, o_fs, pins, thr, V):
        # the reference (never rising) does not depend on the data slew
        key = f"cons|{pin}|{sci(sc)}|{'-' if o_fs is None else sci(sa)}|{sci(load)}|{'ref' if o_fs is None else o_fs}"
        super().__init__(key, ("cons", sci(sc), sci(load)))
        self.ck, self.pin, self.sc, self.sa, self.load, self.o_fs = clock, pin, sc, sa, load, o_fs
        self.o = None if o_fs is None else o_fs * 1e-15
        self.pins, self.thr, self.V = pins, thr, V
        self.ra = thr.ramp(sa, True)
        self.wc = _w0(load)

    def lead(self):
        if self.o is None:
            return T0 + self.ck.lead
        return T0 + max(self.ck.lead, self.thr.delay_in_rise * self.ra - self.o)

    def layout(self, anchor):
        V, thr = self.V, self.thr
        self.te = anchor
        c, cb = self.ck.waves(self.te)
        w = {CLK: c, CLKB: cb}
        for p in self.pins.data:
            w[p] = [(0, V), (1, V)]
        end = self.te + self.ck.tail
        if self.o is None:
            w[self.pin] = [(0, 0.0), (1, 0.0)]
        else:
            w[self.pin] = [(0, 0.0)] + _rise(self.te + self.o, self.ra, thr.delay_in_rise, V)
            end = max(end, self.te + self.o + (1 - thr.delay_in_rise) * self.ra)
        self.stop = end + self.wc
        return w

    def anchors(self):
        return {"te": self.te}

    def measure(self, w, k, r):
        t, y, V, thr = w["time"], w[f"v(y{k})"], self.V, self.thr
        # Y's first fall through its delay threshold from the start of the clock ramps (with a
        # slow clock it can come before the clock's own threshold instant: a negative delay)
        tf = M.crossing(t, y, thr.delay_out_fall * V, False, self.te - self.ck.lead, self.stop)
        res = {"ymin": M.extreme(t, y, self.te, self.stop, True) / V, "yend": M.value_at(t, y, self.stop) / V,
               "tf": None if tf is None else tf - self.te}
        e = _edge(t, y, V, thr, self.te - self.ck.lead, self.stop, self.te)
        edges = [("te", e)] if e and "ta" in e else []
        # settled: at a rail, or (a dynamic node left half charged holds Y between the rails)
        # stopped changing over the last half of the window
        st = r["verify.settle"]
        still = abs(M.value_at(t, y, self.stop) - M.value_at(t, y, self.stop - self.wc / 2)) <= st * V
        grow = [] if (_settled(t, y, V, self.stop, st) or still) else ["wc"]
        return res, edges, grow


class LeakItem(Item):
    """A steady state: precharge or evaluate (`mode`) with the pins `lows` low, held."""
    kind = "leak"

    def __init__(self, clock: Clock, mode, lows, pins, thr, V):
        key = f"leak|{mode}|{'.'.join(lows)}"
        super().__init__(key, ("leak",))
        self.ck, self.mode, self.lows, self.pins, self.thr, self.V = clock, mode, tuple(lows), pins, thr, V
        self.hold = rules_mod.load()["verify.leak_hold"] * 1e-9

    def lead(self):
        return T0 + self.ck.lead

    def layout(self, anchor):
        V, thr = self.V, self.thr
        w = {p: [(0, V), (1, V)] for p in self.pins.data}
        end = anchor
        if self.mode == "eval":
            c, cb = self.ck.waves(anchor)
            end = anchor + self.ck.tail
            for p in self.lows:          # legal: the low inputs fall in evaluate
                tx = end + GAP
                w[p] = [(0, V)] + _fall(tx, self.ck.dn, thr.delay_in_fall, V)
                end = max(end, tx + self.ck.dn)
        else:
            c, cb = [(0, 0.0), (1, 0.0)], [(0, V), (1, V)]
            for p in self.lows:          # precharge with a low input: held low from the start
                w[p] = [(0, 0.0), (1, 0.0)]
        w[CLK], w[CLKB] = c, cb
        self.h0 = end + 0.5e-9
        self.stop = self.h0 + 1.05 * self.hold       # the tenths end before the last step
        return w

    def anchors(self):
        return {}

    def measure(self, w, k, r):
        t, y, V, H = w["time"], w[f"v(y{k})"], self.V, self.hold
        def p(a, b):
            return _energy(w, k, self.h0 + a * H, self.h0 + b * H, V) / ((b - a) * H)
        p9, p10 = p(0.8, 0.9), p(0.9, 1.0)
        ok = abs(p10 - p9) <= r["verify.leak_agree"] * abs(p10)
        res = {"power": p10, "before": p9, "hold": H, "settled": ok, "y": M.value_at(t, y, self.h0 + H) / V}
        return res, [], ([] if ok else ["hold"])


# ---- running items in transients -------------------------------------------------------------

class Runner:
    """Items in transients of SLOTS: a stimulus measured before (`cache`, by key) is not simulated
    again; the deck is started at the first transient (`new_pool`); step windows learned per
    family; reruns by count."""

    def __init__(self, new_pool, r, cache: dict):
        self.new_pool, self.r, self.cache = new_pool, r, cache
        self._pool = None
        self.mem: dict[tuple, list] = {}

    @property
    def pool(self) -> Pool:
        if self._pool is None:
            self._pool = self.new_pool()
        return self._pool

    def run(self, items: list[Item]):
        seen = set()
        for x in items:
            if x.result is None and x.key in self.cache:
                x.result = self.cache[x.key]
        items = [x for x in items if x.result is None and not (x.key in seen or seen.add(x.key))]
        for i in range(0, len(items), SLOTS):
            self._batch(items[i:i + SLOTS])

    def _batch(self, items):
        pool, r = self.pool, self.r
        n_edge = r["verify.steps_per_edge"]
        why, last, probs = "", None, {}
        for attempt in range(int(r["verify.reruns"]) + 1):
            anchor = max(x.lead() for x in items)
            waves = [x.layout(anchor) for x in items]
            stop = max(x.stop for x in items) + 1e-12
            wins = []
            for x in items:
                for name, at in x.anchors().items():
                    wins += [(at + a, at + b, h) for a, b, h in self.mem.get((x.family, name), [])]
            pool.breakpoints(wins, stop)
            for k in range(pool.n):
                if k < len(items):
                    pool.set(k, waves[k], items[k].load if hasattr(items[k], "load") else 1e-15)
                else:
                    pool.idle(k)
            leak = any(x.kind == "leak" for x in items)
            tmax = max(x.hold for x in items if x.kind == "leak") / 100 if leak else TMAX
            vecs = ["time"] + [v for k, x in enumerate(items) for v in x.vectors(k)]
            try:
                w = pool.tran(tmax, stop, vecs, min(x.reltol for x in items))
            except RuntimeError as e:
                why, last = f"transient failed: {str(e)[-160:]}", None
                break
            t = w["time"]
            out, probs = [], {}
            for k, x in enumerate(items):
                res, edges, grow = x.measure(w, k, r)
                for name, e in edges:
                    span = e["tb"] - e["ta"]
                    steps = bisect.bisect_left(t, e["tb"]) - bisect.bisect_right(t, e["ta"]) + 1
                    if steps < n_edge:
                        at = x.anchors()[name]
                        self.mem.setdefault((x.family, name), []).append(
                            (e["ta"] - at - 0.1 * span, e["tb"] - at + 0.1 * span, BP_STEPS * span / (1.25 * n_edge)))
                        probs.setdefault(k, f"a {span * 1e12:.1f} ps edge of Y spans {steps} steps, "
                                            f"fewer than {n_edge:g}")
                for g in grow:
                    x.grow(g)
                    probs.setdefault(k, f"Y has not settled at the end of a window "
                                        f"({g} {getattr(x, g) / 2 * 1e9:.3g} ns)")
                out.append(res)
            last = out
            if not probs:
                break
            pool.reruns += 1
        # out of reruns: a stimulus that still misses a rule is reported not measured (a leakage
        # state keeps its last, unsettled, reading, which the comparison reports as such)
        for k, x in enumerate(items):
            if last is None:
                x.result = {"why": why}
            elif k in probs:
                x.result = dict(last[k], why=probs[k]) if x.kind == "leak" else {"why": probs[k]}
            else:
                x.result = last[k]


