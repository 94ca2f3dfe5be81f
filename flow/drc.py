"""DRC: Magic drc(full) and the kit's KLayout deck, on flattened placement structures."""
from __future__ import annotations

import re
from pathlib import Path

import klayout.rdb as rdb

from .common import magic, pdk, run, template, tool


def magic_drc(gds: Path, top: str, work: Path) -> tuple[int, str]:
    """Full-style Magic DRC; returns (error count of the top cell, report path)."""
    gds, work = Path(gds).resolve(), Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    rpt = work / f"{top}.magic_drc.rpt"
    rpt.unlink(missing_ok=True)
    tcl = work / f"{top}.magic_drc.tcl"
    tcl.write_text(template("drc.tcl", GDS=gds, TOP=top, REPORT=rpt))
    log = magic(tcl, work, work / f"{top}.magic_drc.log")
    if not rpt.is_file():
        raise RuntimeError(f"{tcl}: Magic wrote no DRC report (see {work / (top + '.magic_drc.log')})\n{log[-800:]}")
    m = re.match(r"DRC_TOTAL (\d+)", rpt.read_text())
    if not m:
        raise RuntimeError(f"{rpt}:1: no DRC_TOTAL line")
    return int(m.group(1)), str(rpt)


def klayout_drc(gds: Path, top: str, work: Path, threads: int = 1) -> tuple[int, str]:
    """The kit deck with feol, beol, offgrid; returns (item count, lyrdb path)."""
    gds, work = Path(gds).resolve(), Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    deck = pdk() / "libs.tech" / "klayout" / "drc" / "sky130A_mr.drc"
    report = work / f"{top}.lyrdb"
    report.unlink(missing_ok=True)
    log = work / f"{top}.klayout_drc.log"
    run([tool("klayout"), "-b", "-r", str(deck), "-rd", f"input={gds}", "-rd", f"top_cell={top}",
         "-rd", f"report={report}", "-rd", "feol=1", "-rd", "beol=1", "-rd", "offgrid=1",
         "-rd", f"thr={threads}"], work, log)
    if not report.is_file():
        raise RuntimeError(f"{log}: KLayout wrote no report {report}")
    db = rdb.ReportDatabase("")
    db.load(str(report))
    n = db.num_items()
    by_cat = {}
    for item in db.each_item():
        c = db.category_by_id(item.category_id()).name()
        by_cat[c] = by_cat.get(c, 0) + 1
    text = f"KLAYOUT_DRC_TOTAL {n}\n" + "".join(f"RULE {v} {k}\n" for k, v in sorted(by_cat.items()))
    (work / f"{top}.klayout_drc.rpt").write_text(text)
    # cross-check against the raw file
    raw = report.read_text().count("<item>")
    if raw != n:
        raise RuntimeError(f"{report}: rdb counts {n} items, file has {raw}")
    return n, str(report)
