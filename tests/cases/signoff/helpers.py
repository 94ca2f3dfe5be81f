"""Shared by tests/test_signoff_*.py: good cell GDS files and broken copies in a tmp dir."""
from __future__ import annotations

import importlib.util
import shutil
import subprocess
import sys
from pathlib import Path

REPO = Path(__file__).resolve().parents[3]
GDS = REPO / "build" / "gds"

_spec = importlib.util.spec_from_file_location("break_cell", Path(__file__).with_name("break_cell.py"))
break_cell = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(break_cell)


def good_gds() -> Path:
    """build/gds, built by cells/build.py when missing."""
    import fcntl
    GDS.mkdir(parents=True, exist_ok=True)
    with open(REPO / "build" / ".gds.lock", "w") as lock:      # one build for all workers
        fcntl.flock(lock, fcntl.LOCK_EX)
        if not (GDS / "umc.gds").is_file():
            subprocess.run([sys.executable, "cells/build.py"], cwd=REPO, check=True)
    return GDS


def broken_dir(tmp: Path, kind: str, cell: str, **kw) -> tuple[Path, str]:
    """A GDS folder holding the broken `cell` and a good tap cell. Returns (dir, what)."""
    src = good_gds()
    d = Path(tmp) / kind
    d.mkdir(parents=True, exist_ok=True)
    what = break_cell.make(kind, src / f"{cell}.gds", d / f"{cell}.gds", **kw)
    if cell != "umc_tap_1":
        shutil.copy(src / "umc_tap_1.gds", d / "umc_tap_1.gds")
    return d, what


def signoff(gds_dir: Path, out: Path, cells, steps) -> tuple[int, str]:
    from flow.common import run_tree
    r = run_tree([sys.executable, "-m", "flow.signoff", "--cells", *cells, "--steps", steps,
                  "--gds-dir", str(gds_dir), "--out", str(out)], cwd=REPO)
    return r.returncode, r.stdout + r.stderr
