"""Characterization in CI: the whole library's Liberty at tt_025C_1v80 is regenerated from the
built cells (`python3 -m char.run --check`) and measured against the stated figure "one corner
in 5 minutes on 2 cores" (figure.char_corner_2core): the run may spend 2 x that in CPU-s
(flow/cpu.py run_within); once it has, the figure is decided (not met) and the run is stopped,
its CPU recorded.  A run that finishes within the figure must also equal lib/ line for line,
and counts as a corner CI regenerates (figure.char_ci_corners).  Both figures are rows of
reports/unmet.md until met."""
import os
import re
import sys

from cells.build import cell_names
from conftest import ROOT
from flow.cpu import run_within
from umcheck import rules as rules_mod
from umcheck.unmet import judge

RULES = rules_mod.load()
CORNER = "tt_025C_1v80"
CORES = 2


def test_characterization_corner_against_its_figure(umc_gds, tmp_path):
    where = "tests/test_figures_char.py"
    figure = RULES["figure.char_corner_2core"]
    cmd = [sys.executable, "-m", "char.run", "--check", "--corner", CORNER, "-j", str(CORES),
           "--gds", str(umc_gds.parent), "--work", str(tmp_path / "char")]
    r = run_within(cmd, CORES * figure, cwd=ROOT, env=dict(os.environ, PYTHONUNBUFFERED="1"))
    print(r.stdout[-3000:], r.stderr[-2000:])
    cells = len(re.findall(rf"^\s+{CORNER} umc_\S+\s+[\d.]+ s of jobs", r.stdout, re.M))
    detail = (f"stopped after {r.cpu:.0f} CPU-s with {cells} of {len(cell_names())} cells done" if r.stopped
              else f"{r.cpu:.0f} CPU-s, -j {CORES}") + f", {CORNER}"
    judge("char.corner_2core", "characterization of one corner on 2 cores (CPU-s / 2)", round(r.cpu / CORES, 1),
          "<=", figure, "s", where, detail)
    done = 0 if r.stopped else 1
    judge("char.ci_corners", "Liberty corners CI regenerates and compares with lib/", done, ">=",
          RULES["figure.char_ci_corners"], "corners", where, CORNER if done else "none finished")
    if not r.stopped:
        assert r.returncode == 0 and "check: OK, identical" in r.stdout, r.stdout[-3000:] + r.stderr[-2000:]
