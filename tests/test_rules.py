"""The rule table parser: the table loads, and each kind of bad line is rejected with
file:line: reason."""
import subprocess
import sys

import pytest

from conftest import ROOT
from umcheck import rules
from umcheck.errors import InputError

GOOD = (ROOT / "rules" / "umc.rules").read_text()


def test_table_loads_and_is_consistent():
    r = rules.load()
    assert r["site.height"] == pytest.approx(r["row.met1_tracks"] * r["met1.track_pitch"])
    assert r.nm("site.width") == 480 and r.nm("site.height") == 3330
    assert r["licon.5a"] == pytest.approx(0.04)
    assert set(r) == set(rules.SCHEMA)


def _with_line(tmp_path, line, replace=None):
    text = GOOD
    if replace:
        text = text.replace(replace, line, 1)
    else:
        text = text + line + "\n"
    p = tmp_path / "t.rules"
    p.write_text(text)
    lineno = text.splitlines().index(line) + 1
    return p, lineno


@pytest.mark.parametrize("line,replace,reason", [
    ("frobnicate.3   0.1 um", None, "unknown key"),
    ("licon.5a 0.04", "licon.5a                0.04   um     # diff enclosure of licon", "missing unit"),
    ("licon.5a  zero um", "licon.5a                0.04   um     # diff enclosure of licon", "not a number"),
    ("licon.5a  0.04 um", None, "duplicate"),
    ("licon.5a  0.04 V", "licon.5a                0.04   um     # diff enclosure of licon", "unit"),
    ("licon.5a  0.043 um", "licon.5a                0.04   um     # diff enclosure of licon", "grid"),
    ("site.height  3.40 um", "site.height             3.33   um     # = row.met1_tracks x met1.track_pitch", "site.height"),
])
def test_bad_line_rejected(tmp_path, line, replace, reason):
    p, lineno = _with_line(tmp_path, line, replace)
    with pytest.raises(InputError) as e:
        rules.load(p)
    assert f"{p}:{lineno}:" in str(e.value)
    assert reason in str(e.value)


def test_cell_build_stops_on_bad_table(tmp_path):
    p, lineno = _with_line(tmp_path, "frobnicate.3   0.1 um")
    out = tmp_path / "gds"
    res = subprocess.run([sys.executable, str(ROOT / "cells/build.py"), "--rules", str(p), "--out", str(out)],
                         capture_output=True, text=True)
    assert res.returncode != 0
    assert f"{p}:{lineno}: unknown key" in res.stderr
    assert not (out / "umc.gds").exists()
