"""Liberty views (lib/umc__<corner>.lib): tools read them clean and OpenSTA times a path of our
cells.  Every entry of every cell is re-simulated by the independent bench (verify/,
tests/test_verify_lib.py), which shares no code with the characterizer."""
import os
import re
import subprocess
from pathlib import Path

import pytest

from conftest import ROOT
from char.run import CORNERS, compare

LIB = ROOT / "lib"


def lib_path(corner):
    p = LIB / f"umc__{corner}.lib"
    if not p.is_file():
        pytest.fail(f"{p} missing: run python3 -m char.run --corner {corner}")
    return p


def sta(script: str, cwd: Path) -> str:
    (cwd / "s.tcl").write_text(script + "\nexit\n")
    r = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(cwd / "s.tcl")],
                       capture_output=True, text=True, cwd=cwd)
    return r.stdout + r.stderr


def yosys(lib: Path, tmp: Path) -> str:
    tmpdir = tmp / "ytmp"            # fresh TMPDIR: Yosys caches parsed Liberty there
    tmpdir.mkdir(exist_ok=True)
    r = subprocess.run(["yosys", "-p", f"read_liberty -lib {lib}"], capture_output=True, text=True,
                       env=dict(os.environ, TMPDIR=str(tmpdir)))
    return r.stdout + r.stderr + (f"\nEXIT {r.returncode}" if r.returncode else "")


def _warnings(text):
    return [line for line in text.splitlines() if re.search(r"warning|error", line, re.I)]


@pytest.mark.parametrize("corner", CORNERS)
def test_tools_read_clean(corner, tmp_path):
    lib = lib_path(corner)
    assert _warnings(sta(f"read_liberty {lib}", tmp_path)) == []
    assert _warnings(yosys(lib, tmp_path)) == []


def test_tools_flag_a_broken_liberty(tmp_path):
    """The clean-read check can fail: an undefined template and a bad attribute are reported."""
    bad = tmp_path / "bad.lib"
    text = lib_path(CORNERS[0]).read_text()
    text = text.replace('cell_rise ("umc_nldm_grid")', 'cell_rise ("no_such_template")', 1)
    text = text.replace('direction : "input";', 'direction : "sideways";', 1)
    bad.write_text(text)
    assert _warnings(sta(f"read_liberty {bad}", tmp_path))
    assert _warnings(yosys(bad, tmp_path))


def _abc_map(lib: Path, tmp: Path) -> subprocess.CompletedProcess:
    (tmp / "x.v").write_text("module x(input a, b, c, output y); assign y = (a ^ b) & ~c; endmodule\n")
    tmpdir = tmp / "ytmp"
    tmpdir.mkdir(exist_ok=True)
    return subprocess.run(["yosys", "-q", "-p", f"read_verilog {tmp / 'x.v'}; synth -top x; "
                           f"abc -liberty {lib} -dont_use umc_pdl_*; tee -q -o {tmp / 'stat.txt'} stat"],
                          capture_output=True, text=True,
                          env=dict(os.environ, TMPDIR=str(tmpdir)))


def test_templates_match_every_table_and_abc_maps(tmp_path):
    """Each template has as many index points as the tables that use it (ABC asserts on a
    mismatch), so ABC maps logic onto the library file itself; a 2-point template fails."""
    lib = lib_path(CORNERS[0])
    text = lib.read_text()
    sizes = {m[1]: [len(m[2].split(",")), len(m[3].split(",")) if m[3] else 0]
             for m in re.finditer(r'(?:lu_table_template|power_lut_template)\s*\("(\w+)"\)\s*\{[^}]*?'
                                  r'index_1\s*\("([^"]*)"\);(?:\s*index_2\s*\("([^"]*)"\);)?', text)}
    assert len(sizes) >= 4
    uses = re.findall(r'\w+\s*\("(\w+)"\)\s*\{\s*index_1\s*\("([^"]*)"\);(?:\s*index_2\s*\("([^"]*)"\);)?', text)
    assert len(uses) > 100
    for name, i1, i2 in uses:
        assert [len(i1.split(",")), len(i2.split(",")) if i2 else 0] == sizes[name], name
    r = _abc_map(lib, tmp_path)
    assert r.returncode == 0, r.stderr[-2000:]
    assert re.search(r"umc_x(?:n)?or2_\d", (tmp_path / "stat.txt").read_text())
    bad = tmp_path / "two_point.lib"
    bad.write_text(re.sub(r'(lu_table_template \("umc_nldm_grid"\) \{[^}]*?index_2 )\("[^"]*"\)',
                          r'\1("1, 2")', text, count=1))
    assert bad.read_text() != text
    (tmp_path / "stat.txt").unlink()
    assert _abc_map(bad, tmp_path).returncode != 0


NETLIST = """module top (input a, output y);
  wire n1, n2;
  umc_inv_1 u1 (.A(a), .Y(n1));
  umc_buf_2 u2 (.A(n1), .X(n2));
  umc_inv_4 u3 (.A(n2), .Y(y));
endmodule
"""


def _arrival(corner, lib, tmp):
    (tmp / "top.v").write_text(NETLIST)
    out = sta(f"""read_liberty {lib}
read_verilog top.v
link_design top
create_clock -name vclk -period 10
set_input_delay 0 -clock vclk [get_ports a]
set_output_delay 0 -clock vclk [get_ports y]
set_input_transition 0.1 [get_ports a]
set_load 0.01 [get_ports y]
report_checks -path_delay max -digits 5""", tmp)
    assert _warnings(out) == [], out
    m = re.search(r"([-\d.]+)\s+data arrival time", out)
    assert m, out
    return out, float(m.group(1))


@pytest.mark.parametrize("corner", CORNERS)
def test_sta_reports_a_path(corner, tmp_path):
    out, arr = _arrival(corner, lib_path(corner), tmp_path)
    for inst in ("u1/Y (umc_inv_1)", "u2/X (umc_buf_2)", "u3/Y (umc_inv_4)"):
        assert inst in out, out
    assert 0.02 < arr < 5.0
    # the arrival follows the tables: a copy with every delay of buf_2 doubled is later
    text = lib_path(corner).read_text()
    i = text.index('cell ("umc_buf_2")')
    j = text.index('\n    cell (', i + 1)
    body = re.sub(r'(cell_(?:rise|fall) \("umc_nldm_grid"\) \{.*?values\()(.*?)(\);)',
                  lambda m: m[1] + re.sub(r"-?\d+\.?\d*(?:e[-+]?\d+)?",
                                          lambda v: f"{2 * float(v[0]):.6g}", m[2]) + m[3],
                  text[i:j], flags=re.S)
    slow = tmp_path / "slow.lib"
    slow.write_text(text[:i] + body + text[j:])
    _, arr2 = _arrival(corner, slow, tmp_path)
    assert arr2 > arr * 1.2


def test_check_mode_compares_line_by_line(tmp_path):
    """--check's comparison flags a one-digit change and passes an identical copy."""
    lib = lib_path(CORNERS[0])
    same = tmp_path / lib.name
    same.write_text(lib.read_text())
    assert compare(same, lib) == []
    text = lib.read_text()
    i = text.index("cell_fall")
    j = text.index("values(", i) + len('values("')
    k = j
    while not text[k].isdigit():
        k += 1
    bumped = text[:k] + str((int(text[k]) + 1) % 10) + text[k + 1:]
    same.write_text(bumped)
    assert len(compare(same, lib)) == 1
