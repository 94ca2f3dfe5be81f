"""The whole chain on our cells: every step passes for every cell and the array."""
from __future__ import annotations

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent / "cases" / "signoff"))
import helpers  # noqa: E402

from flow.common import CELLS  # noqa: E402
from flow.signoff import ARRAY  # noqa: E402


@pytest.fixture(scope="module")
def run(tmp_path_factory):
    out = tmp_path_factory.mktemp("signoff")
    rc, text = helpers.signoff(helpers.good_gds(), out, CELLS, "drc,kdrc,lvs,sim")
    return rc, text, out


def _row(out, step, name):
    for line in (out / f"{step}.rpt").read_text().splitlines():
        if line.split()[0] == name:
            return line
    raise AssertionError(f"{name} missing from {step}.rpt")


@pytest.mark.parametrize("step", ["drc", "kdrc"])
@pytest.mark.parametrize("name", CELLS + [ARRAY])
def test_drc_clean(run, step, name):
    line = _row(run[2], step, name)
    assert line.split()[1] == "PASS", line


@pytest.mark.parametrize("step", ["lvs", "sim"])
@pytest.mark.parametrize("name", CELLS)
def test_lvs_sim_clean(run, step, name):
    line = _row(run[2], step, name)
    assert line.split()[1] == "PASS", line


def test_exit_code_and_summary(run):
    rc, text, out = run
    assert (out / "summary.txt").is_file()
    ok = all(l.split()[1] == "PASS" for s in ("drc", "kdrc", "lvs", "sim")
             for l in (out / f"{s}.rpt").read_text().splitlines())
    assert (rc == 0) == ok, text


def test_clkinv_pair_skew_reported(run):
    line = _row(run[2], "sim", "umc_clkinv_pair")
    assert line.count("skew_max_ps=") == 2, line


def test_bad_input_one_line(tmp_path):
    rc, text = helpers.signoff(tmp_path, tmp_path / "out", ["umc_inv_1"], "lvs")
    assert rc == 2
    assert text.strip().count("\n") == 0 and "umc_inv_1.gds: missing GDS" in text, text
