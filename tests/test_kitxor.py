"""No cell of ours is a copy of a kit cell (XOR of diff, poly, li1, met1 against hd and hs)."""
import subprocess
import sys

import pytest

from conftest import ROOT, need_files
from umcheck import kitxor, rules

PLANT = ROOT / "tests" / "cases" / "kitxor" / "plant_copy.py"
HS = kitxor.kit_paths()["hs"]
HD = kitxor.kit_paths()["hd"]


@pytest.fixture(autouse=True)
def _kit():
    need_files(HS, HD)


def _cli(*args):
    return subprocess.run([sys.executable, "-m", "umcheck.kitxor", *args],
                          capture_output=True, text=True, cwd=ROOT)


def _our_cells(gds):
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(gds))
    return sorted(c.name for c in ly.each_cell() if c.name.startswith("umc_"))


def test_library_has_no_kit_copy(umc_gds):
    res = _cli("--gds", str(umc_gds))
    (ROOT / "build").mkdir(exist_ok=True)
    (ROOT / "build" / "kitxor.txt").write_text(res.stdout)     # .ci/run prints it
    cells = _our_cells(umc_gds)
    rows = [l for l in res.stdout.splitlines() if l.startswith("umc_")]
    assert [r.split()[0] for r in rows] == cells          # one row per cell
    for r in rows:                                        # a real measurement on each row
        f = r.split()
        assert f[1].startswith("sky130_fd_sc_h") and float(f[5]) >= 0
    assert res.returncode == 0, res.stdout + res.stderr
    # the only cells not judged are those without any diff or poly (fill)
    unjudged = sorted(m.cell for m in kitxor.run(str(umc_gds))[0] if not m.devices)
    assert unjudged == ["umc_fill_1", "umc_fill_2", "umc_fill_4"]


def test_device_cells_are_far_from_kit(umc_gds):
    """Every cell with devices differs from its closest kit cell by far more than the
    threshold, and the hd kit (other site) is really measured for each cell."""
    min_diff = rules.load()["kitxor.min_diff"]
    matches, _ = kitxor.run(str(umc_gds))
    for m in matches:
        assert m.measured >= 2 * kitxor.NEAREST
        assert m.per_kit["hd"][0].startswith("sky130_fd_sc_hd__") and m.per_kit["hd"][2] > 0
        if m.devices:
            assert m.rel > 4 * min_diff, (m.cell, m.kit, m.rel)


@pytest.mark.parametrize("kit_cell,orient,dx,dy", [
    ("sky130_fd_sc_hs__inv_1", "MY", 12345, -6789),
    ("sky130_fd_sc_hs__nand2_1", "R180", -50000, 20000),
    ("sky130_fd_sc_hs__a21oi_1", "MX", 7, 3),
])
def test_planted_copy_is_caught(umc_gds, tmp_path, kit_cell, orient, dx, dy):
    out = tmp_path / "evil.gds"
    subprocess.run([sys.executable, str(PLANT), str(umc_gds), HS, kit_cell, "umc_evil_1",
                    orient, str(dx), str(dy), str(out)], check=True)
    res = _cli("--gds", str(out), "--cells", "umc_evil_1", "--kit", "hs")
    assert res.returncode == 1, res.stdout + res.stderr
    assert f"COPY umc_evil_1 = hs {kit_cell} " in res.stdout, res.stdout
    matches, _ = kitxor.run(str(out), ("hs",), ["umc_evil_1"])
    assert matches[0].kit == kit_cell and matches[0].xor_um2 == 0.0


def test_changed_kit_cell_is_not_a_copy(umc_gds, tmp_path):
    """The threshold is not vacuous: the same kit cell without its poly is no copy."""
    out = tmp_path / "nopoly.gds"
    subprocess.run([sys.executable, str(PLANT), str(umc_gds), HS, "sky130_fd_sc_hs__inv_1",
                    "umc_evil_1", "R0", "0", "0", str(out), "strip_poly"], check=True)
    matches, min_diff = kitxor.run(str(out), ("hs",), ["umc_evil_1"])
    assert matches[0].rel > min_diff


def test_bad_input_one_line(tmp_path):
    bad = tmp_path / "bad.gds"
    bad.write_text("not a gds\n")
    res = _cli("--gds", str(bad))
    assert res.returncode == 2 and res.stdout == ""
    assert res.stderr.strip().count("\n") == 0 and str(bad) in res.stderr
    res = _cli("--gds", str(bad), "--kit", "nokit")
    assert res.returncode == 2 and "unknown kit" in res.stderr


def test_unset_kit_root_one_line(umc_gds):
    import os
    env = {k: v for k, v in os.environ.items() if k != "FLOW_HOME"}
    res = subprocess.run([sys.executable, "-m", "umcheck.kitxor", "--gds", str(umc_gds)], capture_output=True,
                         text=True, cwd=ROOT, env=env)
    assert res.returncode == 2 and res.stdout == "" and res.stderr.strip() == "$FLOW_HOME: not set (the hs kit is read from it)"
