"""The clocked dynamic cell (umc_pdl_and8: clock pair CLK/CLKB, data A0..A7, output Y)
re-simulated against its Liberty; the timing model it is judged by: docs/dynamic_liberty.md.

  measure_cell()  every simulation the cell's Liberty asks for -> a plain dict keyed by stimulus
                  (a cache of an earlier call is reused where the stimulus is the same)
  compare_cell()  the Liberty's entries against those results -> one Check per comparison
  check_cell()    both

The deck (one ngspice session per call, verify.spice): SLOTS copies of the extracted cell, each
with its own VPWR and VPB sources (energy = both), its own PWL sources on CLK, CLKB and every data
pin (changed with `alter` between transients) and its own load on Y; the corner's models
(verify.spice.model_lines).  A transient runs up to SLOTS stimuli; every measurement is made in Python on the
waveforms (verify.measure).  Stimuli (the Liberty's thresholds, slew derate and units):
  * clock pair: CLK and CLKB complementary ramps of the point's slew whose delay thresholds are
    crossed at one instant (a CLKB arc is measured from CLKB's crossing, the same instant);
    evaluate = CLK rising / CLKB falling, precharge = CLK falling / CLKB rising;
  * clock arc: one evaluate + precharge cycle; the data vector is the set of inputs low at the
    evaluate edge: every input high through precharge, the low ones falling with the clock
    table's smallest slew so that they reach 0 V as the clock ramps start (no input is low in
    precharge: docs/dynamic_liberty.md "The clock-arc stimulus"), returning high at the
    precharge instant with that slew.  All 255 vectors at the full point (the middle point of
    the clock tables); at the other points the a-priori vectors (each input low alone; the
    first and the last k inputs low for every k) and the full point's worst vector per table
    kind and direction; a quiet cycle (every input high) at each point: the arc energies are
    minus its energy and 1/2 C VDD^2;
  * data arc: evaluate running (middle clock slew, every input high), A_k falls (Y falls), then
    rises again in the same evaluate (Y must not rise: the measured sense); for the pin
    capacitance A_k rises instead with the next precharge (threshold at the clock instant) at
    the middle slew and smallest load;
  * constraint: A_k low from the start of precharge, rising at offset o = (A_k threshold) -
    (clock threshold), load the middle of Y's table; pass-1 / clean-0 exactly as the docs define
    them (rows char.dyn_droop, sim.high_min, sim.low_max, char.dyn_pushout; Y's fall searched
    from the start of the clock ramps: with a slow clock it may precede the clock's threshold).
    The interior point: each pin's setup and hold boundary bisected to char.dyn_resolution (the
    passing end kept), the Liberty against the worst pin.  The other points: bracketed at the
    Liberty value L with d = verify.constraint_steps x char.dyn_resolution (every pin on the
    safe side of L+d, some pin not at L-d); a failed bracket decides, a search gives the value;
  * leakage: the `when` state reached by a transient (inputs fall in evaluate), held; VPWR+VPB
    power of the last tenth of the hold against the tenth before, the hold doubled (from
    verify.leak_hold, at most verify.reruns times) until they agree within verify.leak_agree.
Accuracy by count (verify.steps_per_edge, verify.settle, verify.reruns): every measured Y edge
spans that many steps between its slew thresholds (else that transient is repeated with
breakpoints of a spare PWL source forcing steps there), Y is within verify.settle of a rail at
the end of each window (constraint stimuli: or has stopped changing by more than that over the
second half of the window -- a half-charged dynamic node holds Y between the rails, which is a
result, not a window too short), else the window is doubled.  The simulator's own step control
is made to work at this charge scale (chgtol 1e-18 C, trtol 1; reltol 1e-4 for the constraint
stimuli, whose pass/fail compares two delays to 1e-4); the largest step elsewhere is TMAX.

What the Liberty must hold: a group without `when` the WORST over its sensitizing vectors (the
clock arcs: every vector with an input low that makes Y move at the edge; [side_vectors] tests
at the full point that the a-priori vectors simulated elsewhere would have found that worst), a
constraint the worst over every data pin, a pin capacitance the pin's own charge, a table kind
only for the direction Y is measured to move, a function that is Y at the end of evaluate.

Held inputs are driven by their own sources, not tied to the cell's supply, so their coupling
charge is not the cell's energy.
"""
from __future__ import annotations

import itertools
import math
import statistics
from pathlib import Path

from umcheck.errors import InputError

from . import liberty as L
from .bench import Corner, library_setup
from .checks import Check, compare
from .clocked import (CLK, CLKB, Clock, ClockItem, ConsItem, DataItem, Item, LeakItem, Pins, Pool,
                      Runner, sci)


# ---- what the Liberty asks for ------------------------------------------------------------------

def axes(group, lib, want=("input_net_transition", "total_output_net_capacitance")):
    """(index of slew values, index of load values) of a 2-D table whose template variables are
    `want` in either order; None when they are not."""
    t = L.table(group, lib)
    temp = next((g for g in lib.groups if g.kind in ("lu_table_template", "power_lut_template")
                 and group.args and g.name == group.args[0]), None)
    v1 = (temp.attr("variable_1") if temp else None) or want[0]
    v2 = (temp.attr("variable_2") if temp else None) or want[1]
    alias = {"input_transition_time": "input_net_transition"}
    v1, v2 = alias.get(v1, v1), alias.get(v2, v2)
    if (v1, v2) == want:
        return t, False
    if (v2, v1) == want:
        return t, True
    return None, None


def points2(n, m) -> list[tuple[int, int]]:
    if n < 3 or m < 3:
        return sorted({(n // 2, m // 2), (n // 2, m - 1)})
    return sorted({(1, 1), (n // 2, m // 2), (n - 2, m - 2), (n // 2, m - 1)})


def points1(n) -> list[int]:
    return sorted({0, min(1, n - 1), n // 2, max(n - 2, 0), n - 1})


def _at(t, i, j, swapped):
    """(slew, load) index values and the value of table t at point (i, j) on (slew, load) axes."""
    if swapped:
        return t.index_2[i], t.index_1[j], t.at(j, i)
    return t.index_1[i], t.index_2[j], t.at(i, j)


def _shape(t, swapped):
    n, m = len(t.index_1), len(t.index_2)
    return (m, n) if swapped else (n, m)


def _cons_axes(group, lib):
    return axes(group, lib, ("related_pin_transition", "constrained_pin_transition"))


FULL = "middle"             # the role of a clock point where every vector is simulated
# what a clock-arc table kind takes from a cycle's edge dict e (and the cycle x): the quantity whose
# worst (largest) over the vectors the Liberty must hold
QUANTITIES = {"cell": lambda x, e, ph: e["delay"], "transition": lambda x, e, ph: e["trans"],
              "power": lambda x, e, ph: x["e_eval" if ph == "ev" else "e_pre"]}


def edge_values(plan, get, s, c, vecs, phase, rising, quantity):
    """({vector: value}, [(vector, why)]) of `quantity` over the vectors at clock point (s, c)
    whose cycle makes Y move in direction `rising` at the edge `phase` ('ev' / 'pr'); the
    energy is the cycle's raw supply energy of that edge (the quiet cycle and 1/2 C VDD^2 are
    the same for every vector of the point).  get: item -> result or None."""
    fn = QUANTITIES[quantity]
    out, missing = {}, []
    for v in vecs:
        x = get(plan.clk(s, c, v))
        if x is None or "why" in x:
            missing.append((v, None if x is None else x["why"]))
            continue
        e = x[phase]
        if e and "delay" in e and e["rising"] == rising:
            out[v] = fn(x, e, phase)
    return out, missing


def worst_vectors(plan, get, s, c, vecs) -> dict:
    """{(phase, rising, quantity): the vector with the largest value} at clock point (s, c)."""
    out = {}
    for phase in ("ev", "pr"):
        for rising in (False, True):
            for q in QUANTITIES:
                vals, _ = edge_values(plan, get, s, c, vecs, phase, rising, q)
                if vals:
                    out[(phase, rising, q)] = max(vals, key=lambda v: (vals[v], -vecs.index(v)))
    return out


class Plan:
    """Every stimulus the Liberty's groups ask for, as Items (by key), and how to find them."""

    def __init__(self, lib, cell, corner: Corner, r):
        self.lib, self.cell, self.r = lib, cell, r
        self.thr, self.units = library_setup(lib)
        self.pins = Pins(cell)
        self.V = corner.vdd
        P = self.pins
        u = self.units
        self.items: dict[str, Item] = {}
        self.clock_cache = {}
        # the clock grid: Y's clock-arc tables (slews, loads); fall back to any Y table
        self.ytables = []
        for pin, g in L.timing_groups(cell):
            if pin != P.out:
                continue
            for tg in g.groups:
                if tg.kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                    t, sw = axes(tg, lib)
                    if t is not None:
                        self.ytables.append((g, tg, t, sw))
        ref = [x for x in self.ytables if x[0].attr("related_pin") in P.clocks] or self.ytables
        if not ref:
            raise InputError(cell.path, cell.line, f"{cell.name}: no timing table on {P.out} to take the grid from")
        t0, sw0 = ref[0][2], ref[0][3]
        self.slews = [x * u.time for x in (t0.index_2 if sw0 else t0.index_1)]
        self.loads = [x * u.cap for x in (t0.index_1 if sw0 else t0.index_2)]
        self.s_mid = self.slews[len(self.slews) // 2]
        self.c_mid = self.loads[len(self.loads) // 2]
        self.c_min = self.loads[0]
        # a clock-arc vector's low inputs (docs/dynamic_liberty.md): they fall with the grid's
        # smallest slew, reaching 0 V as the evaluate ramps start, and return with it at the
        # precharge instant
        self.drop = self.thr.ramp(min(self.slews), False)
        self.ret = self.thr.ramp(min(self.slews), True)

    def clock(self, slew) -> Clock:
        k = sci(slew)
        if k not in self.clock_cache:
            self.clock_cache[k] = Clock(self.thr, slew, self.V)
        return self.clock_cache[k]

    def add(self, item: Item) -> Item:
        return self.items.setdefault(item.key, item)

    def clk(self, slew, load, lows) -> Item:
        return self.add(ClockItem(self.clock(slew), slew, load, tuple(lows), self.drop, self.ret,
                                  self.pins, self.thr, self.V))

    def data(self, pin, slew, load, rise_in) -> Item:
        return self.add(DataItem(self.clock(self.s_mid), pin, slew, load, rise_in, self.pins, self.thr, self.V))

    def cons(self, pin, sc, sa, o_fs) -> Item:
        return self.add(ConsItem(self.clock(sc), pin, sc, sa, self.c_mid, o_fs, self.pins, self.thr, self.V))

    def leak(self, mode, lows) -> Item:
        return self.add(LeakItem(self.clock(min(self.slews)), mode, lows, self.pins, self.thr, self.V))

    # -- vectors (tuples of the pins held low)
    def one_low(self):
        return [(p,) for p in self.pins.data]

    def every_vector(self):
        """Every vector with at least one input low (255 for eight inputs), fewest lows first."""
        d = self.pins.data
        out = []
        for n in range(1, len(d) + 1):
            out += list(itertools.combinations(d, n))
        return out

    def a_priori(self):
        """The vectors simulated at every clock point whatever the full points found: each input
        low alone, and for every count k >= 2 of low inputs the first k and the last k inputs low
        (the count sets how fast Z charges; the ends of the bank bound the position)."""
        d = self.pins.data
        out = self.one_low()
        for k in range(2, len(d) + 1):
            for v in (tuple(d[:k]), tuple(d[-k:])):
                if v not in out:
                    out.append(v)
        return out

    def clock_points(self) -> list[tuple[float, float, str]]:
        """(slew, load, role) of the clock-arc cycles: the points of every Y table related to a
        clock pin, and the max_capacitance point.  Role FULL (the middle point of a table): every
        vector is simulated there; '' (the other points): the a-priori vectors and the worst
        vectors of the full points (side_set())."""
        P, u = self.pins, self.units
        pts = {}

        def put(t, sw):
            n, m = _shape(t, sw)
            for i, j in points2(n, m):
                s, c, _ = _at(t, i, j, sw)
                key = (s * u.time, c * u.cap)
                if (i, j) == (n // 2, m // 2) or key not in pts:
                    pts[key] = FULL if (i, j) == (n // 2, m // 2) else pts.get(key, "")
        for g, tg, t, sw in self.ytables:
            if g.attr("related_pin") in P.clocks:
                put(t, sw)
        for g, tg, t, sw in self._ypower(P.clocks):
            put(t, sw)
        cmax = self.max_cap()
        if cmax is not None:
            pts.setdefault((self.s_mid, cmax), "")
        return [(s, c, a) for (s, c), a in sorted(pts.items())]

    def full_points(self) -> list[tuple[float, float]]:
        return [(s, c) for s, c, a in self.clock_points() if a]

    def side_set(self, get, leave_out=None) -> list[tuple]:
        """The vectors of the other clock points: the a-priori ones and, per table kind and
        direction, the worst vector of each full point (get: item -> result or None), but the
        full point `leave_out` (s, c) (the test of that choice at that point)."""
        out = list(self.a_priori())
        for s, c in self.full_points():
            if (s, c) == leave_out:
                continue
            for v in worst_vectors(self, get, s, c, self.every_vector()).values():
                if v not in out:
                    out.append(v)
        return out


    def _ypower(self, related):
        out = []
        for pin, g in L.power_groups(self.cell):
            if pin != self.pins.out or g.attr("related_pin") not in related:
                continue
            for tg in g.groups:
                if tg.kind in ("rise_power", "fall_power"):
                    t, sw = axes(tg, self.lib)
                    if t is not None:
                        out.append((g, tg, t, sw))
        return out

    def data_points(self, pin) -> list[tuple[float, float]]:
        u = self.units
        pts = set()
        for g, tg, t, sw in self.ytables + self._ypower([pin]):
            if g.attr("related_pin") != pin:
                continue
            n, m = _shape(t, sw)
            for i, j in points2(n, m):
                s, c, _ = _at(t, i, j, sw)
                pts.add((s * u.time, c * u.cap))
        cmax = self.max_cap()
        if cmax is not None:
            pts.add((self.s_mid, cmax))
        return sorted(pts)

    def pincap_point(self, pin) -> tuple[float, float]:
        """(slew, load) of a data pin's capacitance: the middle slew and smallest load of its arc
        table (else of the clock grid)."""
        u = self.units
        for g, tg, t, sw in self.ytables:
            if g.attr("related_pin") == pin:
                sl = t.index_2 if sw else t.index_1
                ld = t.index_1 if sw else t.index_2
                return sl[len(sl) // 2] * u.time, ld[0] * u.cap
        return self.s_mid, self.c_min

    def max_cap(self):
        v = self.pins.group[self.pins.out].attr("max_capacitance")
        try:
            return None if v is None else float(v) * self.units.cap
        except ValueError:
            g = self.pins.group[self.pins.out]
            raise InputError(g.path, g.attr_lines.get("max_capacitance", g.line),
                             f"max_capacitance {v!r} is not a number")

    def clock_power_slews(self) -> list[float]:
        u = self.units
        out = set()
        for pin, g in L.power_groups(self.cell):
            if pin in self.pins.clocks and g.attr("related_pin") is None:
                for tg in g.groups:
                    if tg.kind in ("rise_power", "fall_power"):
                        t = L.table(tg, self.lib)
                        if not t.index_2:
                            out |= {t.index_1[i] * u.time for i in points1(len(t.index_1))}
        return sorted(out)

    # -- constraints: (kind, clock slew, data slew) -> (points index, {pin/clock: L (s)})
    def constraints(self):
        """{(kind, sc, sa): {"interior": bool, "L": {(pin, related, ttype): seconds}}}."""
        u = self.units
        out = {}
        for pin, g in L.timing_groups(self.cell):
            tt = g.attr("timing_type", "")
            if pin not in self.pins.data or not tt.startswith(("setup", "hold")):
                continue
            kind = "setup" if tt.startswith("setup") else "hold"
            for tg in g.groups:
                if tg.kind != "rise_constraint":
                    continue
                t, sw = _cons_axes(tg, self.lib)
                if t is None:
                    continue
                n, m = _shape(t, sw)
                for i in range(n):
                    for j in range(m):
                        sc, sa, val = _at(t, i, j, sw)
                        rec = out.setdefault((kind, sc * u.time, sa * u.time), {"interior": False, "L": {}})
                        rec["interior"] |= (0 < i < n - 1 and 0 < j < m - 1)
                        rec["L"][(pin, g.attr("related_pin"), tt)] = val * u.time
        return out

    def leak_states(self):
        """[(when, mode or None, lows, why)] of the Liberty's leakage groups."""
        out = []
        names = self.pins.data + self.pins.clocks
        for when, _, g in L.leakage_groups(self.cell):
            if when is None:
                out.append((None, None, (), "leakage_power without when: no single state"))
                continue
            try:
                e = L.expr(when)
            except ValueError as err:
                raise InputError(g.path, g.attr_lines.get("when", g.line), str(err)) from None
            extra = e.pins - set(names)
            if extra:
                out.append((when, None, (), f"when names pins {sorted(extra)} the cell has not"))
                continue
            hits = [v for v in itertools.product((0, 1), repeat=len(names)) if e.eval(dict(zip(names, v)))]
            if len(hits) != 1:
                out.append((when, None, (), f"when holds for {len(hits)} states, not one"))
                continue
            v = dict(zip(names, hits[0]))
            if v[CLK] == v[CLKB]:
                out.append((when, None, (), "CLK = CLKB: not a state of the clock pair"))
                continue
            mode = "eval" if v[CLK] else "pre"
            out.append((when, mode, tuple(p for p in self.pins.data if not v[p]), ""))
        return out


# ---- setup / hold search --------------------------------------------------------------------------

def _fs(x: float) -> int:
    return int(round(x * 1e15))


class Point:
    """The constraint stimuli of one (clock slew, data slew) point; offsets in fs."""

    def __init__(self, plan: Plan, sc, sa):
        self.p, self.sc, self.sa = plan, sc, sa
        rc, ra = plan.thr.ramp(sc, True), plan.thr.ramp(sa, True)
        self.lo, self.hi = _fs(-(rc + ra) - 0.5e-9), _fs(rc + ra + 1e-9)     # the search range

    def item(self, pin, o_fs):
        return self.p.cons(pin, self.sc, self.sa, o_fs)

    def refs(self):
        return [self.item(pin, None) for pin in self.p.pins.data]

    def flags(self, pin, o_fs):
        """(pass1, clean0, why) of one simulated offset."""
        return classify(self.item(pin, o_fs).result, self.item(pin, None).result, self.p.r)

    def early(self, kind, pin, o_fs):
        """Is o_fs on the early side of the pin's boundary (setup: pass-1; hold: not clean-0)?"""
        p1, c0, why = self.flags(pin, o_fs)
        if why:
            raise _Fail(why)
        return p1 if kind == "setup" else not c0


class Boundary:
    """Bisection of one pin's setup or hold boundary at one point, from a seed offset (fs):
    setup = -(latest pass-1 offset), hold = earliest clean-0 offset (the passing end of the
    final interval, which is narrower than char.dyn_resolution)."""

    def __init__(self, pt: Point, kind, pin, seed, res_fs):
        self.pt, self.kind, self.pin, self.res = pt, kind, pin, res_fs
        self.a, self.b = seed - 2 * res_fs, seed + 2 * res_fs
        self.ok_a = self.ok_b = False           # a known early-side, b known late-side
        self.why = ""

    def needs(self) -> list[int]:
        if self.why:
            return []
        if not (self.ok_a and self.ok_b):
            return [o for o, ok in ((self.a, self.ok_a), (self.b, self.ok_b)) if not ok]
        return [(self.a + self.b) // 2] if self.b - self.a > self.res else []

    def update(self):
        try:
            if not (self.ok_a and self.ok_b):
                ea = self.pt.early(self.kind, self.pin, self.a) if not self.ok_a else True
                if not ea:                      # the boundary is earlier: widen to the left
                    self.a, self.b, self.ok_b = self.a - 2 * (self.b - self.a), self.a, True
                elif not self.ok_b and self.pt.early(self.kind, self.pin, self.b):
                    self.a, self.b, self.ok_a, self.ok_b = self.b, self.b + 2 * (self.b - self.a), True, False
                else:
                    self.ok_a = self.ok_b = True
                if self.a < self.pt.lo or self.b > self.pt.hi:
                    self.why = (f"boundary outside the search range {self.pt.lo * 1e-3:.0f} .. "
                                f"{self.pt.hi * 1e-3:.0f} ps")
                return
            m = (self.a + self.b) // 2
            if self.pt.early(self.kind, self.pin, m):
                self.a = m
            else:
                self.b = m
        except _Fail as e:
            self.why = str(e)

    @property
    def done(self):
        return bool(self.why) or not self.needs()

    def value(self):
        return (None, self.why) if self.why else ((-self.a, "") if self.kind == "setup" else (self.b, ""))


def _solve(bounds: list[Boundary], runner):
    """Advance every bisection together: each round's offsets of all of them in one run."""
    while True:
        reqs = [(B, o) for B in bounds if not B.done for o in B.needs()]
        if not reqs:
            return
        runner.run([B.pt.item(B.pin, o) for B, o in reqs])
        for B in {id(B): B for B, _ in reqs}.values():
            B.update()


class _Fail(Exception):
    pass


def classify(x, ref, r):
    """(pass1, clean0, why) of a constraint item result against its reference."""
    if x is None or ref is None:
        return False, False, "not measured"
    if "why" in x or "why" in ref:
        return False, False, x.get("why") or ref.get("why")
    if ref["tf"] is None:
        return False, False, "the reference (input never rising) does not fall"
    pass1 = x["ymin"] >= 1 - r["char.dyn_droop"] and x["yend"] >= r["sim.high_min"]
    clean0 = x["yend"] <= r["sim.low_max"] and x["tf"] is not None and \
        x["tf"] <= (1 + r["char.dyn_pushout"]) * ref["tf"]
    return pass1, clean0, ""


# ---- measure -------------------------------------------------------------------------------------

def check_cell(lib, cell, netlist: Path, corner: Corner, run: Path, r) -> list[Check]:
    """Every Liberty entry of the clocked cell against the bench (measure + compare)."""
    return compare_cell(lib, cell, measure_cell(lib, cell, netlist, corner, run, r), corner, r)


def measure_cell(lib, cell, netlist: Path, corner: Corner, run: Path, r, cache: dict | None = None,
                 log=print) -> dict:
    """Every simulation compare_cell() needs -> {"items": {stimulus key: result}, "cons": ...};
    `cache` (a previous result of this cell and corner) is reused where the stimulus is the same."""
    plan = Plan(lib, cell, corner, r)
    cache = cache or {}
    old = cache.get("items", {})
    res = {"items": {}, "cons": {}, "runs": cache.get("runs", 0), "points": cache.get("points", 0)}
    runner = Runner(lambda: Pool(cell.name, netlist, corner, run, plan.pins), r, old)

    def block(name, items):
        runner.run(items)
        pool = runner._pool
        if pool is not None:
            log(f"  {corner.name} {cell.name}: {name}: {len(items)} stimuli; so far {pool.runs} transients "
                f"({pool.reruns} repeated), {pool.steps} slot-points, ngspice {pool.cpu():.1f} CPU-s")

    try:
        P = plan.pins
        # 1. clock arcs: every vector at the full point (the middle point of the clock tables); at
        #    the other points the a-priori vectors (each input low alone, the first and the last k
        #    inputs low for every k) and the full point's worst vectors; the quiet cycle (every
        #    input high) at each point for the arc energies
        pts = plan.clock_points()
        for s, c in plan.full_points():
            vecs = plan.every_vector()
            block(f"clock arcs, {len(vecs)} vectors at ({s * 1e9:.4g} ns, {c * 1e12:.4g} pF)",
                  [plan.clk(s, c, v) for v in vecs] + [plan.clk(s, c, ())])
        side = plan.side_set(lambda x: x.result)
        its = []
        for s, c, a in pts:
            if not a:
                its += [plan.clk(s, c, v) for v in side] + [plan.clk(s, c, ())]
        # quiet cycles: clock pin energy over its slews, clock pin charge at the middle slew
        for s in plan.clock_power_slews() + [plan.s_mid]:
            its.append(plan.clk(s, plan.c_min, ()))
        block("clock arcs at the other points, quiet cycles", its)
        # 2. data arcs and data pin capacitance
        its = [plan.data(pin, s, c, "eval") for pin in P.data for s, c in plan.data_points(pin)]
        its += [plan.data(pin, *plan.pincap_point(pin), "pre") for pin in P.data]
        its.sort(key=lambda x: (x.rise_in, x.slew, x.load, P.data.index(x.pin)))   # one point per transient
        block("data arcs", its)
        # 3. leakage
        its = [plan.leak(mode, lows) for when, mode, lows, why in plan.leak_states() if mode]
        block("leakage states", its)
        # 4. setup / hold: every pin's boundary bisected at the interior point; the other points
        #    bracketed at each Liberty value (a search where no Liberty value of a point brackets)
        cons = plan.constraints()
        d = _fs(r["verify.constraint_steps"] * r["char.dyn_resolution"] * 1e-12)
        res_fs = _fs(r["char.dyn_resolution"] * 1e-12)
        pts = {(sc, sa): Point(plan, sc, sa) for (kind, sc, sa) in cons}
        seen = set()
        block("constraint references", [x for (sc, sa), pt in sorted(pts.items())
                                         if not (sc in seen or seen.add(sc)) for x in pt.refs()])

        def searches(keys):
            bounds = {}
            for (kind, sc, sa) in keys:
                sign = -1 if kind == "setup" else 1
                seed = _fs(sign * statistics.median(cons[(kind, sc, sa)]["L"].values()))
                for pin in P.data:
                    bounds[(kind, sc, sa, pin)] = Boundary(pts[(sc, sa)], kind, pin, seed, res_fs)
            _solve(list(bounds.values()), runner)
            for (kind, sc, sa) in keys:
                res["cons"].setdefault(f"{kind}|{sci(sc)}|{sci(sa)}", {})["search"] = {
                    pin: list(bounds[(kind, sc, sa, pin)].value()) for pin in P.data}
        inner = sorted(k for k, rec in cons.items() if rec["interior"])
        searches(inner)
        block(f"setup / hold searches at {len(inner)} interior point(s)", [])
        # pins in order of their interior boundary (the latest first: the likeliest to fail a bracket)
        order = {}
        for kind in ("setup", "hold"):
            vals = {}
            for (k2, sc, sa) in inner:
                if k2 == kind:
                    for pin, (v, why) in res["cons"][f"{kind}|{sci(sc)}|{sci(sa)}"]["search"].items():
                        if v is not None:
                            vals[pin] = max(vals.get(pin, -math.inf), v)
            order[kind] = sorted(P.data, key=lambda q: (-vals.get(q, -math.inf), P.data.index(q)))
        brs = []
        for key in sorted(k for k, rec in cons.items() if not rec["interior"]):
            kind, sc, sa = key
            for Lv in sorted(set(cons[key]["L"].values())):
                brs.append(Bracket(pts[(sc, sa)], kind, Lv, d, order[kind]))
        block(f"brackets at {len(brs)} (point, Liberty value)", [x for B in brs for x in B.sure()])
        while True:
            probes = [x for B in brs for x in B.probe()]
            if not probes:
                break
            runner.run(probes)
        for B in brs:
            res["cons"].setdefault(f"{B.kind}|{sci(B.pt.sc)}|{sci(B.pt.sa)}", {}).setdefault(
                "brackets", {})[str(_fs(B.L))] = B.result()
        bad = sorted({(B.kind, B.pt.sc, B.pt.sa) for B in brs} - {
            (B.kind, B.pt.sc, B.pt.sa) for B in brs if B.result()["ok"]})
        if bad:
            searches(bad)
        block(f"bracket probes and {len(bad)} search(es)", [])
    finally:
        if runner._pool is not None:
            res["runs"] += runner._pool.runs
            res["points"] += runner._pool.steps
            runner._pool.close()
    # every stimulus measured so far (a later copy of the Liberty may ask for the earlier ones)
    res["items"] = dict(old)
    res["items"].update({k: x.result for k, x in plan.items.items() if x.result is not None})
    return res


class Bracket:
    """Does the Liberty value L (s) of a setup / hold point bracket the bench's boundary within d
    (fs)?  setup: every pin pass-1 at -(L+d) and some pin not pass-1 at -(L-d); hold: every pin
    clean-0 at L+d and some pin not clean-0 at L-d.  The far side is simulated on every pin,
    the near side one pin at a time in `order` until one fails."""

    def __init__(self, pt: Point, kind, L, d, order):
        self.pt, self.kind, self.L, self.order = pt, kind, L, list(order)
        o = _fs(-L if kind == "setup" else L)
        self.far, self.near = (o - d, o + d) if kind == "setup" else (o + d, o - d)
        self.tried = []

    def sure(self):
        return [self.pt.item(p, self.far) for p in self.pt.p.pins.data]

    def _near_fails(self, p):
        p1, c0, why = self.pt.flags(p, self.near)
        return (not why) and not (p1 if self.kind == "setup" else c0)

    def probe(self):
        """The next near-side stimulus to run, or [] when decided (a far side that fails decides)."""
        far = [self.pt.flags(p, self.far) for p in self.pt.p.pins.data]
        if any(why or not (p1 if self.kind == "setup" else c0) for p1, c0, why in far):
            return []
        if any(self._near_fails(p) for p in self.tried) or len(self.tried) == len(self.order):
            return []
        if self.tried and self.pt.item(self.tried[-1], self.near).result is None:
            return [self.pt.item(self.tried[-1], self.near)]
        p = self.order[len(self.tried)]
        self.tried.append(p)
        return [self.pt.item(p, self.near)]

    def result(self) -> dict:
        bad, whys = [], []
        for p in self.pt.p.pins.data:
            p1, c0, why = self.pt.flags(p, self.far)
            if why:
                whys.append(f"{p}: {why}")
            elif not (p1 if self.kind == "setup" else c0):
                bad.append(p)
        fails = [p for p in self.tried if self._near_fails(p)]
        for p in self.tried:
            why = self.pt.flags(p, self.near)[2]
            if why:
                whys.append(f"{p}: {why}")
        ok = not bad and bool(fails) and not whys
        return {"ok": ok, "sure_bad": bad, "fails": fails[0] if fails else None, "why": "; ".join(whys)}


# ---- compare ------------------------------------------------------------------------------------

def compare_cell(lib, cell, res: dict, corner: Corner, r) -> list[Check]:
    """The Liberty's entries of the clocked cell against the measurements `res` (measure_cell)."""
    plan = Plan(lib, cell, corner, r)
    return _Compare(plan, res, corner, r).run()


class _Compare:
    def __init__(self, plan: Plan, res, corner, r):
        self.p, self.res, self.r = plan, res, r
        self.items = res.get("items", {})
        self.cn, self.name = corner.name, plan.cell.name
        u = plan.units
        self.t_ns, self.c_pf, self.e_pj, self.l_nw = u.time / 1e-9, u.cap / 1e-12, u.energy / 1e-12, u.leak / 1e-9
        self.V = corner.vdd
        self.C: list[Check] = []
        self._roles = {(s, c): a for s, c, a in plan.clock_points()}
        self._side = plan.side_set(self._get_item)

    def add(self, *a, **k):
        self.C.append(Check(self.cn, self.name, *a, **k))

    def get(self, item: Item):
        return self.items.get(item.key)

    def run(self):
        self._side_vectors()
        self._timing()
        self._constraints()
        self._power()
        self._leakage()
        self._pincaps()
        self._function()
        self._max_cap()
        self._min_pulse()
        return self.C

    # -- clock arcs: the measured direction of each clock edge and the worst over vectors
    def _phase_of(self, clock, ttype):
        """'ev' (evaluate) or 'pr' (precharge) for a clock edge named by timing_type."""
        rising = ttype in ("rising_edge",) or ttype.endswith("_rising")
        return "ev" if (clock == CLK) == rising else "pr"

    def _get_item(self, item):
        return self.items.get(item.key)

    def _vectors_at(self, s, c):
        """The vectors simulated at clock point (s, c): every vector at a full point, else the
        side set (as measure_cell() chose them)."""
        return self.p.every_vector() if self._roles.get((s, c)) else self._side

    def _clock_values(self, s, c):
        """({vector: cycle result}, [(vector, why)]) over the vectors simulated at (s, c)."""
        p = self.p
        out, missing = {}, []
        for v in self._vectors_at(s, c):
            x = self.get(p.clk(s, c, v))
            if x is None or "why" in x:
                missing.append((v, None if x is None else x["why"]))
                continue
            out[v] = x
        return out, missing

    def _measured_dir(self, phase):
        """Direction of Y at the clock edge `phase` over every vector simulated at every clock
        point: 'fall', 'rise', 'both' or None."""
        p = self.p
        dirs = set()
        for s, c, a in p.clock_points():
            for v, x in self._clock_values(s, c)[0].items():
                if x[phase]:
                    dirs.add("rise" if x[phase]["rising"] else "fall")
        return dirs.pop() if len(dirs) == 1 else (None if not dirs else "both")

    def _side_vectors(self):
        """[side_vectors] at each full point (every vector simulated): every vector makes a clean
        Y fall at the evaluate edge; per table kind, the worst of every vector is within
        verify.side_agree of the worst of the vectors the other points would simulate had this
        point not been simulated in full (the a-priori vectors and any other full point's worst):
        a test, that can fail, of the choice of the other points' vectors."""
        p, V = self.p, self.V
        out = p.pins.out
        for s, c, role in p.clock_points():
            if not role:
                continue
            at = f"({s * 1e9:.4g} ns, {c * 1e12:.4g} pF)"
            allv, miss = self._clock_values(s, c)
            if miss:
                self.add("side_vectors", f"{out} clock arcs {at}", None, None, False,
                         f"{len(miss)} vectors not measured: {miss[0][1]}", pin=out, point=role)
                continue
            no_ev = [v for v, x in allv.items() if not (x["ev"] and not x["ev"]["rising"] and "delay" in x["ev"])]
            by_n = {}
            for v in allv:
                by_n.setdefault(len(v), [0, 0])[1] += 1
            for v in no_ev:
                by_n[len(v)][0] += 1
            parts = [f"{n} low: {a} of {b}" for n, (a, b) in sorted(by_n.items()) if a]
            ys = [allv[v]["y_pre"] for v in no_ev] or [0.0]
            sag = min(allv, key=lambda v: allv[v]["y_pre_min"])
            self.add("side_vectors", f"{out} falls at the evaluate edge, every vector {at}",
                     len(allv) - len(no_ev), len(allv), not no_ev,
                     f"{len(no_ev)} vectors ({'; '.join(parts)}) make no clean Y fall at the evaluate edge: "
                     f"Y is already at {min(ys):.2f}..{max(ys):.2f} VDD when the clock ramps start" if no_ev else
                     f"every one of {len(allv)} vectors (lowest Y before the edge {allv[sag]['y_pre_min']:.3f} VDD, "
                     f"{'+'.join(sag)} low)", pin=out, related=CLK, sense="rising_edge", point=role)
            side = p.side_set(self._get_item, leave_out=(s, c))
            vecs = p.every_vector()
            for phase, dirn in (("ev", "fall"), ("pr", "rise")):
                for q_name, quantity in (("cell_" + dirn, "cell"), (dirn + "_transition", "transition"),
                                         (dirn + "_power", "power")):
                    vals, _ = edge_values(p, self._get_item, s, c, vecs, phase, dirn == "rise", quantity)
                    sub = {v: x for v, x in vals.items() if v in side}
                    what = f"{q_name} worst of {len(vals)} vs the other points' {len(side)} {at}"
                    if not sub:
                        self.add("side_vectors", what, None, None, False,
                                 "none of the other points' vectors makes this edge", pin=out, related=CLK,
                                 sense=q_name, point=role)
                        continue
                    # energies: the same quiet cycle and 1/2 C VDD^2 taken off both
                    off = 0.0
                    if quantity == "power":
                        qz = self.get(p.clk(s, c, ()))
                        if qz is None or "why" in qz:
                            self.add("side_vectors", what, None, None, False, "quiet cycle not measured", pin=out,
                                     related=CLK, sense=q_name, point=role)
                            continue
                        off = qz["e_eval" if phase == "ev" else "e_pre"] + 0.5 * c * V * V
                    w_all = max(vals, key=lambda v: vals[v])
                    w_sub = max(sub, key=lambda v: sub[v])
                    a_all, a_sub = vals[w_all] - off, sub[w_sub] - off
                    ok = a_all <= a_sub + self.r["verify.side_agree"] * abs(a_sub)
                    scale = 1e12 if quantity == "power" else 1e9
                    self.add("side_vectors", what, a_sub * scale, a_all * scale, ok,
                             (f"worst {'+'.join(w_all)} low, within {self.r['verify.side_agree']:g} of the other "
                              f"points' worst {'+'.join(w_sub)}" if ok else
                              f"worst vector {'+'.join(w_all)} low is {100 * (a_all - a_sub) / abs(a_sub):.1f} % "
                              f"over the worst {'+'.join(w_sub)} of the vectors the other points simulate: "
                              f"they do not cover it"),
                             pin=out, related=CLK, sense=q_name, point=role)

    def _timing(self):
        p = self.p
        P = p.pins
        for pin, g in L.timing_groups(p.cell):
            rel, tt = g.attr("related_pin", ""), g.attr("timing_type", "combinational")
            if (pin in P.data and tt.startswith(("setup", "hold"))) or tt == "min_pulse_width":
                continue            # _constraints, _min_pulse
            if pin != P.out:
                self._not_covered(pin, g, f"{tt} group on input {pin}")
                continue
            if g.attr("when") or g.attr("sdf_cond"):
                self._not_covered(pin, g, "timing group with when/sdf_cond")
                continue
            if rel in P.clocks:
                self._clock_arc(g, rel, tt)
            elif rel in P.data:
                self._data_arc(g, rel, tt)
            else:
                self._not_covered(pin, g, f"related_pin {rel!r}")

    def _not_covered(self, pin, g, what):
        rel = g.attr("related_pin", "")
        tt = g.attr("timing_type", "combinational")
        sense = g.attr("timing_sense", "") if tt == "combinational" else tt
        entry = "timing_sense" if tt == "combinational" else (
            "min_pulse_width" if tt == "min_pulse_width" else "timing_type")
        self.add(entry, f"{pin}<-{rel} {sense}", None, None, False,
                 f"not covered: {what} is not checked by the bench", pin=pin, related=rel, sense=sense)

    def _clock_arc(self, g, rel, tt):
        p, P = self.p, self.p.pins
        where = f"{P.out}<-{rel} {tt}"
        at = dict(pin=P.out, related=rel, sense=tt)
        tabs = {t.kind: t for t in g.groups}
        if tt not in ("rising_edge", "falling_edge"):
            self.add("timing_type", where, None, None, False,
                     f"a clock arc must be rising_edge / falling_edge (the clock stops at {rel}), not {tt}", **at)
            return
        phase = self._phase_of(rel, tt)
        dirn = self._measured_dir(phase)
        if dirn not in ("rise", "fall"):
            self.add("timing_type", where, None, None, False, f"Y's direction at this edge not measured ({dirn})", **at)
            return
        want = {f"cell_{dirn}", f"{dirn}_transition"}
        have = {k for k in tabs if k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
        other = [k for k in tabs if k not in have]
        ok = have == want
        edge = f"{rel} {'rising' if tt == 'rising_edge' else 'falling'} " \
               f"({'evaluate' if phase == 'ev' else 'precharge'})"
        self.add("timing_type", where, None, None, ok,
                 f"measured: {edge} makes Y {dirn}; tables {sorted(have)}" +
                 ("" if ok else f", want exactly {sorted(want)}"), **at)
        for k in other:
            self.add("timing_type", where, None, None, False, f"not covered: table {k} in a clock arc", **at)
        for k in sorted(have & want):
            quantity = "cell" if k.startswith("cell_") else "transition"
            for i, j, s, c, val, w, a2, mid in self._table_points(tabs[k], k, where, at):
                vecs = self._vectors_at(s, c)
                sel, miss = edge_values(p, self._get_item, s, c, vecs, phase, dirn == "rise", quantity)
                if miss or not sel:
                    self.add(k, w, val * self.t_ns, None, False,
                             f"not measured: {miss[0][1] if miss else 'no vector made this edge'}", **a2)
                    continue
                worst = max(sel, key=lambda v: sel[v])
                note = f"worst of {len(sel)} vectors ({'+'.join(worst)} low)"
                if len(vecs) < len(p.every_vector()):
                    note += f" of the {len(vecs)} simulated at this point"
                self.C.append(compare(self.cn, self.name, k, w, val * self.t_ns, sel[worst] * 1e9, self.r,
                                      note, **a2))

    def _table_points(self, tab, k, where, at):
        """(i, j, slew s, load F, Liberty value, where, Check fields, middle?) of the points
        compared in one 2-D table; a table whose template is not understood fails."""
        t, sw = axes(tab, self.p.lib)
        if t is None:
            self.add(k, where, None, None, False, "table template variables not understood", **at)
            return
        n, m = _shape(t, sw)
        for i, j in points2(n, m):
            s, c, val = _at(t, i, j, sw)
            yield (i, j, s * self.p.units.time, c * self.p.units.cap, val, f"{where} ({i},{j})",
                   dict(at, point=f"{i},{j}"), (i, j) == (n // 2, m // 2))

    def _data_arc(self, g, rel, tt):
        p, P = self.p, self.p.pins
        sense = g.attr("timing_sense")
        where = f"{P.out}<-{rel} {sense}"
        at = dict(pin=P.out, related=rel, sense=sense or "")
        tabs = {t.kind: t for t in g.groups}
        # measured: the pin falling in evaluate makes Y fall; rising in evaluate never raises Y
        falls, rises, n = set(), [], 0
        for s, c in p.data_points(rel):
            x = self.get(p.data(rel, s, c, "eval"))
            if not x or "why" in x:
                continue
            n += 1
            if x["fall"] and "delay" in x["fall"]:
                falls.add("rise" if x["fall"]["rising"] else "fall")
            if x["y_rise_max"] - x["y_rise_start"] > 0.5:
                rises.append((s, c, x["y_rise_max"]))
        have = {k for k in tabs if k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
        want = {"cell_fall", "fall_transition"} if falls == {"fall"} else set()
        ok = tt == "combinational" and sense == "positive_unate" and falls == {"fall"} and not rises and have == want
        self.add("timing_sense", where, None, None, ok,
                 f"measured over {n} stimuli: {rel} falling -> Y {'/'.join(sorted(falls)) or 'nothing'}, "
                 f"{rel} rising -> Y {'rises' if rises else 'stays low'}; group: {tt}, {sense}, tables {sorted(have)}"
                 + ("" if ok else f" (want combinational, positive_unate, {sorted(want)})"), **at)
        for k in [k for k in tabs if k not in have]:
            self.add("timing_sense", where, None, None, False, f"not covered: table {k} in a data arc", **at)
        for k in sorted(have):
            for i, j, s, c, val, w, a2, _ in self._table_points(tabs[k], k, where, at):
                x = self.get(p.data(rel, s, c, "eval"))
                e = None if (x is None or "why" in x) else x["fall"]
                if k not in want or e is None or "delay" not in e or e["rising"]:
                    edge = "rise" if "rise" in k else "fall"
                    why = (x or {}).get("why") or ("not measured" if x is None else
                                                   f"{rel} falling does not make Y {edge} (measured)")
                    self.add(k, w, val * self.t_ns, None, False, why, **a2)
                    continue
                b = e["delay"] if k.startswith("cell_") else e["trans"]
                self.C.append(compare(self.cn, self.name, k, w, val * self.t_ns, b * 1e9, self.r,
                                      f"{rel}'s own stimulus", **a2))

    # -- setup / hold
    def _constraints(self):
        p, P, r = self.p, self.p.pins, self.r
        d_fs = _fs(r["verify.constraint_steps"] * r["char.dyn_resolution"] * 1e-12)
        cons = self.res.get("cons", {})
        for pin, g in L.timing_groups(p.cell):
            tt = g.attr("timing_type", "")
            if pin not in P.data or not tt.startswith(("setup", "hold")):
                continue
            rel = g.attr("related_pin", "")
            kind = "setup" if tt.startswith("setup") else "hold"
            at = dict(pin=pin, related=rel, sense=tt)
            where = f"{pin}<-{rel} {tt}"
            # the edge: the evaluate edge of the related clock (measured: Y falls there)
            edge = tt.split("_", 1)[1] if "_" in tt else ""
            ok_edge = rel in P.clocks and self._measured_dir("ev") == "fall" and \
                edge == ("rising" if rel == CLK else "falling")
            tabs = {t.kind: t for t in g.groups}
            self.add("timing_type", where, None, None, ok_edge and set(tabs) == {"rise_constraint"},
                     f"the evaluate edge of {rel} is its {'rising' if rel == CLK else 'falling'} edge (measured); "
                     f"tables {sorted(tabs)} (want rise_constraint only: a falling data input has no constraint)",
                     **at)
            if rel not in P.clocks or "rise_constraint" not in tabs:
                continue
            for k in tabs:
                if k != "rise_constraint":
                    self.add(kind, where, None, None, False, f"not covered: {k}", **at)
            t, sw = _cons_axes(tabs["rise_constraint"], p.lib)
            if t is None:
                self.add(kind, where, None, None, False, "constraint template variables not understood", **at)
                continue
            n, m = _shape(t, sw)
            for i in range(n):
                for j in range(m):
                    sc, sa, val = _at(t, i, j, sw)
                    sc, sa, val = sc * p.units.time, sa * p.units.time, val * p.units.time
                    ck = f"{kind}|{sci(sc)}|{sci(sa)}"
                    rec = cons.get(ck, {})
                    w = f"{where} ({i},{j})"
                    a2 = dict(at, point=f"{i},{j}")
                    lib_ns = val * 1e9
                    tol_ns = d_fs * 1e-6
                    interior = 0 < i < n - 1 and 0 < j < m - 1
                    b = None if interior else rec.get("brackets", {}).get(str(_fs(val)))
                    if b is not None and b["ok"]:
                        self.add(kind, w, lib_ns, lib_ns, True,
                                 f"bracketed within {tol_ns * 1e3:g} ps: every pin "
                                 f"{'pass-1' if kind == 'setup' else 'clean-0'} at the far side, {b['fails']} "
                                 f"fails at the near side", **a2)
                        continue
                    lead = ""
                    if b is not None:
                        lead = "bracket fails (" + (b["why"] or (
                            f"{', '.join(b['sure_bad'])} not {'pass-1' if kind == 'setup' else 'clean-0'} at "
                            f"{'-(L+d)' if kind == 'setup' else 'L+d'}" if b["sure_bad"] else
                            f"no pin fails at {'-(L-d)' if kind == 'setup' else 'L-d'}")) + "); "
                        good = [int(o) for o, x in rec.get("brackets", {}).items() if x["ok"]]
                        if good:
                            self.add(kind, w, lib_ns, good[0] * 1e-6, False,
                                     lead + f"the bench brackets the point's other Liberty value "
                                     f"{good[0] * 1e-6:.6g} ns within {tol_ns * 1e3:g} ps", **a2)
                            continue
                    elif not interior:
                        self.add(kind, w, lib_ns, None, False, "not measured", **a2)
                        continue
                    srch = rec.get("search")
                    if not srch:
                        self.add(kind, w, lib_ns, None, False, lead + "not measured (no search)", **a2)
                        continue
                    vals = {q: v for q, (v, why) in srch.items() if v is not None}
                    whys = [f"{q}: {why}" for q, (v, why) in srch.items() if v is None]
                    if whys or not vals:
                        self.add(kind, w, lib_ns, None, False, lead + ("; ".join(whys) or "no pin measured"), **a2)
                        continue
                    worst = max(vals, key=lambda q: vals[q])
                    b_ns = vals[worst] * 1e-6
                    # the interior point: the search decides; a bracket point: the bracket decided
                    # (failed), the search only gives the value to report
                    ok = b is None and abs(lib_ns - b_ns) <= tol_ns * (1 + 1e-9)
                    note = lead + f"max over {len(vals)} pins ({worst}), tol {tol_ns * 1e3:g} ps: " + \
                        " ".join(f"{q} {vals[q] * 1e-3:.0f}" for q in P.data if q in vals) + " ps"
                    if not ok:
                        near = [q for q in vals if abs(lib_ns - vals[q] * 1e-6) <= tol_ns]
                        if near:
                            note = f"min taken for max: the Liberty holds {near[0]}'s value, not the worst pin's; " \
                                + note
                    self.add(kind, w, lib_ns, b_ns, ok, note, **a2)

    # -- power
    def _power(self):
        p, P, V = self.p, self.p.pins, self.V
        groups = {}
        for pin, g in L.power_groups(p.cell):
            groups.setdefault((pin, g.attr("related_pin")), []).append(g)
        clock_pins = [pin for (pin, rel) in groups if pin in P.clocks and rel is None]
        if len(clock_pins) > 1:
            for pin in clock_pins:
                self.add("clock_power", f"{pin} internal_power", None, None, False,
                         f"the clock pair's energy is given on {clock_pins}: counted {len(clock_pins)} times",
                         pin=pin, sense="rise_power")
        for (pin, rel), gs in groups.items():
            whens = [g for g in gs if g.attr("when")]
            for g in whens:
                for tg in g.groups:
                    self.add(tg.kind, f"{pin}<-{rel} when {g.attr('when')}", None, None, False,
                             "not covered: internal_power with when", pin=pin, related=rel or "",
                             sense=g.attr("when"))
            gs = [g for g in gs if not g.attr("when")]
            if not gs:
                continue
            kinds = sorted({tg.kind for g in gs for tg in g.groups})
            for k in kinds:
                tabs = [tg for g in gs for tg in g.groups if tg.kind == k]
                if k not in ("rise_power", "fall_power"):
                    self.add(k, f"{pin}<-{rel}", None, None, False, "not covered", pin=pin, related=rel or "")
                    continue
                if rel is None and pin in P.clocks:
                    self._clock_power(pin, k, tabs)
                elif pin == P.out and rel in P.clocks:
                    self._arc_power(rel, k, tabs, clock=True)
                elif pin == P.out and rel in P.data:
                    self._arc_power(rel, k, tabs, clock=False)
                else:
                    self.add(k, f"{pin}<-{rel}", None, None, False,
                             "not covered: internal_power the bench has no stimulus for", pin=pin, related=rel or "")

    def _mean_table(self, tabs, kind, want):
        ts = [axes(tg, self.p.lib) if want else (L.table(tg, self.p.lib), False) for tg in tabs]
        if any(t is None for t, _ in ts):
            return None, None, "table template variables not understood"
        t0, sw0 = ts[0]
        for t, sw in ts[1:]:
            if (t.index_1, t.index_2, sw) != (t0.index_1, t0.index_2, sw0):
                return None, None, "groups of one pin and related pin with different indices"
        return ts, sw0, ""

    def _clock_power(self, pin, k, tabs):
        p = self.p
        ts = [L.table(tg, p.lib) for tg in tabs]
        t0 = ts[0]
        at = dict(pin=pin, sense=k)
        if t0.index_2 or any(t.index_1 != t0.index_1 or t.index_2 for t in ts):
            self.add("clock_power", f"{pin} {k}", None, None, False, "not covered: a clock pin table over "
                     "more than the clock slew / groups with different indices", **at)
            return
        # rise_power: the pin's rising edge; CLK rising = evaluate, CLKB rising = precharge
        phase = "eval" if (pin == CLK) == (k == "rise_power") else "pre"
        for i in points1(len(t0.index_1)):
            s = t0.index_1[i] * p.units.time
            val = statistics.mean(t.at(i) for t in ts) * self.e_pj
            x = self.get(p.clk(s, p.c_min, ()))
            w = f"{pin} {k} ({i}) {'mean of %d groups' % len(ts) if len(ts) > 1 else ''}".rstrip()
            a2 = dict(at, point=f"{i}")
            if x is None or "why" in x:
                self.add("clock_power", w, val, None, False, (x or {}).get("why", "not measured"), **a2)
                continue
            if x["ev"] or x["pr"]:
                self.add("clock_power", w, val, None, False, "Y switched in the quiet cycle", **a2)
                continue
            self.C.append(compare(self.cn, self.name, "clock_power", w, val, x["e_" + phase] * 1e12, self.r,
                                  f"quiet cycle (every input high), {'evaluate' if phase == 'eval' else 'precharge'} "
                                  f"edge", **a2))

    def _arc_power(self, rel, k, tabs, clock):
        p, V = self.p, self.V
        out = p.pins.out
        where = f"{out}<-{rel} {k}"
        at = dict(pin=out, related=rel, sense="")
        ts, sw, why = self._mean_table(tabs, k, True)
        if why:
            self.add(k, where, None, None, False, why, **at)
            return
        t = ts[0][0]
        n, m = _shape(t, sw)
        dirn = "rise" if k == "rise_power" else "fall"
        for i, j in points2(n, m):
            s, c, _ = _at(t, i, j, sw)
            val = statistics.mean(_at(tt, i, j, sw)[2] for tt, _ in ts) * self.e_pj
            s, c = s * p.units.time, c * p.units.cap
            w = f"{where} ({i},{j})" + (f" mean of {len(ts)}" if len(ts) > 1 else "")
            a2 = dict(at, point=f"{i},{j}")
            if clock:
                phase = next((ph for ph in ("ev", "pr") if self._measured_dir(ph) == dirn), None)
                if phase is None:
                    self.add(k, w, val, None, False, f"Y does not {dirn} at an edge of {rel} (measured)", **a2)
                    continue
                vecs = self._vectors_at(s, c)
                raw, miss = edge_values(p, self._get_item, s, c, vecs, phase, dirn == "rise", "power")
                q = self.get(p.clk(s, c, ()))
                if miss or q is None or "why" in q:
                    self.add(k, w, val, None, False, "not measured", **a2)
                    continue
                en = "e_eval" if phase == "ev" else "e_pre"
                sel = {v: e - q[en] - 0.5 * c * V * V for v, e in raw.items()}
                if not sel:
                    self.add(k, w, val, None, False, "no vector made this edge", **a2)
                    continue
                worst = max(sel, key=lambda v: sel[v])
                self.C.append(compare(self.cn, self.name, k, w, val, sel[worst] * 1e12, self.r,
                                      f"worst of {len(sel)} vectors ({'+'.join(worst)} low), minus the quiet cycle "
                                      f"and 1/2 C VDD^2", **a2))
            else:
                x = self.get(p.data(rel, s, c, "eval"))
                if k != "fall_power":
                    self.add(k, w, val, None, False, f"not covered: {rel} rising never switches Y", **a2)
                    continue
                if x is None or "why" in x or not x["fall"] or "delay" not in x["fall"]:
                    self.add(k, w, val, None, False, (x or {}).get("why", "not measured"), **a2)
                    continue
                self.C.append(compare(self.cn, self.name, k, w, val, (x["e_fall"] - 0.5 * c * V * V) * 1e12,
                                      self.r, f"{rel} falling in evaluate, minus 1/2 C VDD^2", **a2))

    # -- leakage
    def _leakage(self):
        p = self.p
        got = []
        for (when, mode, lows, why), (_, value, g) in zip(p.leak_states(), L.leakage_groups(p.cell)):
            w = when or "(no when)"
            at = dict(sense=when or "")
            if not mode:
                self.add("leakage_power", w, value * self.l_nw, None, False, f"not checked: {why}", **at)
                continue
            x = self.get(p.leak(mode, lows))
            if x is None or ("why" in x and "power" not in x):
                self.add("leakage_power", w, value * self.l_nw, None, False, (x or {}).get("why", "not measured"), **at)
                continue
            want_y = 1 if (mode == "pre" or not lows) else 0
            y_ok = (x["y"] >= self.r["sim.high_min"]) if want_y else (x["y"] <= self.r["sim.low_max"])
            desc = f"{'precharge' if mode == 'pre' else 'evaluate'}, " + \
                (f"{'+'.join(lows)} low" if lows else "inputs high")
            if not x["settled"] or not y_ok:
                self.add("leakage_power", w, value * self.l_nw, x["power"] * 1e9, False,
                         f"{desc}: " + ("not settled: last two tenths of a %.3g us hold differ by %.1f %%"
                                        % (x["hold"] * 1e6, 100 * abs(x["power"] / x["before"] - 1))
                                        if not x["settled"] else f"Y at {x['y']:.2f} VDD, want {want_y}"), **at)
                continue
            got.append(x["power"])
            self.C.append(compare(self.cn, self.name, "leakage_power", w, value * self.l_nw, x["power"] * 1e9, self.r,
                                  f"{desc}, settled over a {x['hold'] * 1e6:.3g} us hold", **at))
        total = p.cell.attr("cell_leakage_power")
        states = [s for s in p.leak_states()]
        if total is not None or states:
            lib_v = None if total is None else float(total) * self.l_nw
            if len(got) != len(states) or not got:
                self.add("cell_leakage_power", "mean of the states", lib_v, None, False,
                         "not every state measured and settled")
            else:
                self.C.append(compare(self.cn, self.name, "cell_leakage_power", "mean of the states", lib_v,
                                      statistics.mean(got) * 1e9, self.r, f"mean of {len(got)} states"))

    # -- pin capacitance
    def _pincaps(self):
        p, V = self.p, self.V
        for pin in p.pins.data + p.pins.clocks:
            g = p.pins.group[pin]
            if pin in p.pins.clocks:
                x = self.get(p.clk(p.s_mid, p.c_min, ()))
                if x is None or "why" in x:
                    bench = None
                    why = (x or {}).get("why", "not measured")
                else:
                    # CLK rises in evaluate, CLKB in precharge
                    up = x[f"q_{pin}_eval"] if pin == CLK else x[f"q_{pin}_pre"]
                    dn = x[f"q_{pin}_pre"] if pin == CLK else x[f"q_{pin}_eval"]
                    bench = (abs(up) / V * 1e12, abs(dn) / V * 1e12)
                    why = "quiet cycle, middle clock slew"
            else:
                s, c = p.pincap_point(pin)
                x = self.get(p.data(pin, s, c, "pre"))
                if x is None or "why" in x:
                    bench, why = None, (x or {}).get("why", "not measured")
                else:
                    bench = (abs(x["q_rise"]) / V * 1e12, abs(x["q_fall"]) / V * 1e12)
                    why = "falls in evaluate, rises in the next precharge; middle slew, smallest load"
            for a, b in (("rise_capacitance", 0), ("fall_capacitance", 1), ("capacitance", None)):
                v = g.attr(a)
                lib_v = None if v is None else float(v) * self.c_pf
                if bench is None:
                    self.add(a, pin, lib_v, None, False, why, pin=pin)
                    continue
                bv = max(bench) if b is None else bench[b]
                self.C.append(compare(self.cn, self.name, a, pin, lib_v, bv, self.r,
                                      why + ("; the larger of rise/fall" if b is None else ""), pin=pin))

    # -- function: Y at the end of evaluate for every simulated vector (CLK = 1, CLKB = 0)
    def _function(self):
        p = self.p
        out = p.pins.out
        f = p.pins.group[out].attr("function")
        if f is None:
            self.add("function", out, None, None, False, "no function on the output", pin=out)
            return
        try:
            e = L.expr(f)
        except ValueError as err:
            self.add("function", out, None, None, False, str(err), pin=out)
            return
        hi, lo = self.r["sim.high_min"], self.r["sim.low_max"]
        n, bad = 0, []
        cycles = {}
        for s, c, a in p.clock_points():
            for v in self._vectors_at(s, c) + [()]:
                cycles[p.clk(s, c, v).key] = v
        for key, lows in cycles.items():
            x = self.items.get(key)
            if x is None or "why" in x:
                continue
            for clk, y in ((1, x["y_eval_end"]),):
                vec = {q: 0 if q in lows else 1 for q in p.pins.data}
                vec.update({CLK: clk, CLKB: 1 - clk})
                try:
                    want = e.eval(vec)
                except ValueError as err:
                    self.add("function", f"{out} = {f}", None, None, False, str(err), pin=out)
                    return
                lvl = 1 if y >= hi else 0 if y <= lo else None
                n += 1
                if lvl != want:
                    bad.append(f"{'+'.join(lows) or 'none'} low, CLK={clk}: Y {y:.2f} VDD, function {want}")
        self.add("function", f"{out} = {f}", n - len(bad), n, n > 0 and not bad,
                 f"wrong at {bad[0]}" if bad else f"{n} simulated states (Y at the end of evaluate)", pin=out)

    def _max_cap(self):
        p = self.p
        out = p.pins.out
        cmax = p.max_cap()
        at = dict(pin=out)
        lim = self.r["char.max_transition"]
        if cmax is None:
            self.add("max_capacitance", out, None, None, False, "no max_capacitance", **at)
            return
        tr, miss = [], []
        for v in self._vectors_at(p.s_mid, cmax):
            x = self.get(p.clk(p.s_mid, cmax, v))
            if x is None or "why" in x:
                miss.append(f"clock {v}")
                continue
            tr += [(x[ph]["trans"], f"{CLK} {'evaluate' if ph == 'ev' else 'precharge'} ({'+'.join(v)} low)")
                   for ph in ("ev", "pr") if x[ph] and "trans" in x[ph]]
        for pin in p.pins.data:
            x = self.get(p.data(pin, p.s_mid, cmax, "eval"))
            if x is None or "why" in x:
                miss.append(pin)
                continue
            if x["fall"] and "trans" in x["fall"]:
                tr.append((x["fall"]["trans"], f"{pin} falling"))
        if miss or not tr:
            self.add("max_capacitance", out, lim, None, False, f"not measured: {miss[:3]}", **at)
            return
        worst = max(tr)
        self.C.append(compare(self.cn, self.name, "max_capacitance", f"{out} at {cmax * 1e12:.6g} pF", lim,
                              worst[0] * 1e9, self.r,
                              f"worst transition {worst[1]} at the middle slew vs char.max_transition", **at))

    def _min_pulse(self):
        p = self.p
        for pin, g in p.pins.group.items():
            for a in ("min_pulse_width_high", "min_pulse_width_low"):
                if g.attr(a) is not None:
                    self.add("min_pulse_width", f"{pin} {a}", None, None, False, "not checked by the bench", pin=pin)
            for mg in g.sub("min_pulse_width"):
                self.add("min_pulse_width", f"{pin} min_pulse_width", None, None, False, "not checked by the bench",
                         pin=pin)
            for tg in g.sub("timing"):
                if tg.attr("timing_type") == "min_pulse_width":
                    self.add("min_pulse_width", f"{pin}<-{tg.attr('related_pin', '')} min_pulse_width", None, None,
                             False, "not checked by the bench", pin=pin, related=tg.attr("related_pin", ""),
                             sense="min_pulse_width")
