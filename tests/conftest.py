import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from flow.common import run_tree  # noqa: E402,F401  (tests import it from here)

def pytest_configure(config):
    """The suite needs the kit and the flow (flow/tools.py FOLDERS): a missing one stops the run
    with one line."""
    from flow.tools import folder_errors
    for e in folder_errors()[:1]:
        raise pytest.UsageError(e)


def need_files(*paths):
    """Fail (never skip) when a file of the kit the test reads is missing."""
    for p in paths:
        if not os.path.exists(p):
            pytest.fail(f"{p}: missing (the kit under $PDK_ROOT and the flow under $FLOW_HOME are required)")


@pytest.fixture(scope="session")
def umc_gds():
    """Our library built from source into build/gds (`make test` builds it first; built here
    under a lock when missing, so parallel workers build it once)."""
    import fcntl
    out = ROOT / "build" / "gds"
    out.mkdir(parents=True, exist_ok=True)
    with open(ROOT / "build" / ".gds.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if not (out / "umc.gds").exists():
            subprocess.run([sys.executable, str(ROOT / "cells" / "build.py"), "--out", str(out)],
                           check=True, capture_output=True)
    return out / "umc.gds"


# ---- per-file time table, written at the end of the session (CI prints it): per test file
# the wall span (first test's start to last test's end, fixtures included; with --dist loadfile
# a file runs in one worker) and the summed test time, and the worker that ran it
_times: dict = {}         # file -> [start, end, summed]


def pytest_runtest_logstart(nodeid, location):
    import time
    f = nodeid.split("::")[0]
    _times.setdefault(f, [time.time(), time.time(), 0.0])


def pytest_runtest_logreport(report):
    import time
    f = report.nodeid.split("::")[0]
    rec = _times.setdefault(f, [time.time(), time.time(), 0.0])
    rec[1] = max(rec[1], time.time())
    rec[2] += report.duration


def pytest_sessionfinish(session, exitstatus):
    worker = os.environ.get("PYTEST_XDIST_WORKER")
    if worker:
        # each worker writes its part; the controller merges
        out = ROOT / "build" / f"test_times.{worker}"
        out.parent.mkdir(exist_ok=True)
        out.write_text("".join(f"{k}\t{a}\t{b}\t{s}\t{worker}\n" for k, (a, b, s) in _times.items()))
        return
    merged = {k: (a, b, s, "main") for k, (a, b, s) in _times.items()}
    for p in (ROOT / "build").glob("test_times.gw*"):
        for line in p.read_text().splitlines():
            k, a, b, s, w = line.split("\t")
            merged[k] = (float(a), float(b), float(s), w)
        p.unlink()
    t0 = min((v[0] for v in merged.values()), default=0.0)
    lines = [f"{'test file':40s} {'start':>6s} {'wall':>6s} {'summed':>7s}  worker"]
    lines += [f"{k:40s} {a - t0:5.0f}s {b - a:5.0f}s {s:6.0f}s  {w}"
              for k, (a, b, s, w) in sorted(merged.items(), key=lambda kv: -(kv[1][1] - kv[1][0]))]
    if merged:
        lines.append(f"{'all test files (wall)':40s} {'':6s} {max(v[1] for v in merged.values()) - t0:5.0f}s")
    (ROOT / "build").mkdir(exist_ok=True)
    (ROOT / "build" / "test_times.txt").write_text("\n".join(lines) + "\n")
    if exitstatus == 5:
        session.exitstatus = 1  # no tests collected is a failure
