"""Environment variables that change a result are named in the report of the run that uses
them (`env: NAME=value`), and absent from it when unset; $PDK_ROOT and $FLOW_HOME have no
fallback: a run without one stops with one line naming it, a non-zero exit and no output."""
from __future__ import annotations

import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import ROOT
from umcheck.errors import InputError

# every result-changing variable the project reads (reports must not inherit them from the
# shell running the tests)
RESULT_ENV = ("UMC_ROUTE_TRIES", "UMC_RULES", "UMC_VIEWS")


def _env(**set_) -> dict:
    env = {k: v for k, v in os.environ.items() if k not in RESULT_ENV}
    env.update(set_)
    return env


def _py(args, env, cwd=ROOT) -> subprocess.CompletedProcess:
    return subprocess.run([sys.executable] + args, cwd=cwd, env=env, capture_output=True, text=True)


# ---------------------------------------------------------------- cells/build.py
def _build(tmp_path, name, env):
    return _py([str(ROOT / "cells" / "build.py"), "--out", str(tmp_path / name), "--cells", "umc_xor2_1"], env)


def test_build_summary_names_route_tries(tmp_path):
    """UMC_ROUTE_TRIES (cells/stick.py) set: the build summary line names it; unset: no env."""
    r = _build(tmp_path, "set", _env(UMC_ROUTE_TRIES="40"))
    assert r.returncode == 0, r.stderr
    summary = [l for l in r.stdout.splitlines() if l.startswith("cells: ")]
    assert summary == [f"cells: 1 written to {tmp_path / 'set'}/umc.gds; env: UMC_ROUTE_TRIES=40"], r.stdout
    r = _build(tmp_path, "unset", _env())
    assert r.returncode == 0, r.stderr
    assert "env:" not in r.stdout and f"cells: 1 written to {tmp_path / 'unset'}/umc.gds" in r.stdout, r.stdout


def test_build_rejects_an_unknown_cell(tmp_path):
    r = _py([str(ROOT / "cells" / "build.py"), "--out", str(tmp_path / "x"), "--cells", "nokit_inv"], _env())
    assert r.returncode == 2 and r.stderr.strip().splitlines() == ["error: --cells: not a library cell: nokit_inv"]
    assert not (tmp_path / "x").exists()


# ---------------------------------------------------------------- block/run.py
def _block(tmp_path, name, env):
    out = tmp_path / name
    r = _py(["-m", "block.run", "--out", str(out), "--stop-after", "synth", "--cores", "1"], env)
    return r, out


def test_block_summary_names_views(tmp_path):
    """UMC_VIEWS (platform/umc/config.py) set: the block summary, its results.json and its
    output name it; unset: none of them does."""
    views = tmp_path / "views"
    views.mkdir()
    r, out = _block(tmp_path, "set", _env(UMC_VIEWS=str(views)))
    assert r.returncode == 0, r.stdout + r.stderr
    line = f"env: UMC_VIEWS={views}"
    assert line in (out / "summary.txt").read_text().splitlines()
    assert json.loads((out / "results.json").read_text())["env"] == {"UMC_VIEWS": str(views)}
    assert line in r.stdout
    r, out = _block(tmp_path, "unset", _env())
    assert r.returncode == 0, r.stdout + r.stderr
    assert "env:" not in (out / "summary.txt").read_text() and "env:" not in r.stdout
    assert json.loads((out / "results.json").read_text())["env"] == {}


def test_block_summary_states_its_limits(tmp_path):
    from umcheck import rules as rules_mod
    r = rules_mod.load()
    res, out = _block(tmp_path, "b", _env())
    assert res.returncode == 0, res.stdout + res.stderr
    text = (out / "summary.txt").read_text()
    assert f"run.droute_end_iter {r['run.droute_end_iter']}" in text, text


# ---------------------------------------------------------------- no fallback for the kit / ORFS
@pytest.mark.parametrize("var", ["FLOW_HOME", "PDK_ROOT"])
def test_block_without_kit_variable_is_one_line(tmp_path, var):
    """Without $FLOW_HOME (or $PDK_ROOT) the block flow stops: exit 2, one line on stderr
    naming the variable, nothing written."""
    env = _env()
    assert env.get(var), f"the test needs {var} set in its own environment"
    del env[var]
    out = tmp_path / "out"
    r = _py(["-m", "block.run", "--out", str(out)], env)
    assert r.returncode == 2, r.stdout + r.stderr
    assert r.stderr.strip().splitlines() == [f"${var}: {var} is not set (no default: set it to the installed location)"]
    assert not out.exists()


def test_platform_paths_follow_the_variables(monkeypatch, tmp_path):
    """The config takes the variables as they are (set: its paths; unset: InputError)."""
    from block import run as block_run
    P = block_run.P
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "orfs"))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    assert P.set_rc_tcl() == tmp_path / "orfs" / "platforms" / "sky130hs" / "setRC.tcl"
    assert P.kit_tlef().is_relative_to(tmp_path / "pdk" / "sky130A")
    monkeypatch.delenv("FLOW_HOME")
    with pytest.raises(InputError, match=r"^\$FLOW_HOME: FLOW_HOME is not set"):
        P.flow_home()
    monkeypatch.setenv("FLOW_HOME", "")
    with pytest.raises(InputError, match="FLOW_HOME"):
        P.set_rc_tcl()
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(InputError, match=r"^\$PDK_ROOT: PDK_ROOT is not set"):
        P.kit_tlef()
