"""bench-check (`python3 -m umcheck.bench`): umcheck on the kit's whole sky130_fd_sc_hd, every
ordered pair in N and FN.  The pair count is fixed by the kit (430 cells paired, 739600 seams);
the figure is its CPU time (figure.bench_check_cpu: the stated "< 60 s" held even on one free
core; a wall time measured beside the other tests of a CI run follows their load).  The bench writes its figures to
build/figures/bench_check.txt (what README points to)."""
import re
import subprocess
import sys

from conftest import ROOT
from umcheck import rules as rules_mod
from umcheck.unmet import judge

RULES = rules_mod.load()


def test_bench_check_on_hd(tmp_path):
    fig = ROOT / "build" / "figures" / "bench_check.txt"      # .ci/run prints it
    r = subprocess.run([sys.executable, "-m", "umcheck.bench", "--jobs", "2", "--out", str(tmp_path / "o"),
                        "--figures", str(fig)], capture_output=True, text=True, cwd=ROOT)
    assert r.returncode == 0, r.stdout[-2000:] + r.stderr[-2000:]
    m = re.search(r"wall ([\d.]+) s, cpu ([\d.]+) s, (\d+) seams, (\d+) seams/s, peak RSS (\d+) MB", r.stdout)
    assert m, r.stdout
    wall, cpu, seams = float(m[1]), float(m[2]), int(m[3])
    assert seams == 739600, r.stdout                 # 430 x 430 ordered pairs x 4 orientation pairs
    assert re.search(r"umcheck: FAIL: \d+ finding\(s\)", r.stdout), r.stdout   # the kit has findings
    assert m[0] in fig.read_text()
    assert 0 < wall and 0 < cpu < 4 * wall, r.stdout           # 2 jobs: the CPU of both is counted
    judge("check.bench_cpu", "bench-check on sky130_fd_sc_hd, CPU of all jobs", cpu, "<=",
          RULES["figure.bench_check_cpu"], "s", "tests/test_figures_bench.py",
          f"{seams} seams, wall {wall:.1f} s in this run")


def test_bench_needs_pdk_root(tmp_path):
    import os
    env = {k: v for k, v in os.environ.items() if k != "PDK_ROOT"}
    r = subprocess.run([sys.executable, "-m", "umcheck.bench", "--out", str(tmp_path / "o")],
                       capture_output=True, text=True, cwd=ROOT, env=env)
    assert r.returncode == 2 and len(r.stderr.strip().splitlines()) == 1 and "PDK_ROOT" in r.stderr, r.stderr
    assert not (tmp_path / "o").exists()
