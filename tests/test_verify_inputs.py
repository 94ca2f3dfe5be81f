"""Bad input to the independent bench (python3 -m verify.run): one line naming the file (and
line), exit 2, and no report left behind as if it were good."""
import os
import shutil
import subprocess
import sys

from conftest import ROOT

LIB = ROOT / "lib" / "umc__tt_025C_1v80.lib"


def _run(args, tmp_path, env=None):
    out = tmp_path / "report"
    r = subprocess.run([sys.executable, "-m", "verify.run", "--work", str(tmp_path / "w"), "--out", str(out)] + args,
                       cwd=ROOT, capture_output=True, text=True, env=env or dict(os.environ))
    return r, out


def _one_line(r):
    lines = r.stderr.strip().splitlines()
    assert r.returncode == 2 and len(lines) == 1, (r.returncode, r.stdout, r.stderr)
    return lines[0]


def test_broken_liberty_names_file_and_line(tmp_path):
    text = LIB.read_text().splitlines(keepends=True)
    n = next(i for i, s in enumerate(text) if "cell_leakage_power" in s)
    text[n] = text[n].replace(";", "")
    bad = tmp_path / "bad.lib"
    bad.write_text("".join(text))
    r, out = _run(["--corner", "tt_025C_1v80", "--lib", str(bad), "--cells", "umc_inv_1"], tmp_path)
    assert _one_line(r).startswith(f"{bad}:{n + 1}:"), r.stderr
    assert not out.exists() or not any(out.iterdir())


def test_wrong_corner_name(tmp_path):
    r, out = _run(["--corner", "nokit_025C_1v80", "--lib", str(LIB), "--cells", "umc_inv_1"], tmp_path)
    assert "nokit_025C_1v80" in _one_line(r)
    assert not out.exists() or not any(out.iterdir())


def test_missing_gds(tmp_path):
    r, out = _run(["--corner", "tt_025C_1v80", "--cells", "umc_inv_1", "--gds", str(tmp_path / "none")], tmp_path)
    assert _one_line(r).startswith(str(tmp_path / "none" / "umc_inv_1.gds")), r.stderr
    assert not out.exists() or not any(out.iterdir())


def test_unknown_cell(tmp_path):
    r, out = _run(["--corner", "tt_025C_1v80", "--cells", "nokit_inv_1"], tmp_path)
    assert _one_line(r).startswith(str(LIB)) and "nokit_inv_1" in r.stderr


def test_missing_tool(tmp_path, umc_gds):
    """magic not on PATH: the extraction says so in one line."""
    bin_ = tmp_path / "bin"
    bin_.mkdir()
    os.symlink(sys.executable, bin_ / "python3")
    env = dict(os.environ, PATH=str(bin_))
    assert shutil.which("magic", path=env["PATH"]) is None
    r, out = _run(["--corner", "tt_025C_1v80", "--cells", "umc_inv_1", "--gds", str(umc_gds.parent)], tmp_path, env)
    assert _one_line(r) == "magic: tool 'magic' not found on PATH", r.stderr
    assert not out.exists() or not any(out.iterdir())
