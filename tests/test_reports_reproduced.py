"""Committed reports are what their commands make today: reports/compare.md (`python3 -m
flow.compare`, every cell and corner against the kit's hd on the same extraction and bench)
and docs/datasheets/ (`python3 -m char.datasheet`) are regenerated from the cells built from
source and must equal the committed files; a hand-edited figure in either fails."""
import subprocess
import sys

from conftest import ROOT

DS = ROOT / "docs" / "datasheets"


def _diff(new: str, old: str, name: str) -> str:
    a, b = new.splitlines(), old.splitlines()
    for n, (x, y) in enumerate(zip(a, b), 1):
        if x != y:
            return f"{name}:{n}: committed {y!r} vs regenerated {x!r}"
    return "" if len(a) == len(b) else f"{name}: {len(b)} lines committed, {len(a)} regenerated"


def _datasheets(gds_dir, out):
    r = subprocess.run([sys.executable, "-m", "char.datasheet", "--gds", str(gds_dir), "--out", str(out)],
                       capture_output=True, text=True, cwd=ROOT)
    assert r.returncode == 0, r.stdout[-2000:] + r.stderr[-2000:]


def _differences(out):
    made = sorted(p.name for p in out.iterdir())
    committed = sorted(p.name for p in DS.iterdir())
    bad = [] if made == committed else [f"files differ: committed {committed} vs regenerated {made}"]
    for name in made:
        if name in committed:
            new, old = (out / name).read_bytes(), (DS / name).read_bytes()
            if name.endswith(".md"):
                d = _diff(new.decode(), old.decode(), f"docs/datasheets/{name}")
                bad += [d] if d else []
            elif new != old:
                bad.append(f"docs/datasheets/{name}: picture differs")
    return bad


def test_datasheets_regenerate_identically(umc_gds, tmp_path):
    out = tmp_path / "ds"
    _datasheets(umc_gds.parent, out)
    bad = _differences(out)
    assert bad == [], "\n".join(bad[:10])
    # planted: one figure of a committed page edited by hand (a copy) is reported
    page = out / "umc_inv_1.md"
    text = page.read_text()
    lines = text.splitlines()
    i = next(k for k, l in enumerate(lines) if l.startswith("|") and any(ch.isdigit() for ch in l))
    edited = lines[i].replace(next(ch for ch in lines[i] if ch.isdigit()),
                              str((int(next(ch for ch in lines[i] if ch.isdigit())) + 1) % 10), 1)
    assert edited != lines[i]
    lines[i] = edited
    page.write_text("\n".join(lines) + "\n")
    assert any("umc_inv_1.md" in b for b in _differences(out))


def test_compare_report_regenerates_identically(umc_gds, tmp_path):
    out = tmp_path / "compare.md"
    r = subprocess.run([sys.executable, "-m", "flow.compare", "-j", "2", "--gds-dir", str(umc_gds.parent),
                        "--out", str(out), "--work", str(tmp_path / "w")], capture_output=True, text=True, cwd=ROOT)
    assert r.returncode == 0, r.stdout[-2000:] + r.stderr[-2000:]
    d = _diff(out.read_text(), (ROOT / "reports" / "compare.md").read_text(), "reports/compare.md")
    assert d == "", d
    # planted: a ratio edited by hand is reported
    text = out.read_text().replace("delay 0.95", "delay 0.59", 1)
    assert text != out.read_text()
    assert _diff(text, (ROOT / "reports" / "compare.md").read_text(), "reports/compare.md")
