"""The cell build is a pure function of the source: rebuilt under another str hash salt
(PYTHONHASHSEED) the library is identical, shape for shape, to the session's build."""
import os
import subprocess
import sys

import klayout.db as db

from conftest import ROOT


def test_build_ignores_hash_salt(umc_gds, tmp_path):
    env = dict(os.environ, PYTHONHASHSEED="12345")
    subprocess.run([sys.executable, str(ROOT / "cells" / "build.py"), "--out", str(tmp_path)],
                   check=True, capture_output=True, env=env)
    a, b = db.Layout(), db.Layout()
    a.read(str(umc_gds))
    b.read(str(tmp_path / "umc.gds"))
    assert sorted(c.name for c in a.each_cell()) == sorted(c.name for c in b.each_cell())
    assert db.LayoutDiff().compare(a, b, 0), "the rebuilt library differs from the session build"
