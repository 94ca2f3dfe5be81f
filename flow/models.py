"""Device models for ngspice, trimmed to the devices a deck uses.

The kit's `libs.tech/combined/sky130.lib.spice` section (tt, ss, ff, ...) loads every device of
the kit: about 10 s of CPU per ngspice session, more than most of our decks simulate.
`lib_for(section, devices)` writes (once, atomically, under build/models/) a library file with
one section of the same name that keeps the section's own lines (its .param lines and the
parameter and global-model includes) and, in place of `continuous/models_fet.spice`, only the
`.subckt` of each device asked for, copied from that file; the other model families (bjt,
diodes, resistors, capacitors, the legacy discrete and rescap files) are left out.  Read from
$PDK_ROOT at run time; nothing of the kit is committed.  A deck using a device not asked for
fails in ngspice (unknown subcircuit), never silently.

  `.lib {lib_for("tt", devices_in(netlist_text))} tt`
"""
from __future__ import annotations

import hashlib
import os
import re
from pathlib import Path

from flow.common import BUILD, pdk

_DEV = re.compile(r"\bsky130_fd_pr__\w+")
FET_FILE = "continuous/models_fet.spice"


def combined() -> Path:
    return pdk() / "libs.tech" / "combined" / "sky130.lib.spice"


def devices_in(*texts: str) -> list[str]:
    """The kit device names a netlist uses (sorted, each once)."""
    return sorted({m for t in texts for m in _DEV.findall(t)})


def _section(text: str, section: str, path: Path) -> list[str]:
    m = re.search(rf"^\.lib\s+{re.escape(section)}\s*$(.*?)^\.endl\s+{re.escape(section)}\s*$", text, re.M | re.S)
    if not m:
        raise RuntimeError(f"{path}: no section '{section}'")
    return m[1].strip("\n").splitlines()


def _subckts(text: str, names: list[str], path: Path) -> list[str]:
    out = []
    for n in names:
        m = re.search(rf"^\.subckt\s+{re.escape(n)}\s.*?^\.ends\s+{re.escape(n)}\s*$", text, re.M | re.S)
        if not m:
            raise RuntimeError(f"{path}: no .subckt {n}")
        out += m[0].splitlines()
    return out


def trimmed_text(section: str, devices: list[str]) -> str:
    lib = combined()
    base = lib.parent
    lines = []
    keep = ("continuous/parameters_", "continuous/models_global.spice")
    for line in _section(lib.read_text(), section, lib):
        inc = re.match(r"^\.include\s+\"?([^\"\s]+)\"?", line)
        if not inc:
            lines.append(line)
        elif inc[1] == FET_FILE:
            fets = base / FET_FILE
            lines.append(f"* {FET_FILE}: only {', '.join(devices)}")
            lines += _subckts(fets.read_text(), devices, fets)
        elif inc[1].startswith(keep):
            lines.append(f".include {base / inc[1]}")
        else:
            lines.append(f"* left out: {inc[1]}")
    head = [f"* {lib} section {section}, trimmed to {', '.join(devices)} (flow/models.py)"]
    return "\n".join(head + [f".lib {section}"] + lines + [f".endl {section}"]) + "\n"


def lib_for(section: str, devices: list[str], out: Path | None = None) -> Path:
    """The trimmed library file for `section` and `devices` (made once; same content, same file)."""
    devices = sorted(set(devices))
    if not devices:
        raise ValueError("no device to load")
    text = trimmed_text(section, devices)
    key = hashlib.sha1(text.encode()).hexdigest()[:12]
    out = Path(out or BUILD / "models")
    out.mkdir(parents=True, exist_ok=True)
    path = out / f"sky130_{section}_{key}.lib.spice"
    if not path.is_file() or path.read_text() != text:
        tmp = path.with_name(f".{path.name}.{os.getpid()}")
        tmp.write_text(text)
        os.replace(tmp, path)
    return path
