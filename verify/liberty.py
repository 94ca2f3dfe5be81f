"""A small Liberty (.lib) reader of our own, for the independent checker.

It reads the whole syntax our views use: groups `kind (args) { ... }`, simple attributes
`name : value ;`, complex attributes `name ("a", "b") ;`, `/* */` and `//` comments, `\\`
line continuations and quoted strings; NLDM / power tables with their templates; the
boolean expressions of `function` and `when`.  Bad input raises InputError (`file:line: what`).
"""
from __future__ import annotations

import math
import re
from pathlib import Path

from umcheck.errors import InputError

# ---- lexer: (kind, text, line) with kind one of 'str', 'word', 'punct'

_LEX = re.compile(r"""
    (?P<space>[ \t\r\f\v]+)
  | (?P<newline>\n)
  | (?P<cont>\\[ \t]*\r?\n)
  | (?P<block>/\*.*?\*/)
  | (?P<comment>//[^\n]*)
  | (?P<str>"(?:[^"\\\n]|\\.)*")
  | (?P<punct>[{}();:,])
  | (?P<word>(?:[^\s{}();:,"\\/]|/(?![/*]))+)
""", re.S | re.X)


def _lex(path, text):
    pos, line, out = 0, 1, []
    while pos < len(text):
        m = _LEX.match(text, pos)
        if m is None:
            what = ("unterminated comment" if text.startswith("/*", pos) else "unterminated string"
                    if text[pos] == '"' else f"unexpected character {text[pos]!r}")
            raise InputError(path, line, what)
        kind, tok = m.lastgroup, m.group(0)
        if kind == "str":
            out.append(("str", re.sub(r"\\\r?\n", "", tok[1:-1]), line))
        elif kind in ("punct", "word"):
            out.append((kind, tok, line))
        line += tok.count("\n")
        pos = m.end()
    return out


class Group:
    """One Liberty group: kind, args, simple attrs, complex attrs (cattrs) and child groups."""

    def __init__(self, kind, args, line, path):
        self.kind, self.args, self.line, self.path = kind, list(args), line, str(path)
        self.attrs: dict[str, str] = {}
        self.cattrs: dict[str, list[list[str]]] = {}
        self.groups: list[Group] = []
        self.attr_lines: dict[str, int] = {}

    @property
    def name(self) -> str:
        return self.args[0] if self.args else ""

    def sub(self, kind) -> list[Group]:
        return [g for g in self.groups if g.kind == kind]

    def attr(self, name, default=None):
        return self.attrs.get(name, default)

    def __repr__(self):
        return f"<{self.kind} {self.args} at {self.path}:{self.line}>"


class _Args(list):
    """Arguments of one complex attribute, with the line of the attribute and of each argument."""

    def __init__(self, items, line, lines):
        super().__init__(items)
        self.line, self.lines = line, lines


class _Parser:
    def __init__(self, path, text):
        self.path, self.toks, self.i = str(path), _lex(path, text), 0

    def fail(self, line, what):
        raise InputError(self.path, line, what)

    def next(self):
        tok = self.toks[self.i] if self.i < len(self.toks) else None
        self.i += 1
        return tok

    def accept(self, ch):
        """The next token, consumed, if it is the punctuation ch; else None."""
        tok = self.toks[self.i] if self.i < len(self.toks) else None
        if tok is not None and tok[0] == "punct" and tok[1] == ch:
            self.i += 1
            return tok
        return None

    def body(self, group):
        """Statements up to the `}` closing group (the end of file for the root)."""
        while self.i < len(self.toks):
            if close := self.accept("}"):
                if not group.kind:
                    self.fail(close[2], "unbalanced '}': no group is open")
                return
            self.statement(group)
        if group.kind:
            self.fail(group.line, f"group {group.kind} ({', '.join(group.args)}) is never closed")

    def statement(self, group):
        kind, name, line = self.next()
        if kind != "word":
            self.fail(line, f"expected an attribute or group name, found {name!r}")
        if self.accept(":"):
            val = self.next()
            if val is None or val[0] == "punct":
                self.fail(line, f"attribute {name} has no value")
            if not self.accept(";"):
                self.fail(val[2], f"missing ';' after '{name} : {val[1]}'")
            if name in group.attrs:
                self.fail(line, f"attribute {name} repeated (first at line {group.attr_lines[name]})")
            group.attrs[name], group.attr_lines[name] = val[1], line
        elif self.accept("("):
            args = self.arglist(name, line)
            if self.accept("{"):
                group.groups.append(child := Group(name, args, line, self.path))
                self.body(child)
            elif self.accept(";"):
                group.cattrs.setdefault(name, []).append(args)
            else:
                self.fail(self.toks[self.i - 1][2], f"missing ';' after {name}(...)")
        else:
            self.fail(line, f"expected ':' or '(' after {name!r}")

    def arglist(self, name, line):
        """The arguments up to the closing ')', commas between them optional."""
        args = _Args([], line, [])
        while not self.accept(")"):
            tok = self.next()
            if tok is None:
                self.fail(line, f"'(' of {name} is never closed")
            if tok[0] == "punct":
                self.fail(tok[2], f"unexpected {tok[1]!r} in the arguments of {name}")
            args.append(tok[1])
            args.lines.append(tok[2])
            self.accept(",")
        return args


def parse_text(text, path="<text>") -> Group:
    """The library group of a Liberty text."""
    root = Group("", [], 0, path)
    _Parser(path, text).body(root)
    stray = ([g.line for g in root.groups if g.kind != "library"] + [g.line for g in root.groups[1:]]
             + list(root.attr_lines.values()) + [a.line for occ in root.cattrs.values() for a in occ])
    if stray or not root.groups:
        raise InputError(path, min(stray, default=0), "want one library group and nothing else at the top level")
    return root.groups[0]


def parse(path) -> Group:
    """The library group of the Liberty file at path."""
    try:
        text = Path(path).read_text()
    except UnicodeDecodeError:
        raise InputError(path, 0, "not a text file") from None
    except OSError as e:
        raise InputError(path, 0, f"cannot read Liberty file ({e.strerror or e})") from None
    return parse_text(text, path)


def cells(lib: Group) -> dict[str, Group]:
    out: dict[str, Group] = {}
    for g in lib.sub("cell"):
        if g.name in out:
            raise InputError(lib.path, g.line, f"cell {g.name} defined twice (first at line {out[g.name].line})")
        out[g.name] = g
    return out


# ---- tables

class Table:
    """index_1, index_2 (empty for a 1-D table) and values (rows; a 1-D table is one row)."""

    def __init__(self, index_1, index_2, values):
        self.index_1, self.index_2, self.values = index_1, index_2, values

    @property
    def shape(self) -> tuple:
        return (len(self.index_1), len(self.index_2)) if self.index_2 else (len(self.index_1),)

    def at(self, i, j=0) -> float:
        if self.index_2:
            return self.values[i][j]
        if j:
            raise IndexError(f"1-D table has no column {j}")
        return self.values[0][i]


def _numbers(group, text, line, what) -> list[float]:
    out = []
    for word in text.replace(",", " ").split():
        try:
            x = float(word)
        except ValueError:
            x = math.nan
        if not math.isfinite(x):
            raise InputError(group.path, line, f"{group.kind}: bad number {word!r} in {what}")
        out.append(x)
    return out


def _index(group, lib, name) -> list[float]:
    source = group
    if name not in group.cattrs:
        temps = [t for t in lib.groups if t.kind in ("lu_table_template", "power_lut_template")
                 and group.args and t.name == group.args[0]]
        source = temps[0] if temps else None
    if source is None or name not in source.cattrs:
        return []
    occ = source.cattrs[name]
    if len(occ) != 1:
        raise InputError(source.path, occ[1].line, f"{name} given {len(occ)} times in {source.kind}")
    return _numbers(source, " ".join(occ[0]), occ[0].line, name)


def table(group: Group, lib: Group) -> Table:
    """The table of group (cell_rise, rise_power, ...), indices from it or from its template."""
    i1, i2 = _index(group, lib, "index_1"), _index(group, lib, "index_2")
    vals = group.cattrs.get("values")
    if not i1:
        raise InputError(group.path, group.line, f"{group.kind}: no index_1 here nor in a template {group.name!r}")
    if not vals or len(vals) != 1:
        raise InputError(group.path, group.line, f"{group.kind}: expected one values(...), found {len(vals or [])}")
    args = vals[0]
    rows = [_numbers(group, a, n, "values") for a, n in zip(args, args.lines)]
    nrows, ncols = (len(i1), len(i2)) if i2 else (1, len(i1))
    if len(rows) != nrows:
        raise InputError(group.path, args.line, f"{group.kind}: {len(rows)} rows of values, the index wants {nrows}")
    for row, n in zip(rows, args.lines):
        if len(row) != ncols:
            raise InputError(group.path, n, f"{group.kind}: a row of {len(row)} values, the index wants {ncols}")
    return Table(i1, i2, rows)


# ---- boolean expressions of function / when

_ETOK = re.compile(r"\s*(?:([A-Za-z_][\w\[\].]*)|(\d+)|([!'&*|+^()]))")
# binary operators, loosest first; AND is also two operands side by side ("A B", "A' (B)")
_LEVELS = (("or", "|+"), ("and", "&*"), ("xor", "^"))


class Expr:
    """A parsed function / when: .pins and .eval({pin: 0 or 1}) -> 0 or 1.  Grammar:
    level k := level k+1 (op_k level k+1)*;  unary := '!' unary | primary "'"*;
    primary := pin | 0 | 1 | '(' level 0 ')'."""

    def __init__(self, text):
        self.text, self.toks, self.i = text, [], 0
        pos = 0
        while text[pos:].strip():
            m = _ETOK.match(text, pos)
            if m is None or (m.group(2) and m.group(2) not in "01"):
                raise self.bad(f"cannot read {text[pos:].strip()!r}")
            self.toks.append(m.group(m.lastindex))
            pos = m.end()
        self.tree = self.level(0)
        if self.i < len(self.toks):
            raise self.bad(f"unexpected {self.toks[self.i]!r}")
        self.pins = {n[1] for n in self.nodes(self.tree) if n[0] == "pin"}

    def bad(self, what):
        return ValueError(f"bad expression {self.text!r}: {what}")

    def take(self, *want):
        t = self.toks[self.i] if self.i < len(self.toks) else None
        if want and t not in want:
            return None
        self.i += t is not None
        return t

    def level(self, k):
        if k == len(_LEVELS):
            return self.unary()
        tag, ops = _LEVELS[k]
        node = self.level(k + 1)
        while True:
            if self.take(*ops) is None:
                nxt = self.toks[self.i] if self.i < len(self.toks) else ")"
                if tag != "and" or not (nxt in "!(" or nxt[0].isalnum() or nxt[0] == "_"):
                    return node
            node = (tag, node, self.level(k + 1))

    def unary(self):
        if self.take("!"):
            return ("not", self.unary())
        t = self.take()
        if t is None:
            raise self.bad("ends early")
        if t == "(":
            node = self.level(0)
            if not self.take(")"):
                raise self.bad("missing ')'")
        elif t in ("0", "1"):
            node = ("const", int(t))
        elif t[0].isalpha() or t[0] == "_":
            node = ("pin", t)
        else:
            raise self.bad(f"unexpected {t!r}")
        while self.take("'"):
            node = ("not", node)
        return node

    def nodes(self, node):
        yield node
        for n in node[1:]:
            if isinstance(n, tuple):
                yield from self.nodes(n)

    def eval(self, values: dict[str, int], node=None) -> int:
        op, *kids = node or self.tree
        if op == "const":
            return kids[0]
        if op == "pin":
            if kids[0] not in values:
                raise ValueError(f"{self.text!r}: no value for pin {kids[0]}")
            return 1 if values[kids[0]] else 0
        a, *b = [self.eval(values, n) for n in kids]
        return 1 - a if op == "not" else a & b[0] if op == "and" else a | b[0] if op == "or" else a ^ b[0]


def expr(text: str) -> Expr:
    return Expr(text)


# ---- arcs of a cell

def _under_pins(cell, kind):
    return [(p.name, g) for p in cell.sub("pin") for g in p.sub(kind)]


def timing_groups(cell: Group) -> list[tuple[str, Group]]:
    return _under_pins(cell, "timing")


def power_groups(cell: Group) -> list[tuple[str, Group]]:
    return _under_pins(cell, "internal_power")


def leakage_groups(cell: Group) -> list[tuple[str | None, float, Group]]:
    out = []
    for g in cell.sub("leakage_power"):
        line = g.attr_lines.get("value", g.line)
        value = _numbers(g, g.attr("value", ""), line, "value")
        if len(value) != 1:
            raise InputError(g.path, line, "leakage_power needs one number as value")
        out.append((g.attr("when"), value[0], g))
    return out
