"""Module port lists from a Verilog file (ANSI or non-ANSI headers; `ifdef blocks are
all kept so power ports guarded by USE_POWER_PINS are listed too)."""
from __future__ import annotations

import os
import re

from .errors import InputError

_MOD = re.compile(r"\bmodule\s+(\w+)\s*(?:#\s*\(.*?\)\s*)?\((.*?)\)\s*;", re.S)
_DECL = re.compile(r"\b(input|output|inout)\b([^;]*);")


def parse(path) -> dict:
    """{module: [port names]}"""
    path = str(path)
    if not os.path.exists(path):
        raise InputError(path, 0, "no such file")
    with open(path, errors="replace") as f:
        text = f.read()
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", "", text)
    text = re.sub(r"^\s*`[^\n]*", "", text, flags=re.M)
    mods = {}
    for m in _MOD.finditer(text):
        ports = []
        for part in m.group(2).split(","):
            words = re.findall(r"[A-Za-z_]\w*", re.sub(r"\[[^\]]*\]", "", part))
            words = [w for w in words if w not in ("input", "output", "inout", "wire", "reg", "logic", "signed", "supply0", "supply1")]
            if words:
                ports.append(words[-1])
        mods[m.group(1)] = ports
    if not mods:
        raise InputError(path, 0, "no module found in Verilog")
    return mods
