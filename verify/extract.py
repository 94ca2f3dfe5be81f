"""Magic R+C extraction of one layout cell for the independent bench (its own Magic call).

The cell is read from its GDS (ours from the build, the kit's read at run time from
$PDK_ROOT), flattened, and extracted with resistance and coupling capacitance; the SPICE
netlist is written with W/L in microns (`.option scale=1e-6` in the deck).  Magic orders the
coupling capacitors by a hash that changes between runs: the cards are sorted here, so one
layout gives one netlist text and the simulations repeat to the last digit.
"""
from __future__ import annotations

import os
import re
import shutil
import subprocess
from pathlib import Path

from umcheck.errors import InputError

SCRIPT = """crashbackups stop
drc off
gds readonly true
gds read {gds}
load {top}
cd {work}
extract path {work}
flatten {top}__flat
load {top}__flat
cellname delete {top}
cellname rename {top}__flat {top}
load {top}
select top cell
extract do local
extract do capacitance
extract do coupling
extract do resistance
extract all
ext2sim labels on
ext2sim
extresist tolerance 10
extresist all
ext2spice lvs
ext2spice cthresh 0
ext2spice rthresh 0
ext2spice extresist on
ext2spice -o {out}
quit -noprompt
"""


def kit_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root or not (Path(root) / "sky130A").is_dir():
        raise InputError("$PDK_ROOT", 0, "PDK_ROOT is not set or has no sky130A")
    return Path(root) / "sky130A"


def sorted_caps(text: str) -> str:
    """The capacitor cards in one order: nodes of each in name order, cards sorted by
    (nodes, value), numbered in the slots the capacitors held."""
    lines = text.split("\n")
    slots = [k for k, s in enumerate(lines) if re.match(r"[Cc]\S*\s+\S+\s+\S+\s+\S+\s*$", s)]
    caps = sorted((*sorted(lines[k].split()[1:3]), lines[k].split()[3]) for k in slots)
    for n, (k, (a, b, v)) in enumerate(zip(slots, caps)):
        lines[k] = f"Cx{n} {a} {b} {v}"
    return "\n".join(lines)


def extract(gds: Path, top: str, work: Path) -> Path:
    """The R+C netlist of `top` (a .subckt named `top`), written once per layout into `work`."""
    gds, work = Path(gds).resolve(), Path(work).resolve()
    if not gds.is_file():
        raise InputError(gds, 0, "no such GDS file")
    magic = shutil.which("magic")
    if not magic:
        raise InputError("magic", 0, "tool 'magic' not found on PATH")
    work.mkdir(parents=True, exist_ok=True)
    out = work / f"{top}.rc.spice"
    stamp = work / "source"
    key = f"{gds} {gds.stat().st_size} {gds.stat().st_mtime_ns}\n"
    if out.is_file() and stamp.is_file() and stamp.read_text() == key:
        return out
    out.unlink(missing_ok=True)
    tcl = work / "rc.tcl"
    tcl.write_text(SCRIPT.format(gds=gds, top=top, work=work, out=out))
    rc = kit_root() / "libs.tech" / "magic" / "sky130A.magicrc"
    p = subprocess.run([magic, "-dnull", "-noconsole", "-rcfile", str(rc), str(tcl)], cwd=work,
                       capture_output=True, text=True, stdin=subprocess.DEVNULL)
    (work / "rc.out").write_text(p.stdout + p.stderr)
    if not out.is_file() or f".subckt {top}" not in out.read_text():
        raise InputError(gds, 0, f"Magic extracted no netlist of {top} (see {work / 'rc.out'})")
    out.write_text(sorted_caps(out.read_text()))
    stamp.write_text(key)
    return out


def boundary_area(gds: Path, cell: str) -> float:
    """um2 of the cell's prBoundary (235/4) in its GDS."""
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(gds))
    top, li = ly.cell(cell), ly.find_layer(235, 4)
    box = None if top is None or li is None else top.dbbox_per_layer(li)
    if box is None or box.empty():
        raise InputError(gds, 0, f"{cell}: no prBoundary (235/4)")
    return box.width() * box.height()


def ports(netlist: Path, top: str) -> list[str]:
    """The port order of `.subckt top` (continuation lines joined)."""
    text = re.sub(r"\n\+", " ", Path(netlist).read_text())
    m = re.search(rf"^\.subckt\s+{re.escape(top)}\s+([^\n]*)$", text, re.M)
    if not m:
        raise InputError(netlist, 0, f"no .subckt {top}")
    return [p for p in m[1].split() if "=" not in p]
