"""A LEF reader for what umcheck needs: SITE, LAYER pitch/offset, MACRO (CLASS, ORIGIN,
SIZE, SYMMETRY, SITE, PINs with DIRECTION/USE/SHAPE/ANTENNA and PORT geometry, OBS).

Coordinates are kept as integer nm (LEF values times 1000, rounded) plus a flag for any
value that is not a whole nm (checked by the grid check).  Unknown statements are skipped
to their ';' and unknown blocks to their END.  Errors raise InputError(file, line, what).
"""
from __future__ import annotations

import os
import re
from dataclasses import dataclass, field

from .errors import InputError


@dataclass
class Rect:
    layer: str
    pts: list            # [(x, y), ...] nm, a RECT is 4 corners
    line: int
    is_rect: bool = True

    def bbox(self):
        xs = [p[0] for p in self.pts]
        ys = [p[1] for p in self.pts]
        return min(xs), min(ys), max(xs), max(ys)


@dataclass
class Pin:
    name: str
    line: int
    direction: str = ""
    use: str = ""
    shape: str = ""
    antenna_gate: float | None = None
    antenna_diff: float | None = None
    shapes: list = field(default_factory=list)   # [Rect]


@dataclass
class Macro:
    name: str
    line: int
    cls: str = ""
    origin: tuple = (0, 0)
    size: tuple | None = None        # (w, h) nm
    size_line: int = 0
    symmetry: tuple = ()
    site: str = ""
    pins: dict = field(default_factory=dict)     # name -> Pin (in file order)
    obs: list = field(default_factory=list)      # [Rect]
    offgrid: list = field(default_factory=list)  # [(line, value string)] not whole nm


@dataclass
class Site:
    name: str
    line: int
    cls: str = ""
    symmetry: tuple = ()
    size: tuple | None = None


@dataclass
class Library:
    path: str
    sites: dict = field(default_factory=dict)
    macros: dict = field(default_factory=dict)
    layers: dict = field(default_factory=dict)   # name -> {'direction','pitch','offset'}


_TOK = re.compile(r'"[^"]*"|[^\s;"]+|;')


def _tokens(text, path):
    for n, line in enumerate(text.splitlines(), 1):
        i = line.find("#")
        if i >= 0:
            line = line[:i]
        for m in _TOK.finditer(line):
            yield m.group(0), n


class _Stream:
    def __init__(self, text, path):
        self.toks = list(_tokens(text, path))
        self.i = 0
        self.path = path

    def peek(self):
        return self.toks[self.i] if self.i < len(self.toks) else (None, self.toks[-1][1] if self.toks else 0)

    def next(self):
        if self.i >= len(self.toks):
            line = self.toks[-1][1] if self.toks else 0
            raise InputError(self.path, line, "unexpected end of LEF")
        t = self.toks[self.i]
        self.i += 1
        return t

    def err(self, line, what):
        raise InputError(self.path, line, what)

    def statement(self):
        """Tokens up to ';' (excluded)."""
        out = []
        while True:
            t, n = self.next()
            if t == ";":
                return out
            out.append((t, n))

    def skip_statement(self):
        self.statement()

    def skip_block(self, name):
        """Skip to END name (tokens already past the opening keyword line)."""
        while True:
            t, n = self.next()
            if t == "END":
                t2, n2 = self.peek()
                if t2 == name:
                    self.next()
                    return


def _num(tok, s: _Stream, m: Macro | None = None):
    t, n = tok
    try:
        v = float(t)
    except ValueError:
        s.err(n, f"expected a number, got '{t}'")
    nm = v * 1000.0
    r = int(round(nm))
    if m is not None and abs(nm - r) > 1e-6:
        m.offgrid.append((n, t))
    return r


def parse(path) -> Library:
    path = str(path)
    if not os.path.exists(path):
        raise InputError(path, 0, "no such file")
    try:
        with open(path, "r", errors="replace") as f:
            text = f.read()
    except OSError as e:
        raise InputError(path, 0, f"cannot read LEF ({e.strerror})")
    s = _Stream(text, path)
    lib = Library(path=path)
    if not s.toks:
        s.err(0, "empty LEF")
    while s.i < len(s.toks):
        t, n = s.next()
        if t == "MACRO":
            name, _ = s.next()
            m = _macro(s, name, n)
            lib.macros[name] = m
        elif t == "SITE":
            name, _ = s.next()
            lib.sites[name] = _site(s, name, n)
        elif t == "LAYER":
            name, _ = s.next()
            lib.layers[name] = _layer(s, name)
        elif t in ("PROPERTYDEFINITIONS", "UNITS", "SPACING", "VIARULE", "VIA", "NONDEFAULTRULE",
                   "NOISETABLE", "CORRECTIONTABLE", "IRDROP", "ARRAY", "BEGINEXT"):
            if t in ("VIA", "VIARULE", "NONDEFAULTRULE", "ARRAY"):
                name, _ = s.next()
                s.skip_block(name)
            elif t == "BEGINEXT":
                while s.next()[0] != "ENDEXT":
                    pass
            else:
                s.skip_block(t)
        elif t == "END":
            t2, _ = s.peek()
            if t2 == "LIBRARY":
                s.next()
                continue
            s.err(n, f"unexpected END {t2}")
        elif t in ("VERSION", "NAMESCASESENSITIVE", "BUSBITCHARS", "DIVIDERCHAR", "MANUFACTURINGGRID",
                   "NOWIREEXTENSIONATPIN", "USEMINSPACING", "CLEARANCEMEASURE", "FIXEDMASK",
                   "MAXVIASTACK", "ANTENNAINPUTGATEAREA", "ANTENNAINOUTDIFFAREA", "ANTENNAOUTPUTDIFFAREA"):
            s.skip_statement()
        else:
            s.err(n, f"unknown LEF statement '{t}'")
    return lib


def _layer(s: _Stream, name):
    d = {}
    while True:
        t, n = s.next()
        if t == "END":
            t2, _ = s.next()
            if t2 != name:
                s.err(n, f"END {t2} in LAYER {name}")
            return d
        st = [t] + [x for x, _ in s.statement()]
        if st[0] in ("PITCH", "OFFSET") and len(st) >= 2:
            try:
                d[st[0].lower()] = tuple(float(v) for v in st[1:3])
            except ValueError:
                s.err(n, f"bad {st[0]} in LAYER {name}")
        elif st[0] in ("DIRECTION", "TYPE"):
            d[st[0].lower()] = st[1] if len(st) > 1 else ""


def _site(s: _Stream, name, line):
    site = Site(name, line)
    while True:
        t, n = s.next()
        if t == "END":
            t2, _ = s.next()
            if t2 != name:
                s.err(n, f"END {t2} in SITE {name}")
            return site
        st = s.statement()
        if t == "CLASS":
            site.cls = " ".join(x for x, _ in st)
        elif t == "SYMMETRY":
            site.symmetry = tuple(x for x, _ in st)
        elif t == "SIZE":
            if len(st) != 3 or st[1][0] != "BY":
                s.err(n, "SIZE must be '<w> BY <h>'")
            site.size = (_num(st[0], s), _num(st[2], s))


def _geometry(s: _Stream, m: Macro, owner: str):
    """Parse LAYER/RECT/POLYGON statements up to END (of PORT or OBS)."""
    shapes = []
    layer = None
    while True:
        t, n = s.next()
        if t == "END":
            return shapes
        st = s.statement()
        if t == "LAYER":
            if not st:
                s.err(n, "LAYER without a name")
            layer = st[0][0]
        elif t in ("RECT", "POLYGON"):
            if layer is None:
                s.err(n, f"{t} before LAYER in {owner} of {m.name}")
            vals = st
            if vals and vals[0][0] == "MASK":
                vals = vals[2:]
            nums = [_num(v, s, m) for v in vals]
            if t == "RECT":
                if len(nums) != 4:
                    s.err(n, f"RECT needs 4 numbers in {owner} of {m.name}")
                x1, y1, x2, y2 = nums
                x1, x2 = sorted((x1, x2))
                y1, y2 = sorted((y1, y2))
                shapes.append(Rect(layer, [(x1, y1), (x2, y1), (x2, y2), (x1, y2)], n, True))
            else:
                if len(nums) < 6 or len(nums) % 2:
                    s.err(n, f"POLYGON needs an even number (>= 6) of coordinates in {owner} of {m.name}")
                shapes.append(Rect(layer, list(zip(nums[0::2], nums[1::2])), n, False))
        elif t in ("WIDTH", "VIA", "CLASS", "DESIGNRULEWIDTH", "SPACING", "EXCEPTPGNET"):
            pass
        else:
            s.err(n, f"unknown geometry statement '{t}' in {owner} of {m.name}")


def _pin(s: _Stream, m: Macro, name, line):
    p = Pin(name, line)
    while True:
        t, n = s.next()
        if t == "END":
            t2, n2 = s.next()
            if t2 != name:
                s.err(n2, f"END {t2} inside PIN {name} of {m.name}")
            return p
        if t == "PORT":
            p.shapes.extend(_geometry(s, m, f"PIN {name}"))
            continue
        st = s.statement()
        if t == "DIRECTION":
            p.direction = st[0][0] if st else ""
        elif t == "USE":
            p.use = st[0][0] if st else ""
        elif t == "SHAPE":
            p.shape = st[0][0] if st else ""
        elif t == "ANTENNAGATEAREA":
            p.antenna_gate = float(st[0][0])
        elif t == "ANTENNADIFFAREA":
            p.antenna_diff = float(st[0][0])


def _macro(s: _Stream, name, line):
    m = Macro(name, line)
    while True:
        t, n = s.next()
        if t == "END":
            t2, n2 = s.next()
            if t2 != name:
                s.err(n2, f"END {t2} inside MACRO {name}")
            return m
        if t == "PIN":
            pname, _ = s.next()
            s.statement() if s.peek()[0] == ";" else None
            m.pins[pname] = _pin(s, m, pname, n)
            continue
        if t == "OBS":
            m.obs.extend(_geometry(s, m, "OBS"))
            continue
        st = s.statement()
        if t == "CLASS":
            m.cls = " ".join(x for x, _ in st)
        elif t == "ORIGIN":
            if len(st) != 2:
                s.err(n, f"ORIGIN needs 2 numbers in {name}")
            m.origin = (_num(st[0], s, m), _num(st[1], s, m))
        elif t == "SIZE":
            if len(st) != 3 or st[1][0] != "BY":
                s.err(n, f"SIZE must be '<w> BY <h>' in {name}")
            m.size = (_num(st[0], s, m), _num(st[2], s, m))
            m.size_line = n
        elif t == "SYMMETRY":
            m.symmetry = tuple(x for x, _ in st)
        elif t == "SITE":
            m.site = st[0][0] if st else ""
        # FOREIGN, PROPERTY, EEQ, SOURCE, ... ignored


def fmt(v_nm: int) -> str:
    return f"{v_nm / 1000:.3f}"
