"""Characterization in CI (`python3 -m char.run --check`): the whole library's Liberty at
tt_025C_1v80 is regenerated from the built cells and must equal lib/ line for line (the
numbers to their printed digits); the run's CPU time is the measured figure of the stated
"one corner in 5 minutes on 2 cores" (figure.char_corner_2core), and the count of corners CI
regenerates is the figure figure.char_ci_corners.  Both are rows of reports/unmet.md until met."""
import resource
import subprocess
import sys

from conftest import ROOT
from umcheck import rules as rules_mod
from umcheck.unmet import judge

RULES = rules_mod.load()
CI_CORNERS = ("tt_025C_1v80",)      # corners regenerated here (ss and ff: figure.char_ci_corners)
JOBS = 2


def _cpu():
    ru = resource.getrusage(resource.RUSAGE_CHILDREN)
    return ru.ru_utime + ru.ru_stime


def test_liberty_regenerates_identically(umc_gds):
    where = "tests/test_figures_char.py"
    cmd = [sys.executable, "-m", "char.run", "--check", "-j", str(JOBS), "--gds", str(umc_gds.parent)]
    for c in CI_CORNERS:
        cmd += ["--corner", c]
    c0 = _cpu()
    r = subprocess.run(cmd, capture_output=True, text=True, cwd=ROOT)
    cpu = (_cpu() - c0) / len(CI_CORNERS)
    print(r.stdout[-3000:])
    judge("char.corner_2core", "characterization of one corner on 2 cores (CPU-s / 2)", round(cpu / 2, 1),
          "<=", RULES["figure.char_corner_2core"], "s", where,
          f"{cpu:.0f} CPU-s a corner over {', '.join(CI_CORNERS)}, -j {JOBS}")
    judge("char.ci_corners", "Liberty corners CI regenerates and compares with lib/", len(CI_CORNERS),
          ">=", RULES["figure.char_ci_corners"], "corners", where, ", ".join(CI_CORNERS))
    assert r.returncode == 0 and "check: OK, identical" in r.stdout, r.stdout[-3000:] + r.stderr[-2000:]
