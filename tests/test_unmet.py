"""The unmet list (reports/unmet.md, umcheck/unmet.py) is live: a shortfall without a row fails,
a row whose figure is met fails, a row no check measured fails the end-of-run check, and a bad
list is one line naming file and line.  The real list parses and every row names its command."""
import json
import os
import subprocess
import sys

import pytest

from conftest import ROOT
from umcheck import unmet
from umcheck.errors import InputError

HEAD = "| key | figure | target | measured | where measured | command |\n|---|---|---|---|---|---|\n"
ROW = "| `x.slow` | a planted figure | <= 10 s | 20 s | tests/test_unmet.py | `true` |\n"


@pytest.fixture
def figs(tmp_path, monkeypatch):
    d = tmp_path / "figures"
    lst = tmp_path / "unmet.md"
    lst.write_text("# list\n\n" + HEAD + ROW)
    monkeypatch.setenv("UMC_FIGURES", str(d))
    monkeypatch.setenv("UMC_UNMET", str(lst))
    return d, lst


def test_real_list_parses_and_names_commands():
    rows = unmet.load()
    assert rows, "reports/unmet.md has no row: fine only when every figure is met (then drop this assert)"
    for k, r in rows.items():
        assert r["command"].startswith("`") and r["where measured"].startswith("tests/"), r


def test_listed_shortfall_passes(figs):
    rec = unmet.judge("x.slow", "a planted figure", 20, "<=", 10, "s", "here")
    assert not rec["met"] and json.loads((figs[0] / "x.slow.json").read_text())["measured"] == 20


def test_unlisted_shortfall_fails(figs):
    with pytest.raises(AssertionError, match="not a row"):
        unmet.judge("x.other", "another planted figure", 20, "<=", 10, "s", "here")


def test_met_row_fails_until_removed(figs):
    with pytest.raises(AssertionError, match="remove its row"):
        unmet.judge("x.slow", "a planted figure", 5, "<=", 10, "s", "here")


def test_met_unlisted_figure_passes(figs):
    assert unmet.judge("x.fast", "a met figure", 5, "<=", 10, "s", "here")["met"]


@pytest.mark.parametrize("sense,measured,target,ok", [(">=", 0.69, 0.70, False), (">=", 0.70, 0.70, True),
                                                      ("<=", 300.1, 300, False), ("==", 3, 3, True)])
def test_sense(sense, measured, target, ok):
    assert unmet.met(measured, sense, target) is ok


def test_end_check_finds_unmeasured_row_and_passes_when_measured(figs):
    d, lst = figs
    env = dict(os.environ, UMC_FIGURES=str(d), UMC_UNMET=str(lst))
    r = subprocess.run([sys.executable, "-m", "umcheck.unmet", "--check"], capture_output=True, text=True,
                       cwd=ROOT, env=env)
    assert r.returncode == 1 and "row x.slow: no check measured it" in r.stdout, r.stdout
    unmet.record("x.slow", "a planted figure", 20, "<=", 10, "s", "here")
    r = subprocess.run([sys.executable, "-m", "umcheck.unmet", "--check"], capture_output=True, text=True,
                       cwd=ROOT, env=env)
    assert r.returncode == 0 and "list agrees with the run" in r.stdout and "| `x.slow` |" in r.stdout, r.stdout
    unmet.record("x.other", "an unlisted shortfall", 20, "<=", 10, "s", "here")
    r = subprocess.run([sys.executable, "-m", "umcheck.unmet", "--check"], capture_output=True, text=True,
                       cwd=ROOT, env=env)
    assert r.returncode == 1 and "x.other not met" in r.stdout, r.stdout


@pytest.mark.parametrize("text,line,what", [
    (HEAD + "| x.slow | f | t | m | w | c |\n", 3, "back-quoted key"),
    (HEAD + ROW + ROW, 4, "duplicate key"),
    (HEAD + "| `x.slow` | f | t | m | w |\n", 3, "5 columns"),
    ("| key | figure |\n", 1, "table header"),
    (HEAD + "| `x.slow` | f |  | m | w | c |\n", 3, "empty column"),
])
def test_bad_list_one_line(tmp_path, text, line, what):
    p = tmp_path / "unmet.md"
    p.write_text(text)
    with pytest.raises(InputError, match=what) as e:
        unmet.load(p)
    assert e.value.line == line and str(e.value).startswith(f"{p}:{line}:")
    r = subprocess.run([sys.executable, "-m", "umcheck.unmet", "--list", str(p), "--figures", str(tmp_path / "f")],
                       capture_output=True, text=True, cwd=ROOT)
    assert r.returncode == 2 and r.stdout == "" and r.stderr.strip().count("\n") == 0 and f"{p}:{line}:" in r.stderr
