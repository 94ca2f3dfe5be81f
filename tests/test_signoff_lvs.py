"""LVS step: clean cell matches; a removed output contact and a removed lvtn layer do not."""
from __future__ import annotations

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent / "cases" / "signoff"))
import helpers  # noqa: E402

from flow import lvs  # noqa: E402

SCHEM = helpers.REPO / "schematics"


def test_clean_inv_matches(tmp_path):
    ok, msg = lvs.lvs(helpers.good_gds() / "umc_inv_1.gds", "umc_inv_1", SCHEM / "umc_inv_1.spice", tmp_path)
    assert ok, msg


def test_missing_output_contact_fails(tmp_path):
    d, what = helpers.broken_dir(tmp_path, "no_licon", "umc_inv_1")
    ok, msg = lvs.lvs(d / "umc_inv_1.gds", "umc_inv_1", SCHEM / "umc_inv_1.spice", tmp_path / "w")
    assert not ok, (what, msg)
    assert "do not match" in msg


def test_wrong_device_model_fails(tmp_path):
    d, what = helpers.broken_dir(tmp_path, "no_lvtn", "umc_inv_1")
    ok, msg = lvs.lvs(d / "umc_inv_1.gds", "umc_inv_1", SCHEM / "umc_inv_1.spice", tmp_path / "w")
    assert not ok, msg
    assert "sky130_fd_pr__nfet_01v8," in msg        # extracted as the plain nfet


def test_property_error_fails(tmp_path):
    # a schematic with the right devices but another nfet W: "match uniquely" + property error
    text = (SCHEM / "umc_inv_1.spice").read_text().replace("w=0.63", "w=0.42")
    assert "w=0.42" in text
    sch = tmp_path / "umc_inv_1.spice"
    sch.write_text(text)
    ok, msg = lvs.lvs(helpers.good_gds() / "umc_inv_1.gds", "umc_inv_1", sch, tmp_path / "w")
    assert not ok and "property errors" in msg, msg


def test_driver_exit_code(tmp_path):
    d, _ = helpers.broken_dir(tmp_path, "no_lvtn", "umc_inv_1")
    rc, out = helpers.signoff(d, tmp_path / "out", ["umc_inv_1"], "lvs")
    assert rc == 1 and "[lvs ] umc_inv_1        FAIL" in out, out
