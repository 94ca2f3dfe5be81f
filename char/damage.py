"""A damaged Liberty for flow/damage.py: one delay of umc_inv_1 halved in a copy of the tt
Liberty, then the arc re-simulation check of tests/test_views_lib.py run against that copy.

The check (same arc, point and tolerance as the test): the first timing group of the cell's
last output, at 30 % of the (3,4) slew and load intervals of its table; the arc is simulated
on the Magic R+C extracted netlist (char.bench.point, every side-input vector, worst per
quantity) and each of cell_rise/cell_fall/rise_transition/fall_transition interpolated from
the Liberty must lie within char.test_tol of the simulation.  $UMC_CHAR_GDS (the cells' GDS
folder) and $UMC_RULES, when set, are named in the row's description (`env: NAME=value`).
"""
from __future__ import annotations

import os
import subprocess
import sys
from pathlib import Path

from flow.sim import pex
from umcheck import rules as rules_mod, runenv

from . import bench, cells as cells_mod, libread

REPO = Path(__file__).resolve().parent.parent
CORNER = "tt_025C_1v80"
CELL = "umc_inv_1"
DAMAGE = REPO / "tests" / "cases" / "views" / "damage_lib.py"


# environment variables that change this check's result (the cells' GDS, the rule table):
# named in the damage report (the row's description) when set
RESULT_ENV = ("UMC_CHAR_GDS", "UMC_RULES")


def env_line() -> str:
    """`env: NAME=value ...` of the result-changing variables that are set, or ''."""
    return runenv.line(RESULT_ENV)


def _gds_dir() -> Path:
    env = os.environ.get("UMC_CHAR_GDS")
    return Path(env) if env else REPO / "build" / "gds"


def pick(cell, lib):
    """(arc, timing group, slew, load, (i, j)) as the test picks them."""
    groups = libread.timing_groups(lib, cell.name)
    out, rel, sense, t = [g for g in groups if g[0] == cell.outs[-1]][0]
    i1, i2, _ = libread.table(t.one("cell_rise"))
    a, b = 3, 3
    x = i1[a] + 0.3 * (i1[a + 1] - i1[a])
    y = i2[b] + 0.3 * (i2[b + 1] - i2[b])
    arc = [c for c in cell.arcs if c.inp == rel and c.out == out and c.sense == sense][0]
    return arc, t, x, y, (a, b)


def expect(t, x, y) -> dict:
    res = {}
    for key, name in (("d_r", "cell_rise"), ("d_f", "cell_fall"),
                      ("t_r", "rise_transition"), ("t_f", "fall_transition")):
        res[key] = libread.interp(*libread.table(t.one(name)), x, y)
    return res


def mismatch(sim, exp, tol) -> dict:
    return {k: (sim[k], exp[k]) for k in exp if abs(sim[k] - exp[k]) > tol * abs(exp[k])}


def resim_check(lib_file: Path, cell_name: str, corner: str, gds_dir: Path, work: Path) -> dict:
    """The arc re-simulation check of one cell against `lib_file`: the mismatching quantities
    {key: (simulated, Liberty)} (empty when the table agrees)."""
    r = rules_mod.load()
    cell = cells_mod.load(cell_name, gds_dir, work / "meta")
    net, _ = pex(gds_dir / f"{cell_name}.gds", cell_name, work / "pex")
    arc, t, x, y, _ = pick(cell, libread.parse(lib_file))
    sims = [bench.point(cell, net, corner, work / "sim" / str(k), r, arc, side, x, y)
            for k, side in enumerate(arc.sides)]
    sim = {k: max(s[k] for s in sims) for k in sims[0]}
    return mismatch(sim, expect(t, x, y), r["char.test_tol"])


def halved_delay_caught(work: Path) -> tuple[str, list[str]]:
    """Copy of the tt Liberty with the cell_rise entry of umc_inv_1 next to the check's point
    halved; ('description', ['arc-resim']) if the re-simulation check flags that copy."""
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    gds_dir = _gds_dir()
    src = REPO / "lib" / f"umc__{CORNER}.lib"
    cell = cells_mod.load(CELL, gds_dir, work / "meta")
    arc, _, _, _, (a, b) = pick(cell, libread.parse(src))
    damaged = work / f"umc__{CORNER}.damaged.lib"
    subprocess.run([sys.executable, str(DAMAGE), str(src), str(damaged), CELL, arc.out, arc.inp,
                    arc.sense, "cell_rise", str(a), str(b)], check=True)
    what = (f"{src.name}: {CELL} {arc.inp}->{arc.out} cell_rise[{a}][{b}] halved "
            f"(arc re-simulation at an interpolation point next to it)")
    if env_line():                     # in damage.json's row and in the run's output
        what += f"; {env_line()}"
        print(f"Liberty delay halved: {env_line()}", flush=True)
    bad = resim_check(damaged, CELL, CORNER, gds_dir, work / "resim")
    return what, (["arc-resim"] if bad else [])
