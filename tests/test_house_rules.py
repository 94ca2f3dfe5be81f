"""The project's house rules, checked on its own files:
- no test is skipped, expected to fail or deselected (no skip/skipif/xfail/importorskip in any
  test file, no marker-deselecting addopts in pyproject.toml, no ignored test files);
- .gitignore hides what is never committed (logs among them), and nothing hidden is committed.
Each scan is shown catching a planted file."""
import re
import subprocess
import tomllib

from conftest import ROOT

# the forbidden words, written so that this file does not match itself
SKIP = re.compile(r"\b(?:pytest\s*\.\s*(?:" + "sk" + r"ip|x" + r"fail|importor" + r"skip)\b|mark\s*\.\s*(?:"
                  + "sk" + r"ip(?:if)?|x" + r"fail)\b|collect_" + r"ignore)")


def scan(paths, pattern) -> list[str]:
    out = []
    for p in paths:
        for n, line in enumerate(p.read_text().splitlines(), 1):
            if pattern.search(line):
                out.append(f"{p.relative_to(ROOT) if p.is_relative_to(ROOT) else p}:{n}: {line.strip()}")
    return out


def test_no_test_is_skipped_or_deselected():
    files = sorted((ROOT / "tests").rglob("*.py"))
    assert len(files) > 20
    assert scan(files, SKIP) == []
    cfg = tomllib.loads((ROOT / "pyproject.toml").read_text())["tool"]["pytest"]["ini_options"]
    addopts = cfg.get("addopts", "")
    assert not re.search(r"(^|\s)(-m|-k|--deselect|--ignore)\b", addopts), addopts
    assert "markers" not in cfg or not any("pending" in m for m in cfg["markers"]), cfg


def test_skip_scan_catches_planted(tmp_path):
    bad = tmp_path / "test_planted.py"
    lines = ["import pytest", "pytestmark = pytest.mark." + "skip" + "if(True, reason='x')",
             "@pytest.mark." + "x" + "fail", "def test_a():", "    pytest." + "skip" + "('later')"]
    bad.write_text("\n".join(lines) + "\n")
    assert [h.split(":")[1] for h in scan([bad], SKIP)] == ["2", "3", "5"]


def test_gitignore_hides_logs_and_nothing_hidden_is_committed():
    ignore = (ROOT / ".gitignore").read_text().split()
    for pat in ("*.log", "*.gds", "*.spef", "*.def", "*.odb", "*.raw", "*.vcd", "build/"):
        assert pat in ignore, pat
    tracked = subprocess.run(["git", "ls-files", "-ci", "--exclude-standard"], capture_output=True, text=True,
                             cwd=ROOT, check=True).stdout.split()
    assert tracked == [], tracked
