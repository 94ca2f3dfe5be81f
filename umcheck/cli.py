"""umcheck command line.

  umcheck check --lef L.lef --gds L.gds [--lib L.lib] [--verilog V.v] [--rules R]
                [--only abut,pins] [--out DIR] [--tlef T.tlef] [--tracks x=P:O,y=P:O]
                [--cells PATTERN,...] [--jobs N]
  umcheck lef --gds G.gds --out L.lef [--lib L.lib] [--site-lef lef/umc_site.lef]

Exit status: 0 nothing found, 1 findings, 2 bad input (one line `file:line: what`).
"""
from __future__ import annotations

import argparse
import fnmatch
import importlib
import os
import sys
import time

from .errors import InputError
from . import rules as rules_mod

CHECKS = ["grid", "sites", "lefgds", "wells", "pins", "abut"]


def _tracks(s):
    if not s:
        return None
    d = {}
    for part in s.split(","):
        k, _, v = part.partition("=")
        p, _, o = v.partition(":")
        try:
            d[k.strip()] = (int(round(float(p) * 1000)), int(round(float(o or 0) * 1000)))
        except ValueError:
            raise InputError("--tracks", 0, f"bad value '{part}' (want x=PITCH:OFFSET,y=PITCH:OFFSET in um)")
    if set(d) != {"x", "y"}:
        raise InputError("--tracks", 0, "need both x=PITCH:OFFSET and y=PITCH:OFFSET")
    return d


def run_check(a) -> int:
    from . import lef as lefmod, gdsread, liberty, verilog_ports, report
    from .checks import Context
    t0 = time.time()
    only = CHECKS
    if a.only:
        only = [c.strip() for c in a.only.split(",") if c.strip()]
        bad = [c for c in only if c not in CHECKS]
        if bad:
            raise InputError("--only", 0, f"unknown check(s) {','.join(bad)} (known: {','.join(CHECKS)})")
    r = rules_mod.load(a.rules)
    L = lefmod.parse(a.lef)
    if not L.macros:
        raise InputError(a.lef, 0, "LEF holds no MACRO")
    G = gdsread.Gds(a.gds)
    lib = liberty.parse(a.lib) if a.lib else None
    ver = None
    for v in (a.verilog or []):
        for f in v.split(","):
            ver = {**(ver or {}), **verilog_ports.parse(f)}
    tl = lefmod.parse(a.tlef) if a.tlef else None
    cells = None
    if a.cells:
        pats = a.cells.split(",")
        cells = {n for n in L.macros if any(fnmatch.fnmatchcase(n, p) for p in pats)}
        if not cells:
            raise InputError("--cells", 0, f"no LEF macro matches '{a.cells}'")
    ctx = Context(r, L, G, lib, ver, tlef=tl, tracks=_tracks(a.tracks), progress=not a.quiet,
                  cells=cells, jobs=a.jobs or 1)
    findings = []
    for c in CHECKS:
        if c not in only:
            continue
        mod = importlib.import_module(f".checks.{c}", __package__)
        t = time.time()
        fs = mod.run(ctx)
        findings.extend(fs)
        if not a.quiet:
            sys.stderr.write(f"  {c}: {sum(1 for f in fs if not f.info)} finding(s), {time.time() - t:.1f} s\n")
    notes = ctx.notes
    dt = time.time() - t0
    line = report.summary(findings, only, len(ctx.cells), dt)
    print("\n".join(report.text(findings, only, notes)))
    print()
    print(line)
    if a.out:
        report.write(a.out, findings, only, notes, a.gds, line, len(ctx.cells))
    return 1 if any(not f.info for f in findings) else 0


def run_lef(a) -> int:
    from . import lefwrite
    lefwrite.main_args(a)
    return 0


def main(argv=None):
    ap = argparse.ArgumentParser(prog="umcheck", description="check a standard-cell library's contract with the router")
    sub = ap.add_subparsers(dest="cmd", required=True)
    c = sub.add_parser("check", help="run the checks")
    c.add_argument("--lef", required=True)
    c.add_argument("--gds", required=True)
    c.add_argument("--lib")
    c.add_argument("--verilog", action="append", help="Verilog file(s); repeat or comma-separate")
    c.add_argument("--rules")
    c.add_argument("--only", help=f"comma list of {','.join(CHECKS)}")
    c.add_argument("--out", help="write findings.txt, umcheck.json, umcheck.lyrdb here")
    c.add_argument("--tlef", help="tech LEF for SITE and track PITCH/OFFSET of a foreign library")
    c.add_argument("--tracks", help="x=PITCH:OFFSET,y=PITCH:OFFSET in um (li1/met2 columns, met1 rows)")
    c.add_argument("--cells", help="only macros matching these glob patterns (comma list)")
    c.add_argument("--jobs", type=int, default=0, help="worker processes for abut (default nproc)")
    c.add_argument("-q", "--quiet", action="store_true")
    l = sub.add_parser("lef", help="write LEF macros from our GDS")
    l.add_argument("--gds", required=True)
    l.add_argument("--out", required=True)
    l.add_argument("--lib")
    l.add_argument("--rules")
    l.add_argument("--site-lef", help="also write the SITE tech-LEF fragment here")
    l.add_argument("--cells", help="glob patterns of cells to write (default umc_*)")
    a = ap.parse_args(argv)
    if getattr(a, "jobs", None) == 0:
        a.jobs = len(os.sched_getaffinity(0))
    try:
        rc = run_check(a) if a.cmd == "check" else run_lef(a)
    except InputError as e:
        sys.stdout.flush()
        print(str(e), file=sys.stderr)
        return 2
    return rc


if __name__ == "__main__":
    sys.exit(main())
