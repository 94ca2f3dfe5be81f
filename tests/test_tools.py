"""`python3 -m flow.tools` (called by `make tools` before the tests): every tool the project calls
gives a version line; a tool missing from PATH, or an unset $PDK_ROOT / $FLOW_HOME, is one line
naming it and a non-zero exit."""
import os
import shutil
import subprocess
import sys

from conftest import ROOT
from flow.tools import TOOLS


def _run(env, *args):
    return subprocess.run([sys.executable, "-m", "flow.tools", *args], capture_output=True, text=True,
                          cwd=ROOT, env=env)


def test_every_tool_has_a_version_line(tmp_path):
    r = _run(dict(os.environ), "--out", str(tmp_path / "tools.txt"))
    assert r.returncode == 0, r.stderr
    lines = (tmp_path / "tools.txt").read_text().splitlines()
    assert [l.split()[0] for l in lines] == list(TOOLS) + ["$PDK_ROOT", "$FLOW_HOME"]
    assert all("no version line" not in l for l in lines), lines


def test_missing_tool_is_one_line(tmp_path):
    bin_ = tmp_path / "bin"
    bin_.mkdir()
    for t in TOOLS:
        if t != "netgen":
            os.symlink(shutil.which(t), bin_ / t)
    r = _run(dict(os.environ, PATH=str(bin_)))
    assert r.returncode == 1 and r.stdout == ""
    assert r.stderr.strip().splitlines() == [r.stderr.strip()] and r.stderr.startswith("tools: netgen: not found"), r.stderr


def test_unset_flow_home_is_one_line():
    env = {k: v for k, v in os.environ.items() if k != "FLOW_HOME"}
    r = _run(env)
    assert r.returncode == 1 and r.stderr.strip() == "tools: $FLOW_HOME: not set (README: the kit and the flow are required)"
