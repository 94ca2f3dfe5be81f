"""docs/datasheets/<cell>.md (+ <cell>.png layout picture when < 30 KB):
`python3 -m char.datasheet [--gds DIR] [--cells ...]`.

Per cell: function, truth table, pins with capacitance, size/area, delay and energy at a few
grid points per corner and leakage (all read from lib/umc__<corner>.lib), a layout picture
rendered headless from the GDS with klayout.lay, and the equivalent W/L of the conducting
pull-up / pull-down network of each output for each input vector, computed from
schematics/<cell>.spice by switch-level evaluation and the paper's equations (1) and (2)
(parallel on-devices: sum of W/L; stacked: 1/sum(1/(W/L))), generalised to any on-device
network as its effective conductance between the output and the rail.
"""
from __future__ import annotations

import argparse
import os
import sys
from pathlib import Path

REPO = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(REPO))

from flow import netlist  # noqa: E402
from flow.common import SCHEM_DIR  # noqa: E402
from umcheck.errors import InputError  # noqa: E402

PAGE_ROWS = 16      # a table of more vectors than this is summarised (one-page datasheet)

from . import cells as cells_mod, dynamic, libread  # noqa: E402
from .run import CORNERS, WORK, build_gds  # noqa: E402

OUT = REPO / "docs" / "datasheets"
MAX_PNG = 30 * 1024
COLORS = {(64, 20): 0x8080ff, (65, 20): 0x00c000, (65, 44): 0x008000, (66, 20): 0xff0000,
          (66, 44): 0xffffff, (67, 20): 0xa000ff, (67, 44): 0xffff00, (68, 20): 0x4080ff,
          (68, 44): 0xffa000, (69, 20): 0xff60c0}


# ---- equivalent W/L (switch level) ------------------------------------------------------

def _solve_conductance(nodes, edges, a, b) -> float:
    """Effective conductance between a and b of a network of conductances (W/L)."""
    idx = {n: i for i, n in enumerate(sorted(nodes - {b}))}
    if a not in idx:
        return 0.0
    n = len(idx)
    G = [[0.0] * (n + 1) for _ in range(n)]
    for x, y, g in edges:
        for p, q in ((x, y), (y, x)):
            if p in idx:
                G[idx[p]][idx[p]] += g
                if q in idx:
                    G[idx[p]][idx[q]] -= g
    G[idx[a]][n] = 1.0                   # inject 1 A at a, b grounded
    for c in range(n):                   # Gauss-Jordan
        piv = max(range(c, n), key=lambda r: abs(G[r][c]))
        if abs(G[piv][c]) < 1e-12:
            continue
        G[c], G[piv] = G[piv], G[c]
        for r in range(n):
            if r != c and G[r][c]:
                f = G[r][c] / G[c][c]
                G[r] = [u - f * v for u, v in zip(G[r], G[c])]
    va = G[idx[a]][n] / G[idx[a]][idx[a]] if G[idx[a]][idx[a]] else float("inf")
    return 1.0 / va if va else float("inf")


def equivalent_wl(sch: Path, cell: cells_mod.Cell):
    """[(vector, {out: (value, 'pull-up'/'pull-down', W/L)})] from the schematic."""
    s = netlist.subckt(sch, cell.name)
    devs = []
    for name, model, nodes, p in s["devices"]:
        p = {k.lower(): v for k, v in p.items()}
        ptype = "pfet" in model
        devs.append((name, nodes[0], nodes[1], nodes[2], ptype, float(p["w"]) / float(p["l"])))
    rows = []
    for vec, exp in zip(cell.vecs, cell.table):
        val = dict(zip(cell.ins, vec))
        val.update({"VPWR": 1, "VGND": 0})
        for _ in range(len(devs) + 2):   # settle internal nets
            on = [d for d in devs if d[2] in val and val[d[2]] == (0 if d[4] else 1)]
            changed = False
            nets = {d[1] for d in devs} | {d[3] for d in devs}
            for net in nets - set(val) | (nets & set(val) - set(cell.ins) - {"VPWR", "VGND"}):
                up = _reach(net, "VPWR", on)
                dn = _reach(net, "VGND", on)
                v = 1 if up and not dn else 0 if dn and not up else None
                if v is not None and val.get(net) != v:
                    val[net] = v
                    changed = True
            if not changed:
                break
        res = {}
        for o in cell.outs:
            on = [d for d in devs if d[2] in val and val[d[2]] == (0 if d[4] else 1)]
            v = val.get(o)
            if v is None:
                res[o] = (None, "floating", 0.0)
                continue
            rail, kind = ("VPWR", "pull-up") if v else ("VGND", "pull-down")
            side = [d for d in on if d[4] == bool(v)]
            nodes = {d[1] for d in side} | {d[3] for d in side} | {o, rail}
            g = _solve_conductance(nodes, [(d[1], d[3], d[5]) for d in side], o, rail)
            res[o] = (v, kind, g)
        rows.append((vec, res))
    return rows


def _reach(a, b, on) -> bool:
    seen, todo = {a}, [a]
    while todo:
        x = todo.pop()
        if x == b:
            return True
        for d in on:
            for p, q in ((d[1], d[3]), (d[3], d[1])):
                if p == x and q not in seen and (q == b or q not in ("VPWR", "VGND")):
                    seen.add(q)
                    todo.append(q)
    return False


# ---- picture -----------------------------------------------------------------------------

def render(gds: Path, png: Path) -> str:
    try:
        import klayout.db as db
        import klayout.lay as lay
    except ImportError as e:
        return f"not rendered ({e})"
    v = lay.LayoutView()
    v.load_layout(str(gds), True)
    it = v.begin_layers()
    while not it.at_end():
        lp = it.current()
        c = COLORS.get((lp.source_layer, lp.source_datatype))
        if c is None:
            lp.visible = False
        else:
            lp.fill_color = lp.frame_color = c
            lp.dither_pattern = 5 if (lp.source_layer, lp.source_datatype) not in ((64, 20),) else 1
        v.set_layer_properties(it, lp)
        it.next()
    v.max_hier()
    v.zoom_fit()
    v.save_image_with_options(str(png), 240, 320, 0, 0, 0, db.DBox(), False)
    size = png.stat().st_size
    if size >= MAX_PNG:
        png.unlink()
        return f"not kept ({size} bytes >= {MAX_PNG})"
    return ""


# ---- page ---------------------------------------------------------------------------------

def _fmt(v, d=4):
    return f"{v:.{d}g}"


def page(cell: cells_mod.Cell, libs: dict, png_note: str, sch: Path | None) -> str:
    L = [f"# {cell.name}", "",
         "Generated by `python3 -m char.datasheet` from lib/, verilog/, schematics/ and the GDS.", ""]
    if cell.kind == "physical":
        L += ["Physical-only cell (no signal pins): " + ("well tap." if "tap" in cell.name else "filler."), ""]
    L += ["## Function", ""]
    for o in cell.outs:
        L.append(f"- `{o} = {cell.function(o)}`")
    if not cell.outs:
        L.append("- none")
    if cell.ins:
        L += ["", "## Truth table", "", "| " + " | ".join(cell.ins + cell.outs) + " |",
              "|" + "---|" * (len(cell.ins) + len(cell.outs))]
        rows = list(zip(cell.vecs, cell.table))
        if len(rows) > PAGE_ROWS:       # one page: the rows of the rarer output value, then the rest in one line
            ones = [r for r in rows if any(r[1])]
            keep, rest = (ones, 0) if len(ones) <= len(rows) // 2 else ([r for r in rows if not all(r[1])], 1)
            rows = keep
        for v, e in rows:
            L.append("| " + " | ".join(map(str, list(v) + list(e))) + " |")
        if len(cell.vecs) > PAGE_ROWS:
            L.append("| " + " | ".join(["other"] + ["" for _ in cell.ins[1:]] + [str(rest)] * len(cell.outs)) + " |")
    L += ["", "## Pins", "", "| pin | direction | " + " | ".join(f"C {c} (fF)" for c in CORNERS) + " |",
          "|---|---|" + "---|" * len(CORNERS)]
    for p in cell.ins + cell.outs:
        caps = []
        for c in CORNERS:
            lib = libs.get(c)
            try:
                pin = lib.one("cell", cell.name).one("pin", p)
                caps.append(_fmt(float(pin.attrs["capacitance"]) * 1e3, 3) if "capacitance" in pin.attrs else "-")
            except (KeyError, AttributeError):
                caps.append("?")
        L.append(f"| {p} | {'input' if p in cell.ins else 'output'} | " + " | ".join(caps) + " |")
    L.append("| VPWR VGND VPB VNB | power | " + " | ".join("-" for _ in CORNERS) + " |")
    L += ["", "## Size", "", f"{cell.width:.2f} um x {cell.height:.2f} um = {cell.area:.4f} um^2", ""]
    if cell.kind != "physical":
        L += ["## Leakage (nW, average over input states)", "", "| " + " | ".join(CORNERS) + " |",
              "|" + "---|" * len(CORNERS)]
        vals = []
        for c in CORNERS:
            try:
                vals.append(_fmt(float(libs[c].one("cell", cell.name).attrs["cell_leakage_power"])))
            except (KeyError, AttributeError):
                vals.append("?")
        L += ["| " + " | ".join(vals) + " |", ""]
    if cell.kind == "logic":
        L += ["## Delay and internal energy", "",
              "At grid points (slew index, load index) of each corner's tables; delays in ps "
              "(50-50 %), energies in fJ (internal, 1/2 C V^2 taken off; in the arc's own input state:",
              "the output's group plus the input pin's own group where its `when` holds).", "",
              "| corner | arc | sense | slew (ps) | load (fF) | rise (ps) | fall (ps) | E rise (fJ) | E fall (fJ) |",
              "|---|---|---|---|---|---|---|---|---|"]
        for c in CORNERS:
            try:
                groups = libread.timing_groups(libs[c], cell.name)
            except KeyError:
                L.append(f"| {c} | not in lib/umc__{c}.lib | | | | | | | |")
                continue
            for out, rel, sense, t in groups:
                ip = [g for g in libs[c].one("cell", cell.name).one("pin", out).find("internal_power")
                      if g.attrs.get("related_pin") == rel]
                for a, b in ((1, 1), (3, 3), (5, 5)):
                    i1, i2, cr = libread.table(t.one("cell_rise"))
                    cf = libread.table(t.one("cell_fall"))[2]
                    er = ef = "-"
                    if ip:
                        k = [g for g in libread.timing_groups(libs[c], cell.name)
                             if g[0] == out and g[1] == rel].index((out, rel, sense, t))
                        k = min(k, len(ip) - 1)
                        own = _own_energy(libs[c], cell, out, rel, sense, a)
                        er = _fmt((libread.table(ip[k].one("rise_power"))[2][a][b] + own["r"]) * 1e3)
                        ef = _fmt((libread.table(ip[k].one("fall_power"))[2][a][b] + own["f"]) * 1e3)
                    L.append(f"| {c} | {rel}->{out} | {sense.split('_')[0]} | {_fmt(i1[a] * 1e3)} | "
                             f"{_fmt(i2[b] * 1e3)} | {_fmt(cr[a][b] * 1e3)} | {_fmt(cf[a][b] * 1e3)} | {er} | {ef} |")
        L.append("")
    L += ["## Layout", ""]
    L.append(f"![{cell.name} layout]({cell.name}.png)" if not png_note else f"Picture {png_note}.")
    L.append("")
    if cell.ins and sch is not None:
        L += ["## Equivalent W/L of the conducting network",
              "", "From schematics/: on-devices in parallel add their W/L (eq. 1 of Kim, Jung, Baek, "
              "Kang), in series the reciprocals add (eq. 2); mixed networks are reduced as the "
              "effective conductance between the output and its rail.", "",
              "| " + " | ".join(cell.ins) + " | output | network | W/L equiv |",
              "|" + "---|" * (len(cell.ins) + 3)]
        try:
            rows = [(vec, o, v, kind, g) for vec, res in equivalent_wl(sch, cell)
                    for o, (v, kind, g) in res.items()]
            if len(cell.vecs) > PAGE_ROWS:
                # one page: per output value, the weakest and the strongest network only
                L[-2] = L[-2].replace(" | output |", " | output (weakest / strongest of the vectors) |")
                pick = []
                for key in dict.fromkeys((o, v) for _, o, v, _, _ in rows):
                    grp = [r for r in rows if (r[1], r[2]) == key]
                    lo, hi = min(grp, key=lambda r: r[4]), max(grp, key=lambda r: r[4])
                    pick += [lo] + ([hi] if hi is not lo else [])
                rows = pick
            for vec, o, v, kind, g in rows:
                L.append("| " + " | ".join(map(str, vec)) + f" | {o}={v} | {kind} | {_fmt(g, 3)} |")
        except (KeyError, ValueError, InputError) as e:
            L.append(f"| not computed: {e} |")
        L.append("")
    return "\n".join(L)


def _own_energy(lib, cell, out, rel, sense, i) -> dict:
    """The energy (pJ) the input pin `rel`'s own internal_power group adds, in the state of the
    arc (out, rel, sense), to the output's rising ('r') and falling ('f') edge, at slew index i:
    the group whose `when` is that arc's side vectors (char/liberty.py state_power()); 0 without one."""
    arc = [x for x in cell.arcs if (x.inp, x.out, x.sense) == (rel, out, sense)]
    res = {"r": 0.0, "f": 0.0}
    if not arc:
        return res
    want = cell.power_when(arc[0])
    for g in lib.one("cell", cell.name).one("pin", rel).find("internal_power"):
        if "related_pin" in g.attrs or g.attrs.get("when") != want:
            continue
        vals = {k: libread.floats([c for c in g.one(k).calls if c[0] == "values"][0][1][0])
                for k in ("rise_power", "fall_power")}
        pos = sense == "positive_unate"
        res["r"] += vals["rise_power" if pos else "fall_power"][i]
        res["f"] += vals["fall_power" if pos else "rise_power"][i]
    return res


def _cell_of(lib, name):
    try:
        return lib.one("cell", name)
    except (KeyError, AttributeError):
        return None


def dynamic_page(cell: cells_mod.Cell, libs: dict, png_note: str) -> str:
    """The page of a dynamic 'HH' cell (char/dynamic.py; model in docs/dynamic_liberty.md)."""
    from .dynamic import CLK, CLKB, data_pins, leak_states
    d = data_pins(cell)
    L = [f"# {cell.name}", "",
         "Generated by `python3 -m char.datasheet` from lib/, verilog/ and the GDS.", "",
         "## Function", "",
         "Dynamic (PDL 'HH') AND of the data inputs, clocked by the complementary pair CLK/CLKB "
         "(docs/dynamic.md):", "",
         "| phase | CLK | CLKB | Y |", "|---|---|---|---|",
         "| precharge | 0 | 1 | 1 |",
         f"| evaluate | 1 | 0 | falls to 0 once any of {d[0]}..{d[-1]} is 0; then held 0 until precharge |", "",
         f"Data inputs must be high during precharge (driven by a gate whose precharged output is 1) "
         "and may only fall during evaluate.", "",
         "## Timing model (Liberty)", "",
         "- `CLK` and `CLKB`: `clock : true`. Evaluate edge (CLK rise, CLKB fall) -> Y fall: "
         "`timing_type rising_edge` from CLK and `falling_edge` from CLKB, `cell_fall` only. Precharge "
         "edge (CLK fall, CLKB rise) -> Y rise: `falling_edge` from CLK, `rising_edge` from CLKB, "
         "`cell_rise` only. Y is thus launched by the clock like a register output; the clock does "
         "not propagate through the cell.",
         f"- `{d[0]}`..`{d[-1]}` -> Y: `combinational`, `positive_unate`, `cell_fall` only (an input "
         "falling during evaluate discharges Y; a rising input never raises Y). STA takes the later "
         "of this arc and the clock arc, as the circuit does.",
         f"- `{d[0]}`..`{d[-1]}`: `setup_rising`/`hold_rising` to CLK and `setup_falling`/`hold_falling` "
         "to CLKB, `rise_constraint` only: a rising input must be high `setup` before the evaluate "
         "edge (then Y stays 1: never below (1 - char.dyn_droop) VDD) or rise no earlier than `hold` "
         "after it (then the input counts as 0: Y falls no later than (1 + char.dyn_pushout) x the "
         "delay with the input settled low). Between the two the result is undefined. A falling "
         "input has no constraint (either side of the edge gives Y = 0).",
         "- CLK and CLKB are characterized with coincident 50 % points (the pair from umc_clkinv_pair; "
         "skew within dyn.pdl_and8.overlap is covered by the margin tests). Clock pin internal power "
         "(on CLK) is the pair's energy per edge with Y not switching; arc energies exclude it.",
         "- Full description: docs/dynamic_liberty.md.", ""]
    L += ["## Pins", "", "| pin | direction | " + " | ".join(f"C {c} (fF)" for c in CORNERS) + " |",
          "|---|---|" + "---|" * len(CORNERS)]
    for p in cell.ins + cell.outs:
        caps = []
        for c in CORNERS:
            cg = _cell_of(libs.get(c), cell.name)
            try:
                caps.append(_fmt(float(cg.one("pin", p).attrs["capacitance"]) * 1e3, 3))
            except (KeyError, AttributeError):
                caps.append("-")
        kind = "clock input" if p in (CLK, CLKB) else "input" if p in cell.ins else "output"
        L.append(f"| {p} | {kind} | " + " | ".join(caps) + " |")
    L.append("| VPWR VGND VPB VNB | power | " + " | ".join("-" for _ in CORNERS) + " |")
    L += ["", "## Size", "", f"{cell.width:.2f} um x {cell.height:.2f} um = {cell.area:.4f} um^2", ""]
    L += ["## Leakage (nW)", "", "| state | " + " | ".join(CORNERS) + " |", "|---|" + "---|" * len(CORNERS)]
    for i, (desc, vec, when, ev) in enumerate(leak_states(cell)):
        vals = []
        for c in CORNERS:
            cg = _cell_of(libs.get(c), cell.name)
            try:
                vals.append(_fmt(float(cg.find("leakage_power")[i].attrs["value"])))
            except (IndexError, KeyError, AttributeError):
                vals.append("?")
        L.append(f"| {desc} | " + " | ".join(vals) + " |")
    L += ["", "## Delays", "",
          "At grid points (slew index, load index) of each corner's tables; ps, 50-50 %. Clock arcs: "
          "the worst of the simulated low-input vectors (docs/dynamic_liberty.md).", "",
          "| corner | arc | slew (ps) | load (fF) | delay (ps) | transition (ps) |", "|---|---|---|---|---|---|"]
    for c in CORNERS:
        cg = _cell_of(libs.get(c), cell.name)
        if cg is None:
            L.append(f"| {c} | not in lib/umc__{c}.lib | | | | |")
            continue
        for out, rel, sense, t in libread.timing_groups(libs[c], cell.name):
            tt = t.attrs.get("timing_type")
            if out != "Y" or rel not in (CLK, d[0]):
                continue
            name = "cell_fall" if t.find("cell_fall") else "cell_rise"
            tr = "fall_transition" if name == "cell_fall" else "rise_transition"
            i1, i2, v = libread.table(t.one(name))
            tv = libread.table(t.one(tr))[2]
            for a, b in ((1, 1), (3, 3), (5, 5)):
                L.append(f"| {c} | {rel} ({tt}) -> Y {'fall' if name == 'cell_fall' else 'rise'} | "
                         f"{_fmt(i1[a] * 1e3)} | {_fmt(i2[b] * 1e3)} | {_fmt(v[a][b] * 1e3)} | {_fmt(tv[a][b] * 1e3)} |")
    L += ["", "## Setup and hold of a rising data input (ps)", "",
          "Rows: clock slew; columns: data slew (20-80 %). Every data pin carries the worse of "
          "the first and the last data pin (the simulated ones).", ""]
    for c in CORNERS:
        cg = _cell_of(libs.get(c), cell.name)
        if cg is None:
            continue
        for kind in ("setup_rising", "hold_rising"):
            tabs = []
            for p in d:
                for t in cg.one("pin", p).find("timing"):
                    if t.attrs.get("timing_type") == kind and t.attrs.get("related_pin") == CLK:
                        tabs.append(libread.table(t.one("rise_constraint")))
            if not tabs:
                continue
            i1, i2 = tabs[0][0], tabs[0][1]
            L += [f"**{c}, {kind} to CLK**", "", "| clock \\ data | " + " | ".join(_fmt(x * 1e3) for x in i2) + " |",
                  "|---|" + "---|" * len(i2)]
            for a, x in enumerate(i1):
                L.append(f"| {_fmt(x * 1e3)} | " + " | ".join(
                    _fmt(max(t[2][a][b] for t in tabs) * 1e3) for b in range(len(i2))) + " |")
            L.append("")
    L += ["## Clock energy", "", "Energy of the clock pair per edge with Y not switching (fJ), at the "
          "first, middle and last clock slew.", "", "| corner | slews (ps) | CLK rise | CLK fall |", "|---|---|---|---|"]
    for c in CORNERS:
        cg = _cell_of(libs.get(c), cell.name)
        if cg is None:
            continue
        try:
            ip = cg.one("pin", CLK).one("internal_power")
            xs, r_ = _tab1(ip.one("rise_power"))
            _, f_ = _tab1(ip.one("fall_power"))
            idx = (0, len(xs) // 2, len(xs) - 1)
            L.append(f"| {c} | " + ", ".join(_fmt(xs[i] * 1e3) for i in idx) + " | "
                     + ", ".join(_fmt(r_[i] * 1e3) for i in idx) + " | " + ", ".join(_fmt(f_[i] * 1e3) for i in idx) + " |")
        except KeyError:
            pass
    L += ["", "## Layout", ""]
    L.append(f"![{cell.name} layout]({cell.name}.png)" if not png_note else f"Picture {png_note}.")
    L.append("")
    return "\n".join(L)


def _tab1(g):
    calls = dict((k, v) for k, v in g.calls)
    return libread.floats(calls["index_1"][0]), libread.floats(calls["values"][0])


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--gds", default=None)
    ap.add_argument("--cells", nargs="+")
    ap.add_argument("--out", default=str(OUT))
    a = ap.parse_args(argv)
    try:
        gds_dir = Path(a.gds) if a.gds else WORK / "gds"
        if not a.gds:
            build_gds(gds_dir)
        libs = {}
        for c in CORNERS:
            p = REPO / "lib" / f"umc__{c}.lib"
            if p.is_file():
                libs[c] = libread.parse(p)
        out = Path(a.out)
        out.mkdir(parents=True, exist_ok=True)
        for n in cells_mod.discover(gds_dir, a.cells):
            note = render(gds_dir / f"{n}.gds", out / f"{n}.png")
            if dynamic.is_dynamic(n):
                text = dynamic_page(dynamic.load(n, gds_dir), libs, note)
            else:
                cell = cells_mod.load(n, gds_dir, WORK / "meta" / n)
                sch = SCHEM_DIR / f"{n}.spice"
                text = page(cell, libs, note, sch if sch.is_file() else None)
            tmp = out / f"{n}.md.tmp"
            tmp.write_text(text)
            os.replace(tmp, out / f"{n}.md")
            print(f"wrote {out / n}.md")
    except InputError as e:
        print(e, file=sys.stderr)
        return 2
    except RuntimeError as e:
        print(f"error: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
