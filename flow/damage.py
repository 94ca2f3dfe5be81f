"""CI proves itself: damaged copies of the library, each of which must be caught.

    python3 -m flow.damage [-j N] [--out build/damage]

Every damage is made by a script from a good copy (built from source into build/gds),
handed to the check that owns it, and the table says which check caught it.  Exit 0
only if every damage was caught.  The table is also written to <out>/damage.txt.
"""
from __future__ import annotations

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

REPO = Path(__file__).resolve().parent.parent
GDS = REPO / "build" / "gds"
# environment variables that change this run's result: named in its table when set
RESULT_ENV = ("UMC_RULES",)
sys.path.insert(0, str(REPO / "tests" / "cases" / "signoff"))
sys.path.insert(0, str(REPO / "tests" / "cases" / "umcheck"))


def _signoff(kind, cell, steps, work):
    """A broken copy of `cell` through flow.signoff `steps`: the steps that failed."""
    import helpers
    d, what = helpers.broken_dir(work, kind, cell)
    rc, out = helpers.signoff(d, work / "so", [cell], steps)
    failed = sorted({m.group(1).strip() for m in re.finditer(r"^\[(\w+)\s*\]\s+\S+\s+FAIL", out, re.M)})
    return what, failed


def _umcheck(fault, work):
    """A planted fault for umcheck: the checks that named the planted cell."""
    import plant
    gds, lef = plant.make(str(GDS / "umc.gds"), str(work), fault)
    return _run_umcheck(gds, lef, plant.FAULTS[fault][1], work / "out", plant.FAULTS[fault][2].__doc__)


def _run_umcheck(gds, lef, cell, out, what):
    r = subprocess.run(["umcheck", "check", "--lef", str(lef), "--tlef", str(REPO / "lef" / "umc_site.lef"),
                        "--gds", str(gds), "--out", str(out)], capture_output=True, text=True, cwd=REPO)
    js = json.loads((Path(out) / "umcheck.json").read_text())
    checks = sorted({f["check"] for f in js["findings"] if f["cell"] == cell and not f["info"]})
    return what.strip().splitlines()[0], checks


def _lef_pin_moved(work):
    """LEF pin A of umc_inv_1 moved 1 um off its li1 shape (GDS untouched)."""
    from umcheck import lefwrite
    work.mkdir(parents=True, exist_ok=True)
    lef = work / "moved.lef"
    lefwrite.write(str(GDS / "umc.gds"), str(lef))
    text = lef.read_text()
    a = text.index("MACRO umc_inv_1\n")
    p = text.index("PIN A\n", a)
    e = text.index("END A\n", p)

    def shift(m):
        x0, y0, x1, y1 = (float(v) for v in m.groups())
        return f"RECT {x0 + 1.0:.3f} {y0:.3f} {x1 + 1.0:.3f} {y1:.3f}"
    body = re.sub(r"RECT\s+(-?[\d.]+)\s+(-?[\d.]+)\s+(-?[\d.]+)\s+(-?[\d.]+)", shift, text[p:e])
    lef.write_text(text[:p] + body + text[e:])
    return _run_umcheck(GDS / "umc.gds", lef, "umc_inv_1", work / "out", _lef_pin_moved.__doc__)


def _liberty_halved(work):
    """One delay of the tt Liberty halved (umc_inv_1 Y<-A cell_rise at the table's middle point):
    the independent re-simulation (verify/) must see it."""
    sys.path.insert(0, str(REPO / "tests" / "cases" / "verify"))
    import plant_lib
    from verify import liberty, run as vrun
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    corner = "tt_025C_1v80"
    src = REPO / "lib" / f"umc__{corner}.lib"
    cell = [g for p, g in liberty.timing_groups(liberty.cells(liberty.parse(src))["umc_inv_1"]) if p == "Y"][0]
    t = liberty.table([x for x in cell.groups if x.kind == "cell_rise"][0], liberty.parse(src))
    m, n = len(t.index_1) // 2, len(t.index_2) // 2
    damaged = work / f"umc__{corner}.damaged.lib"
    damaged.write_text(plant_lib.set_entry(src.read_text(), "umc_inv_1", "Y", "A", "cell_rise", m, n,
                                           t.at(m, n) / 2))
    checks = vrun.run({corner: damaged}, GDS, work / "verify", 1, cells=["umc_inv_1"], log=lambda s: None)[0]
    bad = [c for c in checks if c.entry == "cell_rise" and not c.ok]
    return (f"{src.name}: umc_inv_1 A->Y cell_rise[{m}][{n}] halved (independent re-simulation at that point)",
            ["indep"] if bad else [])


# name -> (function, args, cell, expected checks (any of))
DAMAGES = {
    "met1 spacing below m1.2": (_signoff, ("m1_space", "umc_inv_1", "drc,kdrc"), "umc_inv_1", {"drc", "kdrc"}),
    "only output contact removed": (_signoff, ("no_licon", "umc_inv_1", "lvs"), "umc_inv_1", {"lvs"}),
    "wrong device model (no lvtn)": (_signoff, ("no_lvtn", "umc_inv_1", "lvs"), "umc_inv_1", {"lvs"}),
    "output node cut": (_signoff, ("cut_out", "umc_inv_1", "lvs,sim"), "umc_inv_1", {"lvs", "sim"}),
    "LEF pin moved off its shape": (_lef_pin_moved, (), "umc_inv_1", {"lefgds"}),
    "Liberty delay halved": (_liberty_halved, (), "umc_inv_1", {"indep"}),
    "nwell pulled in 0.1 um": (_umcheck, ("nwell_pulled",), "umc_inv_1", {"wells"}),
    "pin label on a neighbouring shape": (_umcheck, ("label_moved",), "umc_clkinv_pair", {"lefgds"}),
    "LEF SIZE one site short": (_umcheck, ("size_short",), "umc_inv_2", {"lefgds"}),
    "USE CLOCK dropped": (_umcheck, ("clock_dropped",), "umc_clkinv_pair", {"lefgds"}),
}


def _one(name, work):
    fn, args, cell, expect = DAMAGES[name]
    t0 = time.time()
    try:
        what, caught = fn(*args, Path(work)) if args else fn(Path(work))
        err = ""
    except Exception as e:   # a crash is not a catch
        what, caught, err = "", [], f"{type(e).__name__}: {e}"
    ok = bool(set(caught) & expect)
    return {"damage": name, "cell": cell, "expect": sorted(expect), "caught": caught, "ok": ok,
            "what": what, "error": err, "secs": time.time() - t0}


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("-j", type=int, default=len(os.sched_getaffinity(0)))
    ap.add_argument("--out", type=Path, default=REPO / "build" / "damage")
    ap.add_argument("--only", nargs="*", default=None)
    a = ap.parse_args(argv)
    # the good copy: build/gds, built (when missing) once under build/.gds.lock, the lock of the
    # tests' umc_gds fixture, so a damage run and test workers never write build/gds at once
    import helpers
    helpers.good_gds()
    shutil.rmtree(a.out, ignore_errors=True)
    a.out.mkdir(parents=True)
    names = [n for n in DAMAGES if not a.only or n in a.only]
    with ProcessPoolExecutor(max_workers=max(1, min(a.j, len(names)))) as ex:
        futs = [ex.submit(_one, n, a.out / re.sub(r"\W+", "_", n)) for n in names]
        res = [f.result() for f in futs]
    w = max(len(n) for n in names)
    lines = [f"{'damage':<{w}}  {'cell':<16} {'owner':<12} {'caught by':<16} verdict",
             "-" * (w + 60)]
    for r in res:
        lines.append(f"{r['damage']:<{w}}  {r['cell']:<16} {'/'.join(r['expect']):<12} "
                     f"{','.join(r['caught']) or '-':<16} {'caught' if r['ok'] else 'MISSED'}"
                     + (f"  ({r['error']})" if r["error"] else ""))
    missed = [r for r in res if not r["ok"]]
    lines.append(f"damage: {len(res) - len(missed)}/{len(res)} caught"
                 + (f"; MISSED: {', '.join(r['damage'] for r in missed)}" if missed else ""))
    from umcheck import runenv
    if runenv.line(RESULT_ENV):         # result-changing variables of the run
        lines.append(runenv.line(RESULT_ENV))
    text = "\n".join(lines)
    print(text)
    (a.out / "damage.txt").write_text(text + "\n")
    (a.out / "damage.json").write_text(json.dumps(res, indent=1) + "\n")
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
