"""Reader of the NLDM tables of our Liberty files (tests, datasheets) and table interpolation."""
from __future__ import annotations

import bisect
import re
from pathlib import Path

from umcheck.errors import InputError

_TOK = re.compile(r'/\*.*?\*/|"(?:[^"\\]|\\.)*"|\\\n|[{}();:,]|[^\s{}();:,"]+', re.S)


class Group:
    def __init__(self, kind, args, line):
        self.kind, self.args, self.line = kind, args, line
        self.attrs: dict[str, str] = {}
        self.calls: list[tuple[str, list[str]]] = []
        self.groups: list[Group] = []

    def find(self, kind, name=None):
        return [g for g in self.groups if g.kind == kind and (name is None or (g.args and g.args[0] == name))]

    def one(self, kind, name=None):
        g = self.find(kind, name)
        if len(g) != 1:
            raise KeyError(f"{kind} {name or ''}: {len(g)} found (line {self.line})")
        return g[0]


def parse(path) -> Group:
    path = Path(path)
    text = path.read_text()
    toks = [(m.group(0), m.start()) for m in _TOK.finditer(text)
            if not m.group(0).startswith("/*") and m.group(0) != "\\\n"]
    line_of = lambda pos: text.count("\n", 0, pos) + 1  # noqa: E731
    root = Group("root", [], 0)
    stack = [root]
    i = 0
    while i < len(toks):
        t, pos = toks[i]
        if t == "}":
            if len(stack) == 1:
                raise InputError(path, line_of(pos), "unbalanced '}'")
            stack.pop()
            i += 1
            continue
        if i + 1 >= len(toks):
            raise InputError(path, line_of(pos), f"unexpected end after {t!r}")
        nxt = toks[i + 1][0]
        if nxt == ":":
            if i + 2 >= len(toks):
                raise InputError(path, line_of(pos), f"attribute {t} without value")
            stack[-1].attrs[t] = toks[i + 2][0].strip('"')
            i += 3
            if i < len(toks) and toks[i][0] == ";":
                i += 1
            continue
        if nxt == "(":
            j, args = i + 2, []
            while j < len(toks) and toks[j][0] != ")":
                if toks[j][0] != ",":
                    args.append(toks[j][0].strip('"'))
                j += 1
            if j >= len(toks):
                raise InputError(path, line_of(pos), f"unclosed '(' after {t}")
            j += 1
            if j < len(toks) and toks[j][0] == "{":
                g = Group(t, args, line_of(pos))
                stack[-1].groups.append(g)
                stack.append(g)
                j += 1
            else:
                stack[-1].calls.append((t, args))
                if j < len(toks) and toks[j][0] == ";":
                    j += 1
            i = j
            continue
        raise InputError(path, line_of(pos), f"unexpected {t!r}")
    if len(stack) != 1:
        raise InputError(path, 0, "unclosed group at end of file")
    libs = root.find("library")
    if len(libs) != 1:
        raise InputError(path, 0, "expected one library group")
    return libs[0]


def floats(s: str) -> list[float]:
    return [float(x) for x in s.replace(",", " ").split()]


def table(g: Group) -> tuple[list[float], list[float], list[list[float]]]:
    calls = dict((k, v) for k, v in g.calls if k in ("index_1", "index_2"))
    vals = [c for c in g.calls if c[0] == "values"]
    i1, i2 = floats(calls["index_1"][0]), floats(calls["index_2"][0])
    rows = [floats(r) for r in vals[0][1]]
    return i1, i2, rows


def interp(i1, i2, rows, x, y) -> float:
    """Bilinear interpolation (what OpenSTA does inside the grid)."""
    a = min(max(bisect.bisect_right(i1, x) - 1, 0), len(i1) - 2)
    b = min(max(bisect.bisect_right(i2, y) - 1, 0), len(i2) - 2)
    u = (x - i1[a]) / (i1[a + 1] - i1[a])
    v = (y - i2[b]) / (i2[b + 1] - i2[b])
    return ((1 - u) * (1 - v) * rows[a][b] + u * (1 - v) * rows[a + 1][b]
            + (1 - u) * v * rows[a][b + 1] + u * v * rows[a + 1][b + 1])


def timing_groups(lib: Group, cell: str):
    """[(out pin, related pin, sense, timing group)] of a cell."""
    c = lib.one("cell", cell)
    res = []
    for p in c.find("pin"):
        for t in p.find("timing"):
            res.append((p.args[0], t.attrs["related_pin"], t.attrs.get("timing_sense", ""), t))
    return res
