"""Small SPICE netlist reader: subckt ports and device instances."""
from __future__ import annotations

import re
from pathlib import Path

from umcheck.errors import InputError


def _lines(text: str):
    """Logical lines (continuations joined) with the line number of their start."""
    out = []
    for n, raw in enumerate(text.splitlines(), 1):
        s = raw.strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+") and out:
            out[-1] = (out[-1][0], out[-1][1] + " " + s[1:])
        else:
            out.append((n, s))
    return out


def subckts(path: Path, text: str | None = None) -> dict:
    """name -> {'ports': [...], 'devices': [(name, model, nodes, params)], 'line': n}."""
    path = Path(path)
    if text is None:
        try:
            text = path.read_text()
        except OSError as e:
            raise InputError(path, 0, f"cannot read netlist ({e.strerror})")
    res, cur = {}, None
    for n, s in _lines(text):
        low = s.lower()
        if low.startswith(".subckt"):
            f = s.split()
            if len(f) < 2:
                raise InputError(path, n, ".subckt without a name")
            ports = [p for p in f[2:] if "=" not in p]
            cur = {"ports": ports, "devices": [], "line": n}
            res[f[1]] = cur
        elif low.startswith(".ends"):
            cur = None
        elif cur is not None and low[0] in "xm":
            f = s.split()
            params = dict(p.split("=", 1) for p in f[1:] if "=" in p)
            rest = [p for p in f[1:] if "=" not in p]
            if len(rest) < 2:
                raise InputError(path, n, f"device line without nodes and model: {s!r}")
            cur["devices"].append((f[0], rest[-1], rest[:-1], params))
    return res


def subckt(path: Path, name: str) -> dict:
    s = subckts(path)
    if name not in s:
        raise InputError(path, 0, f"no .subckt {name}")
    return s[name]
