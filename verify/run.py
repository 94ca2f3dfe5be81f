"""The independent re-simulation of a Liberty file: `python3 -m verify.run --corner tt_025C_1v80`.

For every cell of the Liberty (lib/umc__<corner>.lib, or --lib): the cell's GDS (--gds, the
build) is extracted by verify.extract, simulated by verify.static (combinational cells) or
verify.dynamic (cells with clock pins), and each Liberty entry is compared with the bench
(verify.checks).  Physical cells (no signal pin) are checked for their area only, as every
cell is: `area` against the GDS prBoundary (235/4).

Run folders: <work>/pex/<cell>/ (one extraction per cell, shared by the corners, made before
the simulations start) and <work>/run/<corner>/<cell>/, one per job, where that job alone
writes its deck, its `.spiceinit` and its waveforms.  The measurements of a job are kept in
<work>/results/<corner>/<cell>.json with a digest of what they depend on (the netlist, the
bench's code, the rule table); a later run (a planted fault, another Liberty of the same
corner) re-simulates only stimuli not measured yet.

Writes <out>/checks.txt (every comparison, one line each), <out>/summary.txt (a table per
corner: entries compared and failed per entry type) and <out>/checks.json.  Exit 0 when every
entry agrees, 1 when some do not, 2 on bad input (one line naming the file).
"""
from __future__ import annotations

import argparse
import hashlib
import json
import os
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import asdict
from pathlib import Path

REPO = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(REPO))

from umcheck import rules as rules_mod  # noqa: E402
from umcheck.errors import InputError  # noqa: E402

from . import liberty  # noqa: E402
from .bench import corner as corner_of  # noqa: E402
from .checks import Check  # noqa: E402
from .coverage import uncovered  # noqa: E402
from .extract import boundary_area, extract  # noqa: E402
from .spice import cpu_seconds  # noqa: E402

CORNERS = ("tt_025C_1v80", "ss_100C_1v60", "ff_n40C_1v95")


def kind(cell) -> str:
    pins = cell.sub("pin")
    if any(p.attr("clock") == "true" for p in pins):
        return "dynamic"
    if not any(p.attr("direction") == "output" for p in pins):
        return "physical"
    return "static"


def _digest(netlist: Path) -> str:
    """What the measurements depend on: the netlist, the bench's code and the rule table.  A
    stored result with another digest is measured again."""
    h = hashlib.sha1(Path(netlist).read_bytes())
    for f in sorted(Path(__file__).parent.glob("*.py")):
        if f.name not in ("run.py", "datasheets.py", "comparison.py", "markdown.py", "coverage.py", "checks.py"):
            h.update(f.read_bytes())
    h.update(Path(rules_mod.load().path).read_bytes())
    return h.hexdigest()


def job(lib_path: str, name: str, corner: str, netlist: str, work: str, gds: str) -> tuple[list[dict], str, float]:
    """Measure and compare one cell at one corner (a pool worker)."""
    t0 = cpu_seconds()
    r = rules_mod.load()
    lib = liberty.parse(lib_path)
    cell = liberty.cells(lib)[name]
    c = corner_of(corner)
    checks: list[Check] = []
    area = cell.attr("area")
    got = boundary_area(Path(gds), name)
    checks.append(Check(corner, name, "area", "prBoundary", None if area is None else float(area), got,
                        area is not None and abs(float(area) - got) <= 1e-6 * got, "exact to 1e-6"))
    k = kind(cell)
    note = ""
    if k != "physical":
        run = Path(work) / "run" / corner / name
        store = Path(work) / "results" / corner / f"{name}.json"
        digest = _digest(Path(netlist))
        cache = {}
        if store.is_file():
            old = json.loads(store.read_text())
            if old.get("digest") == digest:
                cache = old["results"]
        if k == "dynamic":
            from . import dynamic as mod
        else:
            from . import static as mod
        res = mod.measure_cell(lib, cell, Path(netlist), c, run, r, cache=cache, log=lambda s: None)
        store.parent.mkdir(parents=True, exist_ok=True)
        tmp = store.with_name(f".{store.name}.{os.getpid()}")
        tmp.write_text(json.dumps({"digest": digest, "results": res}, sort_keys=True))
        os.replace(tmp, store)
        checks += mod.compare_cell(lib, cell, res, c, r)
        note = k
    checks += uncovered(lib, cell, checks, corner)
    return [asdict(x) for x in checks], note, cpu_seconds() - t0


def run(libs: dict, gds_dir: Path, work: Path, jobs: int, cells=None, log=print) -> tuple[list[Check], float]:
    """Every cell of every Liberty {corner: path} (or only `cells`) on one pool of `jobs`: the
    Checks and the CPU seconds the jobs spent."""
    plan = []                                   # (corner, lib path, cell, kind)
    for corner, lib_path in libs.items():
        corner_of(corner)
        lib = liberty.parse(lib_path)
        names = sorted(liberty.cells(lib))
        if cells:
            miss = [c for c in cells if c not in names]
            if miss:
                raise InputError(lib_path, 0, f"no cell(s) {', '.join(miss)} in the Liberty")
            names = [n for n in names if n in cells]
        for n in names:
            if not (gds_dir / f"{n}.gds").is_file():
                raise InputError(gds_dir / f"{n}.gds", 0, f"no GDS for cell {n} of {lib_path}")
            c = liberty.cells(lib)[n]
            plan.append((corner, str(lib_path), n, kind(c), len(c.sub("pin"))))
    nets = {}
    for corner, lp, n, k, _ in plan:
        if k != "physical" and n not in nets:
            nets[n] = str(extract(gds_dir / f"{n}.gds", n, work / "pex" / n))
    # the long jobs first: the clocked cells, then the cells with most pins
    plan.sort(key=lambda x: (x[3] != "dynamic", -x[4], x[2], x[0]))
    out: list[Check] = []
    with ProcessPoolExecutor(max_workers=max(1, jobs)) as ex:
        futs = [(x, ex.submit(job, x[1], x[2], x[0], nets.get(x[2], ""), str(work), str(gds_dir / f"{x[2]}.gds")))
                for x in plan]
        for (corner, lp, n, k, _), f in futs:
            recs, _, cpu = f.result()
            cs = [Check(**d) for d in recs]
            bad = sum(not c.ok for c in cs)
            log(f"  {corner} {n:18s} {k:8s} {len(cs):5d} checks {bad:4d} failed  {cpu:6.1f} CPU-s")
            out.append((corner, n, cs, cpu))
    order = {c: i for i, c in enumerate(libs)}
    out.sort(key=lambda x: (order[x[0]], x[1]))
    return [c for x in out for c in x[2]], sum(x[3] for x in out)


def summary(checks: list[Check]) -> str:
    """Per corner and entry type: compared, failed, and the cells of the failures."""
    rows = {}
    for c in checks:
        rec = rows.setdefault((c.corner, c.entry), [0, 0, set()])
        rec[0] += 1
        if not c.ok:
            rec[1] += 1
            rec[2].add(c.cell)
    L = [f"{'corner':14s} {'entry':20s} {'compared':>8s} {'failed':>6s}  cells failing"]
    for (corner, entry), (n, bad, cells) in sorted(rows.items()):
        L.append(f"{corner:14s} {entry:20s} {n:8d} {bad:6d}  {', '.join(sorted(cells))}".rstrip())
    return "\n".join(L) + "\n"


def write(out: Path, checks: list[Check]):
    out.mkdir(parents=True, exist_ok=True)
    (out / "checks.txt").write_text("".join(c.line() + "\n" for c in checks))
    (out / "summary.txt").write_text(summary(checks))
    (out / "checks.json").write_text(json.dumps([asdict(c) for c in checks], indent=0))


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m verify.run", description=__doc__.splitlines()[0])
    ap.add_argument("--corner", action="append", help="kit corner name (repeat; default: all three)")
    ap.add_argument("--lib", help="Liberty file (default lib/umc__<corner>.lib; only with one --corner)")
    ap.add_argument("--gds", default=str(REPO / "build" / "gds"), help="folder of <cell>.gds")
    ap.add_argument("--work", default=str(REPO / "build" / "verify"), help="run folders and results")
    ap.add_argument("--out", default=None, help="report folder (default <work>/report)")
    ap.add_argument("--cells", default=None, help="comma-separated cell names (default: every cell)")
    ap.add_argument("-j", type=int, default=len(os.sched_getaffinity(0)), help="parallel jobs")
    a = ap.parse_args(argv)
    corners = a.corner or list(CORNERS)
    if a.lib and len(corners) != 1:
        print("verify.run: --lib goes with exactly one --corner", file=sys.stderr)
        return 2
    work = Path(a.work).resolve()
    out = Path(a.out).resolve() if a.out else work / "report"
    for f in ("checks.txt", "summary.txt", "checks.json"):
        (out / f).unlink(missing_ok=True)
    libs = {c: Path(a.lib) if a.lib else REPO / "lib" / f"umc__{c}.lib" for c in corners}
    try:
        checks, cpu = run(libs, Path(a.gds).resolve(), work, a.j, a.cells.split(",") if a.cells else None)
    except InputError as e:
        print(e, file=sys.stderr)
        return 2
    write(out, checks)
    print(summary(checks), end="")
    bad = [c for c in checks if not c.ok]
    print(f"verify: {len(checks)} entries compared, {len(bad)} disagree with the bench "
          f"({cpu:.0f} CPU-s; {out / 'checks.txt'})")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
