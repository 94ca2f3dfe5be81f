"""Limits by count, never by seconds: no code of the flows or tests puts a wall-clock limit on
a run; openroad's iterative steps and ngspice's Newton iterations take their limits from the
rule table (rules/umc.rules, "run limits by count"); run_tree still kills a whole process tree
when its caller is interrupted."""
from __future__ import annotations

import io
import re
import subprocess
import sys
import time
import tokenize
from pathlib import Path

import pytest

from conftest import ROOT
from block import run as block_run
from flow import common
from umcheck import rules as rules_mod

# the Python trees of the project
TREES = ("flow", "block", "char", "cells", "umcheck", "verify", "tests", "platform")
OTHERS: set = set()      # files left out of the scan (none)
# names that only serve a wall-clock limit
CLOCK_NAMES = {"timeout", "Timer", "TimeoutExpired", "alarm", "setitimer"}


def wall_clock_limits(text: str) -> list[tuple[int, str]]:
    """(line, name) of every code token (not a string or comment) that sets or handles a
    wall-clock limit."""
    out = []
    for tok in tokenize.generate_tokens(io.StringIO(text).readline):
        if tok.type == tokenize.NAME and tok.string in CLOCK_NAMES:
            out.append((tok.start[0], tok.string))
    return out


def test_scanner_sees_a_planted_timeout():
    planted = 'import subprocess\nsubprocess.run(["x"], ' + 'time' + 'out=600)\n'     # split: no literal in this file
    assert wall_clock_limits(planted) == [(2, "timeout")]
    timer = "import threading\nt = threading.Timer(5, print)\n"
    assert wall_clock_limits(timer) == [(2, "Timer")]
    # prose about there being none is not a limit
    assert wall_clock_limits('def f():\n    """no timeout: bounded by counts"""  # nor timeout here\n') == []


def test_no_wall_clock_limit_in_the_code():
    found, scanned = {}, set()
    for tree in TREES:
        for p in sorted((ROOT / tree).rglob("*.py")):
            rel = p.relative_to(ROOT).as_posix()
            if rel in OTHERS:
                continue
            scanned.add(rel)
            hits = wall_clock_limits(p.read_text())
            if hits:
                found[rel] = hits
    assert {"flow/common.py", "block/run.py", "block/signoff.py", "tests/test_views_lib.py",
            "tests/cases/signoff/helpers.py"} <= scanned
    assert found == {}, found


# ---------------------------------------------------------------- openroad (block/flow.tcl)
# command -> (its iteration-limit option, the variable block/run.py sets from the table)
OPENROAD = {
    "detailed_route": ("-droute_end_iter", "UMC_DRT_END_ITER"),
    "global_route": ("-congestion_iterations", "UMC_GRT_ITER"),
    "repair_timing": ("-max_passes", "UMC_RT_PASSES"),
    "global_placement": ("-initial_place_max_iter", "UMC_GPL_INIT_ITER"),
}


def unbounded_commands(tcl: str) -> list[str]:
    """Commands of the openroad script that run without their limit taken from the table."""
    text = re.sub(r"\\\n\s*", " ", tcl)                 # join continued lines
    bad = []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] not in OPENROAD:
            continue
        opt, var = OPENROAD[words[0]]
        if f"{opt} [env {var}]" not in line:
            bad.append(line.strip())
    return bad


def test_openroad_script_takes_every_limit_from_the_table():
    tcl = block_run.FLOW_TCL.read_text()
    commands = [c for c in OPENROAD if re.search(rf"^\s*{c}\b", tcl, re.M)]
    assert sorted(commands) == sorted(OPENROAD), commands       # every one is used
    assert unbounded_commands(tcl) == []
    # a planted literal (or a missing option) is caught
    planted = tcl.replace("-droute_end_iter [env UMC_DRT_END_ITER]", "-droute_end_iter 64")
    assert planted != tcl and len(unbounded_commands(planted)) == 1
    planted = tcl.replace(" -congestion_iterations [env UMC_GRT_ITER]", "", 1)
    assert planted != tcl and len(unbounded_commands(planted)) == 1
    # block/run.py hands openroad exactly these variables, from the rule table
    r = rules_mod.load()
    env = block_run.limits_env(r)
    assert set(env) == {v for _, v in OPENROAD.values()}
    assert env["UMC_DRT_END_ITER"] == str(r["run.droute_end_iter"])
    assert env["UMC_GRT_ITER"] == str(r["run.groute_congestion_iter"])
    assert env["UMC_RT_PASSES"] == str(r["run.repair_timing_passes"])
    assert env["UMC_GPL_INIT_ITER"] == str(r["run.gpl_initial_iter"])


def _table_copy(tmp_path, changes: dict) -> Path:
    text = rules_mod.DEFAULT_PATH.read_text()
    for key, value in changes.items():
        text, n = re.subn(rf"^({re.escape(key)}\s+)\S+", rf"\g<1>{value}", text, flags=re.M)
        assert n == 1, key
    p = tmp_path / "umc.rules"
    p.write_text(text)
    return p


def test_openroad_limits_follow_the_table(tmp_path):
    """A different table gives openroad different limits (the rows are what the flow uses)."""
    r = rules_mod.load(_table_copy(tmp_path, {"run.droute_end_iter": 80, "run.groute_congestion_iter": 60}))
    env = block_run.limits_env(r)
    assert env["UMC_DRT_END_ITER"] == "80" and env["UMC_GRT_ITER"] == "60"


def test_a_limit_row_must_be_a_whole_count(tmp_path):
    with pytest.raises(Exception, match="run.droute_end_iter"):
        rules_mod.load(_table_copy(tmp_path, {"run.droute_end_iter": "64.5"}))


# ---------------------------------------------------------------- ngspice (flow/common.py spiceinit)
DECK = """* diode rectifier: Newton iterations at every time point
V1 a 0 sin(0 5 1g)
R1 a b 100
D1 b c dmod
C1 c 0 1p
R2 c 0 10k
.model dmod d(is=1e-14 n=1)
.tran 1p 5n
.control
run
option
meas tran vc find v(c) at=4.9n
echo sim_done = 1
.endc
.end
"""


def _ngspice(work: Path, rules=None) -> str:
    work.mkdir(parents=True, exist_ok=True)
    common.spiceinit(work, rules)
    (work / "d.sp").write_text(DECK)
    r = subprocess.run([common.tool("ngspice"), "-b", "d.sp"], cwd=work, capture_output=True, text=True)
    return r.stdout + r.stderr


def _itl(out: str) -> dict:
    return {k: int(v) for k, v in re.findall(r"^(itl[124]) \([^)]*\) = (\d+)", out, re.M)}


def test_ngspice_runs_with_the_table_iteration_limits(tmp_path):
    r = rules_mod.load()
    (tmp_path / "x").mkdir()
    text = common.spiceinit(tmp_path / "x").read_text()
    assert "set num_threads=1" in text and f"itl4={r['run.spice_itl4']}" in text
    out = _ngspice(tmp_path / "table")
    assert _itl(out) == {"itl1": r["run.spice_itl1"], "itl2": r["run.spice_itl2"], "itl4": r["run.spice_itl4"]}, out
    assert re.search(r"^sim_done = 1", out, re.M), out            # converged within them
    vc = float(re.search(r"^vc\s+=\s+(\S+)", out, re.M).group(1))
    assert 3.0 < vc < 5.0, vc
    # a table with other limits: ngspice runs with those (the rows are what ngspice uses)
    other = rules_mod.load(_table_copy(tmp_path, {"run.spice_itl1": 150, "run.spice_itl2": 60, "run.spice_itl4": 20}))
    assert _itl(_ngspice(tmp_path / "other", other)) == {"itl1": 150, "itl2": 60, "itl4": 20}


# ---------------------------------------------------------------- run_tree
def _alive(pid: int) -> bool:
    try:
        state = Path(f"/proc/{pid}/stat").read_text().rsplit(")", 1)[1].split()[0]
    except (FileNotFoundError, ProcessLookupError):
        return False
    return state not in ("Z", "X")


def _gone(pid: int, polls: int = 500) -> bool:
    """True once `pid` is dead, checked at most `polls` times (a count, 10 ms apart)."""
    for _ in range(polls):
        if not _alive(pid):
            return True
        time.sleep(0.01)
    return False


def _interrupt_when_started(pidfile: Path):
    """A Popen.communicate that waits until the grandchild is up, then is interrupted."""
    def communicate(self, *a, **kw):
        for _ in range(500):
            if pidfile.is_file() and pidfile.read_text().strip():
                break
            time.sleep(0.01)
        raise KeyboardInterrupt
    return communicate


def _tree_cmd(pidfile: Path) -> list[str]:
    return ["sh", "-c", f"sleep 600 & echo $! > {pidfile}; wait"]


def test_run_tree_kills_the_tree_when_interrupted(tmp_path, monkeypatch):
    pidfile = tmp_path / "pid"
    monkeypatch.setattr(subprocess.Popen, "communicate", _interrupt_when_started(pidfile))
    with pytest.raises(KeyboardInterrupt):
        common.run_tree(_tree_cmd(pidfile))
    monkeypatch.undo()
    pid = int(pidfile.read_text())
    assert _gone(pid), f"grandchild {pid} still running after run_tree was interrupted"


def test_the_kill_check_sees_a_surviving_grandchild(tmp_path):
    """The check above can fail: a plain Popen interrupted the same way leaves the grandchild."""
    pidfile = tmp_path / "pid"
    p = subprocess.Popen(_tree_cmd(pidfile), start_new_session=True)
    try:
        with pytest.raises(KeyboardInterrupt):
            _interrupt_when_started(pidfile)(p)
        pid = int(pidfile.read_text())
        assert _alive(pid) and not _gone(pid, polls=5)
    finally:
        common.kill_tree(p)
    assert _gone(pid)


def test_run_tree_returns_the_result():
    r = common.run_tree([sys.executable, "-c", "import sys; print('out'); print('err', file=sys.stderr); sys.exit(3)"],
                        cwd=ROOT)
    assert (r.returncode, r.stdout, r.stderr) == (3, "out\n", "err\n")
