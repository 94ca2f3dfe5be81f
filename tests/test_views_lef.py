"""The committed LEF equals the one regenerated from source (cells -> GDS -> umcheck lef)."""
import subprocess

from conftest import ROOT


def test_committed_lef_is_regenerated(umc_gds, tmp_path):
    lef, site = tmp_path / "umc.lef", tmp_path / "umc_site.lef"
    subprocess.run(["umcheck", "lef", "--gds", str(umc_gds), "--out", str(lef), "--site-lef", str(site)],
                   check=True, cwd=ROOT, capture_output=True)
    assert lef.read_text() == (ROOT / "lef" / "umc.lef").read_text(), "lef/umc.lef is stale: run make lef"
    assert site.read_text() == (ROOT / "lef" / "umc_site.lef").read_text()


def test_a_changed_lef_is_seen(umc_gds, tmp_path):
    lef = tmp_path / "umc.lef"
    subprocess.run(["umcheck", "lef", "--gds", str(umc_gds), "--out", str(lef), "--site-lef", str(tmp_path / "s.lef")],
                   check=True, cwd=ROOT, capture_output=True)
    text = lef.read_text()
    assert text.replace("SIZE", "SIZE ", 1) != (ROOT / "lef" / "umc.lef").read_text()
