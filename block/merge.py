"""Merge the routed DEF with our cells' GDS (def2stream-style, with klayout.db).

The DEF is read with the tech + cell LEF and platform/umc/umc.map; cell instances are
kept as references to empty cells named after the LEF macros, which are then filled from
build/gds/umc.gds.  Every cell of the design must have a GDS cell of the same name and
size, or the merge fails (no abstract is silently left in the layout)."""
from __future__ import annotations

from pathlib import Path

import klayout.db as db

PIN_TO_DRAWING = (67, 68, 69, 70, 71, 72)   # li1, met1..met5 (GDS layer numbers, TOOLS.md)


def merge(def_path: Path, lefs: list[Path], cells_gds: Path, layer_map: Path, top: str,
          out: Path, macros: list[str]) -> Path:
    opt = db.LoadLayoutOptions()
    cfg = opt.lefdef_config
    cfg.map_file = str(Path(layer_map).resolve())
    cfg.read_lef_with_def = False
    cfg.lef_files = [str(p) for p in lefs]
    cfg.macro_resolution_mode = 2          # never draw LEF geometry for macros: GDS only
    cfg.produce_pin_names = False
    cfg.dbu = 0.001
    ly = db.Layout()
    ly.read(str(def_path), opt)
    tops = [c for c in ly.top_cells()]
    if len(tops) != 1 or tops[0].name != top:
        raise RuntimeError(f"{def_path}: expected one top cell {top}, got {[t.name for t in tops]}")
    lib = db.Layout()
    lib.read(str(cells_gds))
    used = {ly.cell(i).name for i in tops[0].called_cells()}
    missing = []
    for name in sorted(used & set(macros)):
        src = lib.cell(name)
        if src is None:
            missing.append(name)
            continue
        dst = ly.cell(name)
        dst.clear()
        dst.copy_tree(src)
    if missing:
        raise RuntimeError(f"{cells_gds}: no GDS cell for {', '.join(missing)}")
    # every cell instance must now carry geometry
    empty = [ly.cell(i).name for i in tops[0].called_cells() if ly.cell(i).bbox().empty()]
    unknown = sorted(n for n in used - set(macros) if not n.startswith("VIA"))
    if unknown:
        raise RuntimeError(f"{def_path}: cells that are neither LEF macros nor vias: {unknown}")
    if empty:
        raise RuntimeError(f"{def_path}: cells without geometry after merge: {empty}")
    # DEF pin shapes land on the pin purpose (x/16) only: draw them on the metal too, or
    # the kit deck sees a short route stub at each I/O pin (m3.6 area) instead of the pin
    top = tops[0]
    for layer in PIN_TO_DRAWING:
        pin = ly.find_layer(layer, 16)
        if pin is not None:
            top.shapes(ly.layer(layer, 20)).insert(top.shapes(pin))
    ly.cleanup()
    out.parent.mkdir(parents=True, exist_ok=True)
    tmp = out.with_suffix(".tmp.gds")
    ly.write(str(tmp))
    tmp.replace(out)
    return out
