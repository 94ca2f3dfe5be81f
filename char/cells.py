"""What to characterize, found from the build and the Verilog models (no per-cell code).

A cell is every build/<gds>/<cell>.gds except the library file umc.gds. Its pins and truth
table come from verilog/<cell>.v through flow.vref (iverilog); from the truth table we get:
  * the Liberty `function` of each output (prime implicants, greedy cover),
  * the timing arcs: (input, output, sense) with every side-input vector that makes the
    output follow the input (positive_unate) or its inverse (negative_unate); an XOR-like
    input gets both senses, as two timing groups, the way the kit writes them,
  * the leakage states (every input vector).
Inputs named in CLOCK_PINS are written `clock : true`.
"""
from __future__ import annotations

import itertools
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from flow import vref
from flow.common import POWER, verilog_ports
from umcheck import rules as rules_mod
from umcheck.errors import InputError

CLOCK_PINS = ("CLK", "CLKB")


@dataclass
class Arc:
    inp: str
    out: str
    sense: str                      # positive_unate / negative_unate
    sides: list[dict]               # candidate side-input assignments {pin: 0/1}


@dataclass
class Cell:
    name: str
    gds: Path
    ins: list[str]
    outs: list[str]
    vecs: list[tuple]               # every input vector once
    table: list[tuple]              # outputs per vector
    width: float                    # um, from prBoundary
    height: float
    arcs: list[Arc] = field(default_factory=list)
    dynamic: bool = False           # a clocked dynamic cell (char/dynamic.py), no truth table

    @property
    def kind(self) -> str:
        if self.dynamic:
            return "dynamic"
        if not self.outs:
            return "physical"
        return "logic" if self.ins else "tie"

    @property
    def area(self) -> float:
        return self.width * self.height

    def function(self, out: str) -> str:
        j = self.outs.index(out)
        ones = [v for v, e in zip(self.vecs, self.table) if e[j]]
        return expression(self.ins, ones)

    def power_when(self, arc: Arc) -> str:
        """The side vectors of an arc as a Liberty `when` over the other inputs."""
        others = [p for p in self.ins if p != arc.inp]
        return expression(others, [tuple(s[p] for p in others) for s in arc.sides])

    def value(self, vec: dict, out: str) -> int:
        key = tuple(vec[p] for p in self.ins)
        return self.table[self.vecs.index(key)][self.outs.index(out)]


def discover(gds_dir: Path, only=None) -> list[str]:
    names = sorted(p.stem for p in Path(gds_dir).glob("*.gds") if p.stem != "umc")
    if only:
        miss = [c for c in only if c not in names]
        if miss:
            raise InputError(gds_dir, 0, f"no GDS for cell(s) {', '.join(miss)}")
        names = [c for c in names if c in only]
    return names


def boundary(gds: Path, name: str) -> tuple[float, float]:
    ly = db.Layout()
    ly.read(str(gds))
    c = ly.cell(name)
    if c is None:
        raise InputError(gds, 0, f"no top cell {name}")
    li = ly.find_layer(235, 4)
    if li is None or c.bbox_per_layer(li).empty():
        raise InputError(gds, 0, f"{name}: no prBoundary (235/4)")
    b = c.bbox_per_layer(li)
    return b.width() * ly.dbu, b.height() * ly.dbu


def load(name: str, gds_dir: Path, work: Path, vdir=None) -> Cell:
    """A combinational cell (a clocked one: char/dynamic.py load())."""
    r = rules_mod.load()
    gds = Path(gds_dir) / f"{name}.gds"
    w, h = boundary(gds, name)
    if abs(h - r["site.height"]) > 1e-6:
        raise InputError(gds, 0, f"{name}: boundary height {h} != site.height {r['site.height']}")
    ins, outs = verilog_ports(name, vdir)
    if outs:
        ins, outs, vecs, exp = vref.expected(name, Path(work), vdir)
        n = 2 ** len(ins) if ins else 1      # vref closes its walk with the first vector again
        vecs, exp = vecs[:n], exp[:n]
    else:
        vecs, exp = [], []
    bad = [p for p in ins + outs if p in POWER]
    if bad:
        raise InputError(Path(vdir or "verilog") / f"{name}.v", 0, f"power pin(s) {bad} as signal ports")
    cell = Cell(name, gds, ins, outs, vecs, exp, w, h)
    cell.arcs = arcs(cell)
    return cell


def arcs(cell: Cell) -> list[Arc]:
    res = []
    for out in cell.outs:
        for inp in cell.ins:
            others = [p for p in cell.ins if p != inp]
            groups: dict[str, list] = {}
            for bits in itertools.product((0, 1), repeat=len(others)):
                side = dict(zip(others, bits))
                o0 = cell.value({**side, inp: 0}, out)
                o1 = cell.value({**side, inp: 1}, out)
                if o0 != o1:
                    groups.setdefault("positive_unate" if o1 else "negative_unate", []).append(side)
            for sense in ("positive_unate", "negative_unate"):
                if sense in groups:
                    res.append(Arc(inp, out, sense, groups[sense]))
    return res


def when(ins: list[str], vec: tuple) -> str:
    return "&".join(p if b else f"!{p}" for p, b in zip(ins, vec))


def expression(ins: list[str], ones: list[tuple]) -> str:
    """Sum of prime implicants covering the on-set (greedy), Liberty syntax."""
    n = len(ins)
    if not ones:
        return "0"
    if len(ones) == 2 ** n:
        return "1"
    terms = {tuple(v) for v in ones}         # entries 0/1/None (None = don't care)
    primes = set()
    while terms:
        nxt, used = set(), set()
        tl = sorted(terms, key=lambda t: [(-1 if x is None else x) for x in t])
        for a, b in itertools.combinations(tl, 2):
            diff = [i for i in range(n) if a[i] != b[i]]
            if len(diff) == 1 and a[diff[0]] is not None and b[diff[0]] is not None:
                m = list(a)
                m[diff[0]] = None
                nxt.add(tuple(m))
                used |= {a, b}
        primes |= terms - used
        terms = nxt

    def covers(t, v):
        return all(x is None or x == y for x, y in zip(t, v))

    left, cover = set(map(tuple, ones)), []
    while left:
        best = max(sorted(primes, key=str), key=lambda t: (sum(covers(t, v) for v in left),
                                                           sum(x is None for x in t)))
        cover.append(best)
        left = {v for v in left if not covers(best, v)}

    def lit(t):
        parts = [ins[i] if x else f"!{ins[i]}" for i, x in enumerate(t) if x is not None]
        return "&".join(parts)
    parts = [lit(t) for t in cover]
    if len(parts) == 1:
        return f"({parts[0]})"
    return "(" + " | ".join(f"({p})" if "&" in p else p for p in parts) + ")"
