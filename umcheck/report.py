"""Output of umcheck: a short text table per check, a summary line, a KLayout marker
database (.lyrdb, open it over the GDS) and JSON."""
from __future__ import annotations

import json
import os
import tempfile

import klayout.db as db
import klayout.rdb as rdb

from .checks import ORDER


def _table(rows, heads):
    w = [max(len(str(r[i])) for r in rows + [heads]) for i in range(len(heads))]
    w = [min(x, 70) for x in w]
    line = lambda r: "  ".join(str(c)[:70].ljust(w[i]) for i, c in enumerate(r)).rstrip()
    return [line(heads), line(["-" * x for x in w])] + [line(r) for r in rows]


def text(findings, checks_run, notes, limit=25):
    out = []
    for n in notes:
        out.append(f"# {n}")
    for c in [c for c in ORDER if c in checks_run]:
        fs = [f for f in findings if f.check == c]
        bad = [f for f in fs if not f.info]
        info = [f for f in fs if f.info]
        out.append("")
        out.append(f"== {c}: {len(bad)} finding(s)" + (f", {len(info)} note(s)" if info else ""))
        if not fs:
            continue
        rows = [[f.cell, f.rule, f.where_str(), f.measured, f.required] for f in (bad + info)[:limit]]
        out.extend(_table(rows, ["cell", "rule", "where", "measured", "required"]))
        if len(fs) > limit:
            out.append(f"... {len(fs) - limit} more (see findings.txt / umcheck.json)")
    return out


def summary(findings, checks_run, ncells, seconds):
    counts = {c: sum(1 for f in findings if f.check == c and not f.info) for c in ORDER if c in checks_run}
    total = sum(counts.values())
    info = sum(1 for f in findings if f.info)
    cells = len({f.cell for f in findings if not f.info})
    parts = ", ".join(f"{c} {k}" for c, k in counts.items())
    verdict = "CLEAN" if total == 0 else "FAIL"
    return (f"umcheck: {verdict}: {total} finding(s) in {cells} cell(s) of {ncells} ({parts}); "
            f"{info} note(s); {seconds:.1f} s")


def _atomic_write(path, data, mode="w"):
    d = os.path.dirname(path) or "."
    fd, tmp = tempfile.mkstemp(dir=d, prefix=".tmp_")
    with os.fdopen(fd, mode) as f:
        f.write(data)
    os.replace(tmp, path)


def write(outdir, findings, checks_run, notes, gds_path, summary_line, ncells):
    os.makedirs(outdir, exist_ok=True)
    full = text(findings, checks_run, notes, limit=10**9)
    _atomic_write(os.path.join(outdir, "findings.txt"), "\n".join(full + ["", summary_line]) + "\n")
    js = {
        "summary": summary_line, "clean": not any(not f.info for f in findings), "cells": ncells,
        "notes": notes, "checks": [c for c in ORDER if c in checks_run],
        "findings": [{"check": f.check, "cell": f.cell, "rule": f.rule,
                      "where_um": None if not f.where else [v / 1000 for v in f.where],
                      "measured": f.measured, "required": f.required, "message": f.msg,
                      "info": f.info, **f.extra} for f in findings],
    }
    _atomic_write(os.path.join(outdir, "umcheck.json"), json.dumps(js, indent=1) + "\n")
    # marker DB
    db_ = rdb.ReportDatabase("umcheck")
    db_.description = summary_line
    db_.original_file = os.path.abspath(gds_path)
    db_.top_cell_name = ""
    cats = {}
    cells = {}
    for f in findings:
        key = (f.check, f.rule)
        cat = cats.get(key)
        if cat is None:
            parent = cats.get((f.check, None))
            if parent is None:
                parent = db_.create_category(f.check)
                cats[(f.check, None)] = parent
            cat = db_.create_category(parent, f.rule)
            cats[key] = cat
        cname = f.cell.split("|")[0].split("(")[0].strip()
        c = cells.get(cname)
        if c is None:
            c = db_.create_cell(cname)
            cells[cname] = c
        it = db_.create_item(c.rdb_id(), cat.rdb_id())
        it.add_value(f"{f.cell}: {f.msg}: measured {f.measured}, required {f.required}")
        if f.where:
            x1, y1, x2, y2 = [v / 1000 for v in f.where]
            if (x1, y1) == (x2, y2):
                x1, y1, x2, y2 = x1 - 0.01, y1 - 0.01, x2 + 0.01, y2 + 0.01
            it.add_value(db.DBox(x1, y1, x2, y2))
    fd, tmp = tempfile.mkstemp(dir=outdir, prefix=".tmp_", suffix=".lyrdb")
    os.close(fd)
    db_.save(tmp)
    os.replace(tmp, os.path.join(outdir, "umcheck.lyrdb"))
