"""Placement test structures for DRC, written with klayout.db.

* sandwich: TAP | cell | TAP, abutting, one row.
* abutment array: every ordered pair of cells side by side (an Euler walk of the
  complete digraph with self-loops), cut into tap-bounded segments that overlap by one
  cell so no pair is lost at a tap; rows stacked alternately R0 / MX so that row 1
  (flipped about X) shares VGND with row 0 and row 2 shares VPWR with row 1.

Both are flattened into one top cell so that every error, inside a cell or between
cells, is an error of the top cell for Magic's `drc list count total`.
"""
from __future__ import annotations

from pathlib import Path

import klayout.db as db

from umcheck import rules as rules_mod
from umcheck.errors import InputError

BOUNDARY = [(235, 4), (81, 4)]   # prBoundary, else areaid.standardc (kit cells)


def _read(path: Path) -> tuple[db.Layout, db.Cell]:
    ly = db.Layout()
    try:
        ly.read(str(path))
    except RuntimeError as e:
        raise InputError(path, 0, f"cannot read GDS ({str(e).splitlines()[0]})")
    tops = ly.top_cells()
    if len(tops) != 1:
        raise InputError(path, 0, f"expected one top cell, found {len(tops)}")
    return ly, tops[0]


def boundary(ly: db.Layout, cell: db.Cell, path="") -> db.Box:
    for ld in BOUNDARY:
        li = ly.find_layer(*ld)
        if li is not None:
            b = cell.bbox_per_layer(li)
            if not b.empty():
                return b
    raise InputError(path or cell.name, 0, "no prBoundary (235/4) shape")


class Library:
    """Cells gathered from per-cell GDS files into one layout."""

    def __init__(self, gds_files: dict[str, Path]):
        self.ly = db.Layout()
        self.ly.dbu = 0.001
        self.cells: dict[str, db.Cell] = {}
        self.box: dict[str, db.Box] = {}
        for name, path in gds_files.items():
            src, top = _read(path)
            if abs(src.dbu - self.ly.dbu) > 1e-12:
                raise InputError(path, 0, f"dbu {src.dbu} != 0.001")
            c = self.ly.create_cell(name)
            c.copy_tree(top)
            self.cells[name] = c
            self.box[name] = boundary(self.ly, c, path)

    def width(self, name):
        return self.box[name].width()

    def height(self, name):
        return self.box[name].height()

    def place(self, top: db.Cell, name: str, x: int, ybase: int, flip: bool, h: int):
        b = self.box[name]
        if not flip:
            t = db.Trans(0, False, x - b.left, ybase - b.bottom)
        else:   # mirror about X: y -> -y, then the row spans [ybase, ybase + h]
            t = db.Trans(db.Trans.M0, x - b.left, ybase + b.top)
        top.insert(db.CellInstArray(self.cells[name].cell_index(), t))

    def write_flat(self, top: db.Cell, path: Path):
        top.flatten(True)
        for c in list(self.ly.top_cells()):
            if c.cell_index() != top.cell_index():
                c.delete()
        path.parent.mkdir(parents=True, exist_ok=True)
        self.ly.write(str(path))


def sandwich(cell: str, tap: str, gds: dict[str, Path], out: Path) -> str:
    """TAP | cell | TAP; returns the top cell name."""
    lib = Library({n: gds[n] for n in {cell, tap}})
    name = f"sw_{cell}"
    top = lib.ly.create_cell(name)
    x = 0
    for n in (tap, cell, tap):
        lib.place(top, n, x, 0, False, lib.height(n))
        x += lib.width(n)
    lib.write_flat(top, out)
    return name


def euler_pairs(cells: list[str]) -> list[str]:
    """A walk in which every ordered pair (a, b), a == b included, is adjacent once."""
    out_edges = {c: list(cells) for c in cells}
    stack, walk = [cells[0]], []
    while stack:               # Hierholzer
        v = stack[-1]
        if out_edges[v]:
            stack.append(out_edges[v].pop())
        else:
            walk.append(stack.pop())
    return walk[::-1]


def segments(walk: list[str], width, tap_w: int, pitch: int, lu: int = 0) -> list[list[str]]:
    """Cut the walk into runs that fit between taps (tap left edges <= pitch apart).

    Consecutive runs share their boundary cell so every adjacent pair of the walk
    stays adjacent in some run."""
    room = pitch - tap_w
    segs, i = [], 0
    while i < len(walk) - 1:
        seg, w = [walk[i]], width(walk[i])
        j = i + 1
        while j < len(walk) and w + width(walk[j]) <= room:
            seg.append(walk[j])
            w += width(walk[j])
            j += 1
        if len(seg) < 2:
            # a pair wider than the tap pitch still gets its own taps on both sides; the
            # latch-up rule (every diffusion within tap.max_distance of a tap) holds while
            # the pair is at most twice that wide, and Magic's LU check proves it
            if w + width(walk[i + 1]) > 2 * lu:
                raise InputError(walk[i], 0, f"cells {walk[i]} and {walk[i + 1]} are wider than "
                                 f"twice the latch-up distance {lu} nm")
            seg.append(walk[i + 1])
            j = i + 2
        segs.append(seg)
        i = j - 1
    return segs


def abutment_array(cells: list[str], tap: str, gds: dict[str, Path], out: Path,
                   rows: int = 4) -> tuple[str, dict]:
    """Every ordered pair abutting, taps within tap.pitch, alternate rows flipped.
    Returns (top name, info)."""
    r = rules_mod.load()
    lib = Library({n: gds[n] for n in set(cells) | {tap}})
    h = lib.height(tap)
    for n in cells:
        if lib.height(n) != h:
            raise InputError(gds[n], 0, f"cell height {lib.height(n)} != tap cell height {h}")
    pitch = r.nm("tap.pitch")
    walk = euler_pairs(list(cells))
    lu = r.nm("tap.max_distance")
    segs = segments(walk, lib.width, lib.width(tap), pitch, lu)
    rows = max(2, min(rows, len(segs)))          # at least one R0 and one MX row
    per_row = -(-len(segs) // rows)
    plan = [segs[i * per_row:(i + 1) * per_row] for i in range(rows)]
    plan = [p or plan[0] for p in plan]          # too few segments: repeat the first row
    top = lib.ly.create_cell("abut_array")
    pairs = set()
    max_gap = 0
    wide_pairs = 0           # runs of one pair wider than the tap pitch (see segments)
    for ri in range(rows):
        row = plan[ri]
        flip = ri % 2 == 1
        ybase = -ri * h            # row 0 [0,h]; row 1 (MX) [-h,0] shares VGND; row 2 shares VPWR
        x, last_tap = 0, None
        seq = [tap]
        for s in row:
            seq += s + [tap]
        for a, b in zip(seq, seq[1:]):
            pairs.add((a, b))
        for n in seq:
            if n == tap:
                if last_tap is not None:
                    gap = x - last_tap
                    if gap > pitch:
                        wide_pairs += 1
                    else:
                        max_gap = max(max_gap, gap)
                last_tap = x
            lib.place(top, n, x, ybase, flip, h)
            x += lib.width(n)
    missing = [(a, b) for a in cells for b in cells if (a, b) not in pairs]
    if missing:
        raise AssertionError(f"abutment array misses pairs {missing[:5]}")
    if max_gap > pitch:
        raise AssertionError(f"tap spacing {max_gap} > {pitch}")
    lib.write_flat(top, out)
    return "abut_array", {"pairs": len(pairs), "segments": len(segs), "rows": rows,
                          "max_tap_pitch_nm": max_gap, "wide_pairs": wide_pairs}
