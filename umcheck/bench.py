"""bench-check: umcheck on all of the kit's sky130_fd_sc_hd (from $PDK_ROOT at run time),
every ordered pair and orientation; prints wall time, CPU time (this process and its jobs),
pairs/s and peak memory.

  python3 -m umcheck.bench [--jobs N] [--only abut] [--out DIR] [--figures FILE]

The summary line is also written to FILE (default build/figures/bench_check.txt).
"""
from __future__ import annotations

import argparse
import os
import resource
import sys
import time

from . import cli


def main(argv=None):
    ap = argparse.ArgumentParser(prog="bench-check")
    ap.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    ap.add_argument("--only", default="")
    ap.add_argument("--out", default="build/umcheck_bench")
    ap.add_argument("--figures", default="build/figures/bench_check.txt", help="where the summary line is written")
    a = ap.parse_args(argv)
    if not os.environ.get("PDK_ROOT"):
        print("$PDK_ROOT: not set (bench-check reads the kit's sky130_fd_sc_hd from it)", file=sys.stderr)
        return 2
    hd = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.ref", "sky130_fd_sc_hd")
    if not os.path.isdir(hd):
        print(f"{hd}: the kit's sky130_fd_sc_hd not found", file=sys.stderr)
        return 2
    args = ["check", "--lef", os.path.join(hd, "lef", "sky130_fd_sc_hd.lef"),
            "--gds", os.path.join(hd, "gds", "sky130_fd_sc_hd.gds"),
            "--tlef", os.path.join(hd, "techlef", "sky130_fd_sc_hd__nom.tlef"),
            "--jobs", str(a.jobs), "--out", a.out, "-q"]
    if a.only:
        args += ["--only", a.only]
    def cpu():
        return sum(x for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)
                   for x in resource.getrusage(who)[:2])
    t0, c0 = time.time(), cpu()
    import io
    import contextlib
    buf = io.StringIO()
    with contextlib.redirect_stdout(buf):
        rc = cli.main(args)
    dt, dcpu = time.time() - t0, cpu() - c0
    summary = [l for l in buf.getvalue().splitlines() if l.startswith("umcheck:") or l.startswith("# abut")]
    import json
    js = json.load(open(os.path.join(a.out, "umcheck.json"))) if rc in (0, 1) else {}
    seams = None
    for n in js.get("notes", []):
        if n.startswith("abut:") and "seams" in n:
            seams = int(n.split(" seams")[0].split()[-1])
    peak = resource.getrusage(resource.RUSAGE_SELF).ru_maxrss
    kids = resource.getrusage(resource.RUSAGE_CHILDREN).ru_maxrss
    print("\n".join(summary))
    line = (f"bench-check: sky130_fd_sc_hd, {a.jobs} job(s): wall {dt:.1f} s, cpu {dcpu:.1f} s"
            + (f", {seams} seams, {seams / dt:.0f} seams/s" if seams else "")
            + f", peak RSS {max(peak, kids) / 1024:.0f} MB (exit {rc})")
    print(line)
    if rc in (0, 1):
        os.makedirs(os.path.dirname(os.path.abspath(a.figures)), exist_ok=True)
        with open(a.figures, "w") as f:
            f.write("\n".join(summary + [line]) + "\n")
    return 0 if rc in (0, 1) else rc


if __name__ == "__main__":
    sys.exit(main())
