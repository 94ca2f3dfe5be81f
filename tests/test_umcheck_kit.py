"""umcheck on the kit's sky130_fd_sc_hd (read from $PDK_ROOT at run time): the site comes
from the LEF (0.46 x 2.72), a planted fault on a tmp copy of inv_1 is caught, and the
abutment check on a slice of hd (known good for abutment) stays quiet apart from npc."""
import json
import os
import sys

import klayout.db as db
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from umcheck import cli  # noqa: E402

HD = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.ref", "sky130_fd_sc_hd")
LEF = os.path.join(HD, "lef", "sky130_fd_sc_hd.lef")
GDS = os.path.join(HD, "gds", "sky130_fd_sc_hd.gds")


@pytest.fixture(autouse=True)
def _kit():
    from conftest import need_files
    need_files(LEF, GDS)


def test_hd_site_and_abut_slice(tmp_path):
    rc = cli.main(["check", "--lef", LEF, "--gds", GDS, "--only", "abut,sites",
                   "--cells", "*__inv_*,*__nand2_*,*__nor2_*,*__buf_*,*__dfxtp_*,*__tap_1,*__fill_*,*__decap_*",
                   "--out", str(tmp_path), "-q"])
    js = json.load(open(tmp_path / "umcheck.json"))
    assert any("0.460 x 2.720" in n for n in js["notes"])
    bad = [f for f in js["findings"] if not f["info"]]
    assert bad == [] and rc == 0


def test_hd_nwell_pulled_on_tmp_copy(tmp_path):
    ly = db.Layout()
    ly.read(GDS)
    c = ly.cell("sky130_fd_sc_hd__inv_1")
    li = ly.layer(64, 20)
    reg = db.Region(c.shapes(li))
    c.shapes(li).clear()
    c.shapes(li).insert(reg - db.Region(db.Box(-1000, -1000, -90, 5000)))
    out = tmp_path / "inv.gds"
    ly.write(str(out))
    rc = cli.main(["check", "--lef", LEF, "--gds", str(out), "--only", "wells,abut",
                   "--cells", "sky130_fd_sc_hd__inv_1,sky130_fd_sc_hd__tap_1", "--out", str(tmp_path / "o"), "-q"])
    js = json.load(open(tmp_path / "o" / "umcheck.json"))
    assert rc == 1
    assert any(f["check"] == "wells" and f["rule"] == "nwell.ext_side" and "inv_1" in f["cell"]
               for f in js["findings"])
