"""Build every umc cell from source: build/gds/umc.gds and build/gds/<cell>.gds."""
from __future__ import annotations

import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import klayout.db as db  # noqa: E402

from cells import chain, special, static  # noqa: E402
from cells.template import Template, new_layout  # noqa: E402
from umcheck.errors import InputError  # noqa: E402

FAMILIES = [chain, special, static]


def cell_names() -> list[str]:
    """Every cell of the library, in build order (the one list of the library)."""
    out = []
    for fam in FAMILIES:
        out += fam.names()
    return out


def build_all(out: Path, rules_path=None) -> list[str]:
    from umcheck import rules
    t = Template(rules.load(rules_path))
    ly = new_layout()
    names = []
    for fam in FAMILIES:
        names += [c.name for c in fam.build(ly, t)]
    out.mkdir(parents=True, exist_ok=True)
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
    a = ap.parse_args(argv)
    try:
        names = build_all(Path(a.out), a.rules)
    except InputError as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    for n in names:
        print(f"  built {n}")
    print(f"cells: {len(names)} written to {a.out}/umc.gds")
    return 0


if __name__ == "__main__":
    sys.exit(main())
