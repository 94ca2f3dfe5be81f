"""Sign-off driver: python3 -m flow.signoff [--cells ...] [--steps drc,kdrc,lvs,sim] [-j N]

Steps
  drc   Magic drc(full) on TAP|cell|TAP of each cell and on the abutment array
  kdrc  the kit's KLayout deck (feol, beol, offgrid) on the same GDSes
  lvs   Magic extraction + netgen against schematics/<cell>.spice
  sim   R+C extraction + ngspice at tt and ss against the Verilog model
Prints one line per cell and step, then a summary with per-step wall time.
Reports go to build/signoff/.  Exit 0 only if everything passes; 1 on a failure;
2 on bad input (one line `file:line: what`).
"""
from __future__ import annotations

import argparse
import os
import shutil
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from umcheck.errors import InputError

from . import arrays
from .common import CELLS, GDS_DIR, OUT, SCHEM_DIR, TAP_CELL, VERILOG_DIR, cell_gds, need_file, pdk, tool

STEPS = ("drc", "kdrc", "lvs", "sim")
ARRAY = "abut_array"


def _task(step: str, name: str, gds: str, top: str, out: str, extra: dict) -> dict:
    """One (step, cell) job; runs in a worker process."""
    t0 = time.time()
    work = Path(out) / step / name
    try:
        if step == "drc":
            from .drc import magic_drc
            n, rpt = magic_drc(Path(gds), top, work)
            ok, msg = n == 0, f"{n} errors ({Path(rpt).name})"
        elif step == "kdrc":
            from .drc import klayout_drc
            n, rpt = klayout_drc(Path(gds), top, work)
            ok, msg = n == 0, f"{n} items ({Path(rpt).name})"
        elif step == "lvs":
            from .lvs import lvs
            ok, msg = lvs(Path(gds), top, Path(extra["schematic"]), work)
        elif step == "sim":
            from .sim import check_cell
            ok, msg, _ = check_cell(name, Path(gds), work, vdir=extra.get("vdir"))
        else:
            raise ValueError(step)
    except InputError as e:
        ok, msg = False, str(e)
    except Exception as e:  # a tool crash is a failure of this cell, reported, not hidden
        ok, msg = False, f"{type(e).__name__}: {str(e).splitlines()[0] if str(e) else ''}"
    return {"step": step, "name": name, "ok": ok, "msg": msg, "secs": time.time() - t0}


def prepare(cells: list[str], steps: list[str], gds_dir: Path, out: Path) -> dict:
    """Validate inputs, build the DRC structures. Returns step -> list of task args."""
    tool("magic")
    pdk()
    gds = {c: cell_gds(c, gds_dir).resolve() for c in set(cells) | ({TAP_CELL} if {"drc", "kdrc"} & set(steps) else set())}
    tasks = {s: [] for s in steps}
    if "lvs" in steps:
        tool("netgen")
        for c in cells:
            need_file(SCHEM_DIR / f"{c}.spice", "schematic")
    if "sim" in steps:
        tool("ngspice"), tool("iverilog"), tool("vvp")
        for c in cells:
            need_file(VERILOG_DIR / f"{c}.v", "Verilog model")
    if {"drc", "kdrc"} & set(steps):
        tool("klayout") if "kdrc" in steps else None
        struct = out / "structures"
        for c in cells:
            path = struct / f"sw_{c}.gds"
            top = arrays.sandwich(c, TAP_CELL, gds, path)
            for s in ("drc", "kdrc"):
                if s in steps:
                    tasks[s].append((s, c, str(path), top, str(out), {}))
        path = struct / f"{ARRAY}.gds"
        top, info = arrays.abutment_array(cells, TAP_CELL, gds, path)
        (struct / f"{ARRAY}.txt").write_text(
            "".join(f"{k} {v}\n" for k, v in info.items()))
        for s in ("drc", "kdrc"):
            if s in steps:
                tasks[s].append((s, ARRAY, str(path), top, str(out), {}))
    for c in cells:
        if "lvs" in steps:
            tasks["lvs"].append(("lvs", c, str(gds[c]), c, str(out),
                                 {"schematic": str((SCHEM_DIR / f"{c}.spice").resolve())}))
        if "sim" in steps:
            tasks["sim"].append(("sim", c, str(gds[c]), c, str(out), {}))
    return tasks


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m flow.signoff", description=__doc__.splitlines()[0])
    ap.add_argument("--cells", nargs="+", default=CELLS, help="cells (default: all 11)")
    ap.add_argument("--steps", default=",".join(STEPS), help="comma list of " + ",".join(STEPS))
    ap.add_argument("-j", type=int, default=len(os.sched_getaffinity(0)), help="workers (default: nproc)")
    ap.add_argument("--gds-dir", type=Path, default=GDS_DIR)
    ap.add_argument("--out", type=Path, default=OUT)
    a = ap.parse_args(argv)
    steps = [s.strip() for s in a.steps.split(",") if s.strip()]
    bad = [s for s in steps if s not in STEPS]
    if bad:
        print(f"--steps: unknown step(s) {bad}; known: {','.join(STEPS)}", file=sys.stderr)
        return 2
    cells = list(dict.fromkeys(c for arg in a.cells for c in arg.split(",") if c))
    out = a.out.resolve()
    t0 = time.time()
    try:
        tasks = prepare(cells, steps, a.gds_dir, out)
    except InputError as e:
        print(str(e), file=sys.stderr)
        shutil.rmtree(out / "structures", ignore_errors=True)   # no partial output
        return 2
    prep = time.time() - t0
    out.mkdir(parents=True, exist_ok=True)
    print(f"[prep] structures and inputs ready in {prep:.1f}s ({len(cells)} cells, {a.j} workers)")
    info = out / "structures" / f"{ARRAY}.txt"
    if "drc" in steps or "kdrc" in steps:
        print(f"[prep] {ARRAY}: " + ", ".join(info.read_text().split("\n")).strip(", "))
    summary, results = [("prep", True, 0, 0, prep)], []
    with ProcessPoolExecutor(max_workers=max(1, a.j)) as pool:
        for s in steps:
            ts = time.time()
            futs = [pool.submit(_task, *t) for t in tasks[s]]
            res = []
            for f in futs:
                r = f.result()
                res.append(r)
                print(f"[{s:4}] {r['name']:<16} {'PASS' if r['ok'] else 'FAIL'}  {r['msg']}  ({r['secs']:.1f}s)",
                      flush=True)
            wall = time.time() - ts
            npass = sum(r["ok"] for r in res)
            summary.append((s, npass == len(res), npass, len(res), wall))
            results += res
            (out / f"{s}.rpt").write_text("".join(
                f"{r['name']} {'PASS' if r['ok'] else 'FAIL'} {r['msg']} {r['secs']:.2f}s\n" for r in res))
    total = time.time() - t0
    lines = ["", f"{'step':<6} {'result':<6} {'pass':>9} {'wall s':>8}"]
    for s, ok, n, m, w in summary:
        lines.append(f"{s:<6} {'PASS' if ok else 'FAIL':<6} {f'{n}/{m}':>9} {w:8.1f}")
    allok = all(r["ok"] for r in results)
    lines.append(f"{'total':<6} {'PASS' if allok else 'FAIL':<6} {sum(r['ok'] for r in results):>4}/{len(results):<4} {total:8.1f}")
    text = "\n".join(lines) + "\n"
    print(text)
    (out / "summary.txt").write_text(text)
    return 0 if allok else 1


if __name__ == "__main__":
    sys.exit(main())
