"""The one list of figures not yet met: reports/unmet.md, parsed here and nowhere else.

A figure is a stated target with a check that measures it.  Every check that measures a
figure calls `judge()`: it writes the measurement to build/figures/<key>.json and fails
(AssertionError) when
  - the figure is not met and reports/unmet.md has no row for its key (an unlisted shortfall), or
  - the figure is met and reports/unmet.md still has its row (a row to remove).
At the end of a CI run `python3 -m umcheck.unmet --check` prints the list with this run's
measured values and fails when a row of the list was not measured by any check (a row whose
check did not run), or when a recorded shortfall has no row.

reports/unmet.md: a Markdown table whose first column is the key (a back-quoted name such as
`char.corner_2core`), then figure, target, measured (last measured, for the reader), where
measured, command.  Lines outside the table are prose.
"""
from __future__ import annotations

import argparse
import json
import os
import re
import sys
from pathlib import Path

from .errors import InputError

REPO = Path(__file__).resolve().parent.parent
LIST = REPO / "reports" / "unmet.md"
COLUMNS = ["key", "figure", "target", "measured", "where measured", "command"]
_KEY = re.compile(r"^`([a-z0-9_]+(?:\.[A-Za-z0-9_]+)+)`$")
SENSES = ("<=", ">=", "==")


def figures_dir() -> Path:
    """Where judge() records (UMC_FIGURES overrides, for the tests of this module)."""
    return Path(os.environ.get("UMC_FIGURES", REPO / "build" / "figures"))


def load(path: str | os.PathLike | None = None) -> dict[str, dict]:
    """key -> row (column name -> text) of the unmet list; InputError on a bad line."""
    path = Path(path or os.environ.get("UMC_UNMET", LIST))
    try:
        text = path.read_text()
    except OSError as e:
        raise InputError(path, 0, f"cannot read the unmet list ({e.strerror})")
    rows: dict[str, dict] = {}
    header_seen = False
    for n, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line.startswith("|"):
            continue
        cells = [c.strip() for c in line.strip("|").split("|")]
        if not header_seen:
            if [c.lower() for c in cells] != COLUMNS:
                raise InputError(path, n, f"table header must be | {' | '.join(COLUMNS)} |")
            header_seen = True
            continue
        if all(re.fullmatch(r":?-+:?", c) for c in cells):
            continue
        if len(cells) != len(COLUMNS):
            raise InputError(path, n, f"{len(cells)} columns, expected {len(COLUMNS)}")
        m = _KEY.match(cells[0])
        if not m:
            raise InputError(path, n, f"first column must be a back-quoted key like `char.corner_2core`, got {cells[0]!r}")
        key = m[1]
        if key in rows:
            raise InputError(path, n, f"duplicate key '{key}' (first on line {rows[key]['line']})")
        if any(not c for c in cells[1:]):
            raise InputError(path, n, f"row '{key}' has an empty column")
        rows[key] = dict(zip(COLUMNS, cells), key=key, line=n)
    if not header_seen:
        raise InputError(path, 0, "no table (header | " + " | ".join(COLUMNS) + " |)")
    return rows


def met(measured: float, sense: str, target: float) -> bool:
    if sense not in SENSES:
        raise ValueError(f"sense {sense!r} not one of {SENSES}")
    if sense == "<=":
        return measured <= target
    if sense == ">=":
        return measured >= target
    return measured == target


def record(key: str, what: str, measured: float, sense: str, target: float, unit: str,
           where: str, detail: str = "") -> dict:
    """Write the measurement of one figure to build/figures/<key>.json and return it."""
    if not re.fullmatch(r"[a-z0-9_]+(?:\.[A-Za-z0-9_]+)+", key):
        raise ValueError(f"bad figure key {key!r}")
    rec = {"key": key, "what": what, "measured": measured, "sense": sense, "target": target,
           "unit": unit, "met": met(measured, sense, target), "where": where, "detail": detail}
    d = figures_dir()
    d.mkdir(parents=True, exist_ok=True)
    tmp = d / f".{key}.json.{os.getpid()}"
    tmp.write_text(json.dumps(rec, indent=1) + "\n")
    os.replace(tmp, d / f"{key}.json")
    return rec


def verdict(rec: dict, rows: dict) -> str:
    """'' when the record agrees with the list, else why not."""
    k = rec["key"]
    if not rec["met"] and k not in rows:
        return (f"figure {k} not met ({rec['what']}: measured {rec['measured']:g} {rec['unit']}, "
                f"target {rec['sense']} {rec['target']:g} {rec['unit']}) and not a row of {LIST.name}")
    if rec["met"] and k in rows:
        return (f"figure {k} is met now ({rec['what']}: measured {rec['measured']:g} {rec['unit']}, "
                f"target {rec['sense']} {rec['target']:g} {rec['unit']}): remove its row "
                f"(reports/unmet.md:{rows[k]['line']})")
    return ""


def judge(key: str, what: str, measured: float, sense: str, target: float, unit: str,
          where: str, detail: str = "") -> dict:
    """Record a figure and assert it agrees with the unmet list (see the module docstring)."""
    rec = record(key, what, measured, sense, target, unit, where, detail)
    why = verdict(rec, load())
    assert not why, why
    return rec


def recorded(d: Path | None = None) -> dict[str, dict]:
    d = Path(d or figures_dir())
    out = {}
    for p in sorted(d.glob("*.json")) if d.is_dir() else []:
        try:
            rec = json.loads(p.read_text())
        except ValueError:
            raise InputError(p, 0, "not a figure record (bad JSON)")
        out[rec["key"]] = rec
    return out


def check(rows: dict, recs: dict) -> list[str]:
    """Problems of a finished run: rows not measured, shortfalls without a row, met rows."""
    bad = [f"reports/unmet.md:{r['line']}: row {k}: no check measured it in this run"
           for k, r in rows.items() if k not in recs]
    bad += [v for v in (verdict(rec, rows) for rec in recs.values()) if v]
    return bad


def _fmt(rec):
    return f"{rec['measured']:g} {rec['unit']}".strip() + (f" ({rec['detail']})" if rec.get("detail") else "")


def table(rows: dict, recs: dict) -> str:
    """The unmet list with this run's measured values, then every other figure measured."""
    L = ["| key | figure | target | measured now | where measured | command |", "|---|---|---|---|---|---|"]
    for k, r in rows.items():
        rec = recs.get(k)
        now = _fmt(rec) + ("" if not rec["met"] else " (MET: remove the row)") if rec else "NOT MEASURED"
        target = f"{rec['sense']} {rec['target']:g} {rec['unit']}" if rec else r["target"]   # the rule table's, as measured
        L.append(f"| `{k}` | {r['figure']} | {target} | {now} | {r['where measured']} | {r['command']} |")
    met_ = [rec for k, rec in recs.items() if k not in rows]
    if met_:
        L += ["", "Figures measured in this run and met:", "",
              "| key | figure | target | measured | where |", "|---|---|---|---|---|"]
        L += [f"| `{rec['key']}` | {rec['what']} | {rec['sense']} {rec['target']:g} {rec['unit']} | "
              f"{_fmt(rec)}{'' if rec['met'] else ' (NOT MET)'} | {rec['where']} |" for rec in met_]
    return "\n".join(L)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m umcheck.unmet",
                                 description="print the unmet list with this run's figures; --check fails on a mismatch")
    ap.add_argument("--list", default=None, help="the unmet list (default reports/unmet.md)")
    ap.add_argument("--figures", default=None, help="folder of recorded figures (default build/figures)")
    ap.add_argument("--check", action="store_true", help="exit 1 when a row was not measured or a shortfall has no row")
    a = ap.parse_args(argv)
    try:
        rows = load(a.list)
        recs = recorded(Path(a.figures) if a.figures else None)
    except InputError as e:
        print(e, file=sys.stderr)
        return 2
    print(table(rows, recs))
    if not a.check:
        return 0
    bad = check(rows, recs)
    for b in bad:
        print(f"unmet: {b}")
    print(f"unmet: {len(rows)} row(s), {len(recs)} figure(s) measured, "
          + ("list agrees with the run" if not bad else f"{len(bad)} problem(s)"))
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
