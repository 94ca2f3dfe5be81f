"""Minimal Liberty reader: cells, their pins, pin direction and the clock attribute.
Reads plain or .gz files.  Only brace structure and a few attributes are looked at."""
from __future__ import annotations

import gzip
import os
import re

from .errors import InputError

_TOK = re.compile(r'/\*.*?\*/|"(?:[^"\\]|\\.)*"|\{|\}|;|(\w+)\s*\(\s*"?([^")]*)"?\s*\)\s*(?=\{)|'
                  r'(\w+)\s*:\s*"?([^";\n]*)"?\s*;', re.S)


def parse(path) -> dict:
    """{cell: {pin: {'direction': str, 'clock': bool}}}"""
    path = str(path)
    if not os.path.exists(path):
        raise InputError(path, 0, "no such file")
    try:
        if path.endswith(".gz"):
            with gzip.open(path, "rt", errors="replace") as f:
                text = f.read()
        else:
            with open(path, errors="replace") as f:
                text = f.read()
    except (OSError, EOFError) as e:
        raise InputError(path, 0, f"cannot read Liberty ({e})")
    cells: dict = {}
    stack = []          # (kind, name)
    pending = None
    for m in _TOK.finditer(text):
        tok = m.group(0)
        if tok.startswith("/*") or tok.startswith('"'):
            continue
        if m.group(1):
            pending = (m.group(1), m.group(2).strip())
            continue
        if tok == "{":
            stack.append(pending or ("?", ""))
            kind, name = stack[-1]
            if kind == "cell" and len(stack) == 2:
                cells.setdefault(name, {})
            elif kind == "pin" and len(stack) == 3 and stack[1][0] == "cell":
                cells[stack[1][1]].setdefault(name, {"direction": "", "clock": False})
            pending = None
        elif tok == "}":
            if not stack:
                line = text.count("\n", 0, m.start()) + 1
                raise InputError(path, line, "unbalanced '}'")
            stack.pop()
        elif m.group(3):
            if len(stack) == 3 and stack[2][0] == "pin" and stack[1][0] == "cell":
                pin = cells[stack[1][1]][stack[2][1]]
                k, v = m.group(3), m.group(4).strip()
                if k == "direction":
                    pin["direction"] = v
                elif k == "clock":
                    pin["clock"] = v == "true"
    if stack:
        raise InputError(path, text.count("\n") + 1, "unexpected end of Liberty (unclosed '{')")
    for c in cells.values():
        for k in [k for k, v in c.items() if v["direction"] == "internal"]:
            del c[k]
    if not cells:
        raise InputError(path, 0, "no cell groups found in Liberty")
    return cells
