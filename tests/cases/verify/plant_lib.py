"""Plant one fault into a copy of a Liberty text, for the tests of verify/ (the checker).

Each function takes the Liberty text and returns it with only the planted change (every other
byte kept); numbers it writes are "%.6g".  A missing target, or a change that would leave the
text as it was, raises ValueError.

usage: plant_lib.py IN OUT FUNC ARGS...   e.g.
    plant_lib.py lib/umc__tt_025C_1v80.lib /tmp/bad.lib scale_pin_cap umc_nand2_1 A 2
(an argument `-` stands for None: an omitted sense, the leakage group without `when`).
"""
import inspect
import re
import sys

# ---- the text as a tree of groups, found with a brace counter (strings and comments skipped)

_SCAN = re.compile(r'/\*.*?\*/|//[^\n]*|"(?:[^"\\]|\\.)*"|[{};]', re.S)
_HEAD = re.compile(r'(\w+)\s*\(([^()]*)\)\s*$')
_SIMPLE = re.compile(r'\b(\w+)\s*:\s*(?:"([^"]*)"|([^;\s]+))\s*;')


class _Node:
    def __init__(self, kind, args, open_at):
        self.kind, self.args, self.open, self.close, self.children = kind, args, open_at, None, []

    def own(self, text):
        """(offset, body text) with the bodies of child groups blanked out (offsets kept)."""
        base, parts, pos = self.open + 1, [], self.open + 1
        for c in self.children:
            parts += [text[pos:c.open + 1], " " * (c.close - c.open - 1)]
            pos = c.close
        parts.append(text[pos:self.close])
        return base, "".join(parts)

    def attrs(self, text):
        """{name: (value, start, end)} of the simple attributes, span of the value's text."""
        base, body = self.own(text)
        out = {}
        for m in _SIMPLE.finditer(body):
            g = 2 if m.group(2) is not None else 3
            out[m.group(1)] = (m.group(g), base + m.start(g), base + m.end(g))
        return out

    def kids(self, kind):
        return [c for c in self.children if c.kind == kind]


def _tree(text):
    root, boundary = _Node("", [], -1), 0
    root.close, stack = len(text), [root]
    for m in _SCAN.finditer(text):
        tok = m.group(0)
        if tok == ";":
            boundary = m.end()
        elif tok == "{":
            head = re.sub(r'/\*.*?\*/|//[^\n]*', " ", text[boundary:m.start()], flags=re.S)
            h = _HEAD.search(head)
            if h is None:
                raise ValueError(f"unreadable group header {head.strip()!r}")
            args = [a.strip().strip('"') for a in h.group(2).split(",")] if h.group(2).strip() else []
            stack.append(_Node(h.group(1), args, m.start()))
            boundary = m.end()
        elif tok == "}":
            if len(stack) == 1:
                raise ValueError("unbalanced '}'")
            node = stack.pop()
            node.close = m.start()
            stack[-1].children.append(node)
            boundary = m.end()
    if len(stack) != 1:
        raise ValueError(f"group {stack[-1].kind} never closed")
    return root


# ---- finding the target

def _one(found, what):
    if len(found) != 1:
        raise ValueError(f"{what}: {len(found)} found, want exactly one")
    return found[0]


def _cell(text, cell):
    lib = _one(_tree(text).kids("library"), "library")
    return _one([n for n in lib.kids("cell") if n.args[:1] == [cell]], f"cell {cell}")


def _pin(text, cell, pin):
    return _one([n for n in _cell(text, cell).kids("pin") if n.args[:1] == [pin]], f"pin {pin} of {cell}")


def _related(text, groups, related_pin):
    return [g for g in groups if g.attrs(text).get("related_pin", (None,))[0] == related_pin]


def _timing(text, cell, out_pin, related_pin, sense):
    groups = _related(text, _pin(text, cell, out_pin).kids("timing"), related_pin)
    if sense is not None:
        groups = [g for g in groups if sense in (g.attrs(text).get("timing_sense", (None,))[0],
                                                 g.attrs(text).get("timing_type", (None,))[0])]
    return _one(groups, f"timing group {cell}/{out_pin} from {related_pin} (sense {sense})")


def _values(text, table):
    """(start, end) of the inside of values(...) of a table group, and its numbers as rows of
    (start, end, float)."""
    base, body = table.own(text)
    m = re.search(r'\bvalues\s*\(', body)
    if m is None:
        raise ValueError(f"{table.kind}: no values")
    start, end = base + m.end(), base + body.index(")", m.end())
    rows = []
    for s in re.finditer(r'"([^"]*)"', text[start:end]):
        at = start + s.start(1)
        rows.append([(at + n.start(), at + n.end(), float(n.group(0)))
                     for n in re.finditer(r'[^,\s]+', s.group(1))])
    return (start, end), rows


def _finish(text, edits):
    """text with each (start, end, new) edit made."""
    for start, end, new in sorted(edits, reverse=True):
        text = text[:start] + new + text[end:]
    return text


def _changed(old, new, what):
    if new == old:
        raise ValueError(f"{what}: the text would not change")
    return new


def _swap_tables(text, a, b, what):
    (sa, ea), _ = _values(text, a)
    (sb, eb), _ = _values(text, b)
    return _changed(text, _finish(text, [(sa, ea, text[sb:eb]), (sb, eb, text[sa:ea])]), what)


def _scaled(text, attrs, names, factor):
    return [(s, e, "%.6g" % (float(v) * factor)) for n, (v, s, e) in attrs.items() if n in names]


# ---- the faults

def swap_rise_fall(text, cell, out_pin, related_pin, sense=None):
    """Exchange the values of cell_rise and cell_fall in one timing group."""
    t = _timing(text, cell, out_pin, related_pin, sense)
    return _swap_tables(text, _one(t.kids("cell_rise"), "cell_rise"), _one(t.kids("cell_fall"), "cell_fall"),
                        f"swap_rise_fall {cell}/{out_pin}")


def flip_sense(text, cell, out_pin, related_pin, sense=None):
    """positive_unate <-> negative_unate in one timing group."""
    t = _timing(text, cell, out_pin, related_pin, sense)
    value, s, e = t.attrs(text).get("timing_sense", (None, 0, 0))
    other = {"positive_unate": "negative_unate", "negative_unate": "positive_unate"}.get(value)
    if other is None:
        raise ValueError(f"flip_sense {cell}/{out_pin}: timing_sense {value!r} has no opposite")
    return text[:s] + other + text[e:]


def scale_pin_cap(text, cell, pin, factor):
    """capacitance, rise_capacitance and fall_capacitance of one pin times factor."""
    p = _pin(text, cell, pin)
    edits = _scaled(text, p.attrs(text), ("capacitance", "rise_capacitance", "fall_capacitance"), factor)
    if not edits:
        raise ValueError(f"scale_pin_cap {cell}/{pin}: no capacitance")
    return _changed(text, _finish(text, edits), f"scale_pin_cap {cell}/{pin}")


def scale_leakage(text, cell, when, factor):
    """The value of the leakage_power group of cell with that when (None: without when) times factor."""
    g = _one([g for g in _cell(text, cell).kids("leakage_power") if g.attrs(text).get("when", (None,))[0] == when],
             f"leakage_power of {cell} when {when}")
    edits = _scaled(text, g.attrs(text), ("value",), factor)
    return _changed(text, _finish(text, edits), f"scale_leakage {cell} {when}")


def scale_power(text, cell, out_pin, related_pin, which, factor, nth=0):
    """Every value of rise_power or fall_power (which) of the nth internal_power group of out_pin
    with that related_pin times factor."""
    if which not in ("rise_power", "fall_power"):
        raise ValueError(f"scale_power: which is rise_power or fall_power, not {which!r}")
    groups = _related(text, _pin(text, cell, out_pin).kids("internal_power"), related_pin)
    if not 0 <= nth < len(groups):
        raise ValueError(f"scale_power {cell}/{out_pin} from {related_pin}: no internal_power number {nth}")
    _, rows = _values(text, _one(groups[nth].kids(which), which))
    edits = [(s, e, "%.6g" % (x * factor)) for row in rows for s, e, x in row]
    return _changed(text, _finish(text, edits), f"scale_power {cell}/{out_pin} {which}")


def _own_state(text, cell, pin):
    """The one internal_power group of pin's own (no related_pin) with a `when`."""
    return _one([g for g in _pin(text, cell, pin).kids("internal_power")
                 if "related_pin" not in g.attrs(text) and "when" in g.attrs(text)],
                f"internal_power of {cell}/{pin} with a when and no related_pin")


def scale_own_power(text, cell, pin, factor):
    """Every value of the rise_power and fall_power tables of pin's own group with a `when` times factor."""
    g = _own_state(text, cell, pin)
    edits = []
    for kind in ("rise_power", "fall_power"):
        _, rows = _values(text, _one(g.kids(kind), kind))
        edits += [(s, e, "%.6g" % (x * factor)) for row in rows for s, e, x in row]
    return _changed(text, _finish(text, edits), f"scale_own_power {cell}/{pin}")


def split_output_power(text, cell, out_pin, related_pin):
    """The state-dependent power of related_pin in the form OpenSTA averages: out_pin's group
    related to it (no `when`) gets the complement of the `when` of related_pin's own group, a
    copy of it gets that `when` and the own group's values added to each row (by slew), and the
    own group is removed."""
    own = _own_state(text, cell, related_pin)
    when = own.attrs(text)["when"][0]
    g = _one(_related(text, _pin(text, cell, out_pin).kids("internal_power"), related_pin),
             f"internal_power of {cell}/{out_pin} from {related_pin}")
    if "when" in g.attrs(text):
        raise ValueError(f"split_output_power {cell}/{out_pin}: the group already has a when")
    start = text.rindex("\n", 0, g.open) + 1
    block = text[start:g.close + 1]
    indent = re.match(r"\s*", block)[0] + "    "
    first = text[start:g.open + 1]
    edits = []
    for kind in ("rise_power", "fall_power"):
        _, add_rows = _values(text, _one(own.kids(kind), kind))
        adds = [x for _, _, x in add_rows[0]]
        _, rows = _values(text, _one(g.kids(kind), kind))
        edits += [(s - start, e - start, "%.6g" % (x + adds[row_i])) for row_i, row in enumerate(rows) for s, e, x in row]
    copy = _finish(block, edits)
    head = len(first)
    copy = copy[:head] + f'\n{indent}when : "{when}";' + copy[head:]
    orig = block[:head] + f'\n{indent}when : "!({when})";' + block[head:]
    own_start = text.rindex("\n", 0, own.open) + 1
    edits = [(start, g.close + 1, orig + "\n" + copy), (own_start, own.close + 2, "")]
    return _changed(text, _finish(text, edits), f"split_output_power {cell}/{out_pin}")


def swap_setup_hold(text, cell, pin, related_pin):
    """Exchange the rise_constraint values of the setup_* and hold_* groups of pin / related_pin."""
    groups = _related(text, _pin(text, cell, pin).kids("timing"), related_pin)
    kind = lambda g: g.attrs(text).get("timing_type", ("",))[0]  # noqa: E731
    setup = _one([g for g in groups if kind(g).startswith("setup_")], f"setup of {cell}/{pin} from {related_pin}")
    hold = _one([g for g in groups if kind(g).startswith("hold_")], f"hold of {cell}/{pin} from {related_pin}")
    return _swap_tables(text, _one(setup.kids("rise_constraint"), "setup rise_constraint"),
                        _one(hold.kids("rise_constraint"), "hold rise_constraint"), f"swap_setup_hold {cell}/{pin}")


def set_entry(text, cell, out_pin, related_pin, table, i, j, value, sense=None):
    """values[i][j] of one table (cell_rise, rise_transition, ...) of one timing group := value."""
    t = _timing(text, cell, out_pin, related_pin, sense)
    _, rows = _values(text, _one(t.kids(table), f"{table} of {cell}/{out_pin}"))
    if not (0 <= i < len(rows) and 0 <= j < len(rows[i])):
        raise ValueError(f"set_entry {cell}/{out_pin} {table}: no entry [{i}][{j}]")
    s, e, _ = rows[i][j]
    return _changed(text, _finish(text, [(s, e, "%.6g" % value)]), f"set_entry {cell}/{out_pin}")


FUNCS = {f.__name__: f for f in (swap_rise_fall, flip_sense, scale_pin_cap, scale_leakage, scale_power,
                                 swap_setup_hold, set_entry)}
_FLOAT, _INT = {"factor", "value"}, {"i", "j", "nth"}


def main(argv):
    if len(argv) < 3 or argv[2] not in FUNCS:
        print(f"usage: plant_lib.py IN OUT FUNC ARGS...  (FUNC one of {', '.join(FUNCS)})", file=sys.stderr)
        return 2
    src, dst, func, args = argv[0], argv[1], FUNCS[argv[2]], argv[3:]
    params = list(inspect.signature(func).parameters.values())[1:]
    need = sum(p.default is inspect.Parameter.empty for p in params)
    try:
        if not need <= len(args) <= len(params):
            raise ValueError(f"{func.__name__} takes {', '.join(p.name for p in params)}")
        conv = [None if a == "-" else float(a) if p.name in _FLOAT else int(a) if p.name in _INT else a
                for p, a in zip(params, args)]
        with open(src) as f:
            text = func(f.read(), *conv)
        with open(dst, "w") as f:
            f.write(text)
    except (ValueError, OSError) as e:
        print(f"plant_lib.py: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
