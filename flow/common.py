"""Paths, cell list, tool runner shared by the sign-off steps."""
from __future__ import annotations

import os
import re
import shutil
import signal
import subprocess
from pathlib import Path

from umcheck.errors import InputError

REPO = Path(__file__).resolve().parent.parent
BUILD = REPO / "build"
GDS_DIR = BUILD / "gds"
OUT = BUILD / "signoff"
SCHEM_DIR = REPO / "schematics"
VERILOG_DIR = REPO / "verilog"
MAGIC_TCL = Path(__file__).resolve().parent / "magic"

def _library_cells() -> list[str]:
    import sys
    sys.path.insert(0, str(REPO))
    from cells.build import cell_names
    return cell_names()


CELLS = _library_cells()
TAP_CELL = "umc_tap_1"
POWER = ("VPWR", "VGND", "VPB", "VNB")


def pdk() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise InputError("$PDK_ROOT", 0, "PDK_ROOT is not set")
    p = Path(root) / "sky130A"
    if not p.is_dir():
        raise InputError(p, 0, "sky130A kit not found")
    return p


def magicrc() -> Path:
    return pdk() / "libs.tech" / "magic" / "sky130A.magicrc"


def tool(name: str) -> str:
    p = shutil.which(name)
    if not p:
        raise InputError(name, 0, f"tool '{name}' not found on PATH")
    return p


def need_file(path: Path, what: str) -> Path:
    path = Path(path)
    if not path.is_file():
        raise InputError(path, 0, f"missing {what}")
    return path


def run_tree(cmd, **kw) -> subprocess.CompletedProcess:
    """subprocess.run in a session of its own.  No wall-clock limit: every tool of the flows is
    bounded by counts (rule table section "run limits by count").  If the caller is interrupted
    (KeyboardInterrupt, an exception, a pytest stop), the whole process tree (the flow and every
    ngspice/magic it started) is killed, so nothing keeps a CI core busy after it."""
    p = subprocess.Popen(cmd, start_new_session=True, stdout=subprocess.PIPE, stderr=subprocess.PIPE,
                         text=True, **kw)
    try:
        out, err = p.communicate()
    except BaseException:
        kill_tree(p)
        raise
    return subprocess.CompletedProcess(cmd, p.returncode, out, err)


def kill_tree(p: subprocess.Popen) -> None:
    """SIGKILL the process group of `p` (started with start_new_session=True) and reap it."""
    try:
        os.killpg(p.pid, signal.SIGKILL)
    except ProcessLookupError:
        pass
    p.wait()


def spiceinit(folder: Path, rules=None) -> Path:
    """`.spiceinit` for ngspice decks run in `folder`: the kit's combined spinit, plus one
    OpenMP thread per ngspice, plus the iteration limits of the rule table (run.spice_itl1/2/4:
    Newton iterations of the operating point, of a DC sweep point and of a transient time
    point; with tstop and the time step of the deck they bound a run by counts).  ngspice sets
    its own thread count (default 2, OMP_NUM_THREADS is not read); its second thread spins at
    the barrier, and with more ngspice than cores it made a 64-vector sign-off deck take 150 s
    of CPU instead of 15 s (measured, 6 decks on 2 cores).  The flows already run one ngspice
    per core.  `rules`: a loaded table (default: rules.load())."""
    from umcheck import rules as rules_mod
    r = rules if rules is not None else rules_mod.load()
    p = Path(folder) / ".spiceinit"
    text = (pdk() / "libs.tech" / "combined" / "spinit").read_text()
    p.write_text(text + "\n* umc: one OpenMP thread per ngspice session\nset num_threads=1\n"
                 "* umc: iteration limits (rules/umc.rules, run limits by count)\n"
                 f"option itl1={r['run.spice_itl1']} itl2={r['run.spice_itl2']} itl4={r['run.spice_itl4']}\n")
    return p


def run(cmd: list[str], cwd: Path, log: Path, env: dict | None = None) -> str:
    """Run a tool, write stdout+stderr to log, return the text.  No wall-clock limit: the tool
    is bounded by counts (its input, the rule table's run limits)."""
    full = dict(os.environ, **env) if env else None
    r = subprocess.run(cmd, cwd=cwd, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                       text=True, env=full)
    log.write_text(r.stdout)
    return r.stdout


def magic(script: Path, cwd: Path, log: Path) -> str:
    return run([tool("magic"), "-dnull", "-noconsole", "-rcfile", str(magicrc()), str(script)],
               cwd, log)


def template(name: str, **subs) -> str:
    """A Magic Tcl template from flow/magic with @KEY@ fields substituted."""
    text = (MAGIC_TCL / name).read_text()
    for k, v in subs.items():
        text = text.replace(f"@{k}@", str(v))
    left = re.findall(r"@[A-Z_]+@", text)
    if left:
        raise InputError(MAGIC_TCL / name, 0, f"unfilled template fields {left}")
    return text


_PORT = re.compile(r"^\s*(input|output|inout)\b([^;]*);", re.M)


def verilog_ports(cell: str, vdir: Path | None = None) -> tuple[list[str], list[str]]:
    """(inputs, outputs) of the cell's Verilog model, in declaration order, power pins left out."""
    path = need_file(Path(vdir or VERILOG_DIR) / f"{cell}.v", "Verilog model")
    text = path.read_text()
    text = re.sub(r"`ifdef\s+USE_POWER_PINS.*?`endif", "", text, flags=re.S)
    text = re.sub(r"//[^\n]*", "", text)
    ins, outs = [], []
    for kind, names in _PORT.findall(text):
        names = re.sub(r"\b(wire|reg)\b", "", names)
        for n in (x.strip() for x in names.split(",")):
            if n:
                (ins if kind == "input" else outs).append(n)
    return ins, outs


def cell_gds(cell: str, gds_dir: Path | None = None) -> Path:
    return need_file(Path(gds_dir or GDS_DIR) / f"{cell}.gds", f"GDS of {cell} (run python3 cells/build.py)")
