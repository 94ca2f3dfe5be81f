"""Build every umc cell from source: build/gds/umc.gds and build/gds/<cell>.gds."""
from __future__ import annotations

import argparse
import os
import shutil
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import klayout.db as db  # noqa: E402

from cells import chain, dynamic, special, static  # noqa: E402
from cells.template import Template, new_layout  # noqa: E402
from umcheck import runenv  # noqa: E402
from umcheck.errors import InputError  # noqa: E402

FAMILIES = [chain, special, static, dynamic]

# environment variables that change the built cells (cells/stick.py reads UMC_ROUTE_TRIES,
# umcheck/rules.py UMC_RULES): named in the build summary line when set
RESULT_ENV = ("UMC_ROUTE_TRIES", "UMC_RULES")


def env_line() -> str:
    """`env: NAME=value ...` of the result-changing variables that are set, or ''."""
    return runenv.line(RESULT_ENV)


def cell_names() -> list[str]:
    """Every cell of the library, in build order (the one list of the library)."""
    out = []
    for fam in FAMILIES:
        out += fam.names()
    return out


def _build_one(fam_name: str, cell: str | None, rules_path, out: str) -> str:
    """Worker: build one family (cell None) or one cell of it into its own GDS file."""
    from umcheck import rules
    fam = {f.__name__.split(".")[-1]: f for f in FAMILIES}[fam_name]
    t = Template(rules.load(rules_path))
    ly = new_layout()
    fam.build(ly, t) if cell is None else fam.build(ly, t, only={cell})
    ly.write(out)
    return out


def build_all(out: Path, rules_path=None, jobs: int | None = None, only=None) -> list[str]:
    """Every cell (or the cells of `only`), built in parallel (the routed static cells one
    process each), then merged into umc.gds in library order."""
    from concurrent.futures import ProcessPoolExecutor
    from umcheck import rules
    rules.load(rules_path)             # a bad table fails here, once, before any worker starts
    names = cell_names()
    if only is not None:
        unknown = sorted(set(only) - set(names))
        if unknown:
            raise InputError("--cells", 0, f"not a library cell: {', '.join(unknown)}")
        names = [n for n in names if n in set(only)]
    out.mkdir(parents=True, exist_ok=True)
    parts = out / "parts"
    parts.mkdir(exist_ok=True)
    tasks = []
    for fam in FAMILIES:
        fn = fam.__name__.split(".")[-1]
        if fam is static:
            tasks += [(fn, c, str(parts / f"{c}.gds")) for c in fam.names() if c in names]
        elif set(fam.names()) & set(names):
            tasks.append((fn, None, str(parts / f"{fn}.gds")))
    # longest first: the routed cells dominate
    order = sorted(tasks, key=lambda t: t[1] is None)
    jobs = jobs or len(os.sched_getaffinity(0))
    with ProcessPoolExecutor(max_workers=jobs) as ex:
        futs = {t: ex.submit(_build_one, t[0], t[1], rules_path, t[2]) for t in order}
        for f in futs.values():
            f.result()
    ly = new_layout()
    for _, _, path in tasks:
        part = db.Layout()
        part.read(path)
        for top in part.top_cells():
            if only is None or top.name in names:
                ly.create_cell(top.name).copy_tree(top)
    have = {c.name for c in ly.top_cells()}
    if set(names) - have:
        raise RuntimeError(f"cells not built: {sorted(set(names) - have)}")
    shutil.rmtree(parts)
    tmp = out / "umc.tmp.gds"
    ly.write(str(tmp))
    os.replace(tmp, out / "umc.gds")
    for name in names:
        one = db.Layout()
        one.dbu = ly.dbu
        src = ly.cell(name)
        dst = one.create_cell(name)
        dst.copy_tree(src)
        tmp1 = out / f"{name}.tmp.gds"
        one.write(str(tmp1))
        os.replace(tmp1, out / f"{name}.gds")
    return names


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--out", default="build/gds")
    ap.add_argument("--rules", default=None)
    ap.add_argument("--cells", nargs="+", default=None, help="build only these cells (default: all)")
    a = ap.parse_args(argv)
    try:
        names = build_all(Path(a.out), a.rules, only=a.cells)
    except InputError as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    for n in names:
        print(f"  built {n}")
    env = env_line()
    print(f"cells: {len(names)} written to {a.out}/umc.gds" + (f"; {env}" if env else ""))
    return 0


if __name__ == "__main__":
    sys.exit(main())
