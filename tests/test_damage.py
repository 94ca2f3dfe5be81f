"""CI proves itself: every damaged copy of the library is caught by the check that owns it
(flow/damage.py prints the table; it is also written to build/damage/damage.txt)."""
import sys

from conftest import ROOT, run_tree


def test_every_damage_is_caught(umc_gds, tmp_path):
    out = tmp_path / "damage"
    r = run_tree([sys.executable, "-m", "flow.damage", "-j", "2", "--out", str(out)], cwd=ROOT)
    print(r.stdout)
    table = (out / "damage.txt").read_text()
    rows = [l for l in table.splitlines() if l.endswith(("caught", "MISSED")) or "MISSED" in l]
    assert len([l for l in rows if l.rstrip().endswith("caught")]) >= 10, table
    assert "MISSED" not in table and r.returncode == 0, table
    (ROOT / "build").mkdir(exist_ok=True)
    (ROOT / "build" / "damage.txt").write_text(table)
