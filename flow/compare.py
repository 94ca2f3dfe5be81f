"""Comparison bench (issue 5): our static cells against the kit's sky130_fd_sc_hd cells, both
R+C extracted by the same Magic run (flow.sim.pex) and simulated on one ngspice bench.

Per cell and corner (tt 1.80 V 25 C, ss 1.60 V 100 C): one ngspice deck with one instance per
(arc, load). An arc is one input toggled (rise at T0, fall at T0 + HALF) with the other inputs
held at values that make the output follow it (taken from the cell's truth table: Verilog model
for ours, known function for hd). Every instance has its own VPWR/VPB sources, so its energy
is separate. Reported: worst-arc 50-50 % delay (max over inputs, side values, rise and fall)
at each load, and supply energy (VPWR+VPB) over one full input rise+fall cycle, max over arcs,
at the small load. An output that does not switch, or ends at the wrong level, is a failure
("no transition" / "wrong level"), never a number.

    python3 -m flow.compare [--out reports/compare.md] [-j N] [--cells a,b] [--corners tt,ss]

Dynamic cells (flow/compare_dynamic.py) are benched beside their static twins when their GDS is
in the GDS folder, or when named in --cells.
"""
from __future__ import annotations

import argparse
import itertools
import os
import re
import sys
import tempfile
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from umcheck import rules as rules_mod
from umcheck.errors import InputError

from . import compare_dynamic, netlist, vref
from .common import GDS_DIR, REPO, VERILOG_DIR, cell_gds, need_file, pdk, run, tool
from .sim import _corner, _header, _ngspice, pex

_R = rules_mod.load()               # the bench settings are rule-table rows (compare.*)
SLEW_2080 = _R["compare.slew"]      # ps, 20-80 % input slew
RAMP = SLEW_2080 / 0.6              # ps, the linear 0-100 % ramp giving it
LOADS = (_R["compare.load_small"], _R["compare.load_large"])   # fF
T0, HALF = 0.2, 2.0                 # ns: input rises at T0, falls at T0 + HALF
TSTOP = T0 + 2 * HALF
CORNERS = ("tt", "ss")

# hd cells: output pin, inputs, function (their documented logic)
HD = {
    "sky130_fd_sc_hd__xor2_1": ("X", "A B", lambda v: v[0] ^ v[1]),
    "sky130_fd_sc_hd__xnor2_1": ("Y", "A B", lambda v: 1 - (v[0] ^ v[1])),
    "sky130_fd_sc_hd__xor3_1": ("X", "A B C", lambda v: v[0] ^ v[1] ^ v[2]),
    "sky130_fd_sc_hd__nand4_1": ("Y", "A B C D", lambda v: 1 - (v[0] & v[1] & v[2] & v[3])),
}
# table rows: our cell, its hd counterpart (reference only where marked)
PAIRS = [("umc_xor2_1", "sky130_fd_sc_hd__xor2_1"), ("umc_xnor2_1", "sky130_fd_sc_hd__xnor2_1"),
         ("umc_xor3_1", "sky130_fd_sc_hd__xor3_1"), ("umc_nand8_1", "sky130_fd_sc_hd__nand4_1"),
         ("umc_and8_1", "sky130_fd_sc_hd__nand4_1")]
REFERENCE_ONLY = {"umc_nand8_1", "umc_and8_1"}   # no 8-input hd cell exists


def kit_gds() -> Path:
    return need_file(pdk() / "libs.ref" / "sky130_fd_sc_hd" / "gds" / "sky130_fd_sc_hd.gds", "hd kit GDS")


def kit_lef() -> Path:
    return need_file(pdk() / "libs.ref" / "sky130_fd_sc_hd" / "lef" / "sky130_fd_sc_hd.lef", "hd kit LEF")


def model_lib() -> Path:
    return need_file(pdk() / "libs.tech" / "combined" / "sky130.lib.spice", "combined model lib")


def truth(cell: str, work: Path, vdir: Path | None):
    """(inputs, output, {input vector: output bit})."""
    if cell in HD:
        out, ins, f = HD[cell]
        ins = ins.split()
        return ins, out, {v: f(v) for v in itertools.product((0, 1), repeat=len(ins))}
    ins, outs, vecs, exp = vref.expected(cell, work, vdir)
    if len(outs) != 1:
        raise InputError(Path(vdir or VERILOG_DIR) / f"{cell}.v", 0, f"bench needs one output, model has {outs}")
    return ins, outs[0], {tuple(v): e[0] for v, e in zip(vecs, exp)}


def arcs(ins, tt):
    """(input index, side vector) for every input and every side vector that makes the output
    follow that input (positive or negative unate); at least one per input, else InputError."""
    res = []
    for i in range(len(ins)):
        found = [v for v in tt if v[i] == 0 and tt[v] != tt[v[:i] + (1,) + v[i + 1:]]]
        res += [(i, v) for v in found]
    return res


def area(cell: str, gds_dir: Path | None = None) -> float:
    """um^2: ours from the GDS prBoundary (235/4), hd from the kit LEF SIZE."""
    if cell in HD:
        text = kit_lef().read_text()
        m = re.search(rf"MACRO {cell}\b.*?SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)", text, re.S)
        if not m:
            raise InputError(kit_lef(), 0, f"no SIZE for {cell}")
        return float(m.group(1)) * float(m.group(2))
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(cell_gds(cell, gds_dir)))
    b = ly.cell(cell).dbbox_per_layer(ly.layer(235, 4))
    if b.empty():
        raise InputError(cell_gds(cell, gds_dir), 0, "no prBoundary (235/4)")
    return b.width() * b.height()


def layout_of(cell: str, work: Path, gds_dir: Path | None = None) -> Path:
    """GDS holding the cell as top: ours as built; a kit cell written alone to a temp GDS."""
    if cell not in HD:
        return cell_gds(cell, gds_dir)
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(kit_gds()))
    if not ly.has_cell(cell):
        raise InputError(kit_gds(), 0, f"no cell {cell}")
    opt = db.SaveLayoutOptions()
    opt.add_cell(ly.cell(cell).cell_index())
    out = work / f"{cell}.gds"
    ly.write(str(out), opt)
    return out


def deck(cell, ports, ins, out, arclist, pexnet, corner, vdd, temp) -> tuple[str, list]:
    """ngspice deck text and the instance list [(name, arc, load)]."""
    L = _header(pexnet, corner, temp) + [f"Vhi vhi 0 {vdd}", "Vgnd vgnd 0 0",
         f"Vin vin 0 PWL(0 0 {T0}n 0 {T0 + RAMP / 1000:.5f}n {vdd} {T0 + HALF}n {vdd} "
         f"{T0 + HALF + RAMP / 1000:.5f}n 0)"]
    insts, n = [], 0
    for (i, side), load in itertools.product(arclist, LOADS):
        n += 1
        node = {"VPWR": f"p{n}", "VPB": f"b{n}", "VGND": "vgnd", "VNB": "vgnd", out: f"o{n}"}
        for j, pin in enumerate(ins):
            node[pin] = "vin" if j == i else ("vhi" if side[j] else "0")
        L += [f"Vp{n} p{n} 0 {vdd}", f"Vb{n} b{n} 0 {vdd}", f"Cl{n} o{n} 0 {load}f",
              f"X{n} " + " ".join(node[p] for p in ports) + f" {cell}"]
        insts.append((n, (i, side), load))
    L += [".control", f"tran 1p {TSTOP}n 0 5p"]
    tin = [T0 + RAMP / 2000, T0 + HALF + RAMP / 2000]     # input 50 % times, ns
    for n, _, _ in insts:
        for k, t in enumerate(tin):
            L.append(f"meas tran x{n}_{k} when v(o{n})={vdd / 2} cross=1 td={t - RAMP / 2000}n")
            L.append(f"meas tran l{n}_{k} find v(o{n}) at={T0 + (k + 1) * HALF - 0.01}n")
        L.append(f"meas tran q{n} integ i(vp{n}) from={T0 - 0.1}n to={TSTOP - 0.1}n")
        L.append(f"meas tran r{n} integ i(vb{n}) from={T0 - 0.1}n to={TSTOP - 0.1}n")
    L += ["let sim_done = 1", "print sim_done", "quit", ".endc", ".end"]
    return "\n".join(L) + "\n", insts


def bench(cell: str, corner: str, work: Path, vdir: Path | None = None, gds_dir: Path | None = None) -> dict:
    """Extract and simulate one cell at one corner; {'delay': {load: ps}, 'energy': fJ,
    'errors': [...]}."""
    r = rules_mod.load()
    vdd, temp = _corner(r, corner)
    work = Path(work).resolve() / cell / corner
    work.mkdir(parents=True, exist_ok=True)
    ins, out, tt = truth(cell, work, vdir)
    arclist = arcs(ins, tt)
    errors = [f"{p}: no side input makes {out} sensitive" for k, p in enumerate(ins)
              if not any(a[0] == k for a in arclist)]
    pexnet, _ = pex(layout_of(cell, work, gds_dir), cell, work)
    ports = netlist.subckt(pexnet, cell)["ports"]
    missing = [p for p in ins + [out, "VPWR", "VGND", "VPB", "VNB"] if p not in ports]
    if missing:
        return {"errors": [f"extracted subckt lacks ports {missing}"], "delay": {}, "energy": None}
    text, insts = deck(cell, ports, ins, out, arclist, pexnet, corner, vdd, temp)
    sp = work / "bench.sp"
    sp.write_text(text)
    vals = _ngspice(sp)
    delay, energy = {ld: 0.0 for ld in LOADS}, 0.0
    tin = [T0 + RAMP / 2000, T0 + HALF + RAMP / 2000]
    for n, (i, side), load in insts:
        arc = f"{ins[i]} ({','.join(f'{p}={b}' for j, (p, b) in enumerate(zip(ins, side)) if j != i)}) @{load:g}fF"
        for k, edge in enumerate(("rise", "fall")):
            want = tt[side[:i] + (1 - k,) + side[i + 1:]]
            lvl = vals.get(f"l{n}_{k}")
            x = vals.get(f"x{n}_{k}")
            if x is None:
                errors.append(f"{arc} input {edge}: no transition")
            elif lvl is None or (want and lvl < r["sim.high_min"] * vdd) or (not want and lvl > r["sim.low_max"] * vdd):
                errors.append(f"{arc} input {edge}: wrong level {lvl} V (model says {want})")
            else:
                delay[load] = max(delay[load], (x * 1e9 - tin[k]) * 1e3)
        if load == LOADS[0] and f"q{n}" in vals and f"r{n}" in vals:
            energy = max(energy, -vdd * (vals[f"q{n}"] + vals[f"r{n}"]) * 1e15)
    return {"delay": delay if not errors else {}, "energy": energy if not errors else None,
            "errors": errors, "arcs": len(arclist)}


def _job(args):
    cell, corner, work, vdir, gds_dir = args
    t = time.time()
    try:
        if cell in compare_dynamic.DYNAMIC:
            res = compare_dynamic.bench(cell, corner, work, gds_dir, SLEW_2080, LOADS)
        else:
            res = bench(cell, corner, work, vdir, gds_dir)
    except InputError as e:
        return cell, corner, {"input_error": str(e)}, time.time() - t
    res["area"] = area(cell, gds_dir)
    return cell, corner, res, time.time() - t


def ngspice_version() -> str:
    out = run([tool("ngspice"), "-v"], Path.cwd(), Path(os.devnull))
    m = re.search(r"ngspice-\S+", out)
    return m.group(0) if m else out.strip().splitlines()[0]


def _fmt(x, spec=".1f"):
    return "FAIL" if x is None else format(x, spec)


def dynamic_section(dyn, corners, res) -> list[str]:
    """Each laid-out PDL/SSS cell against its static twin; cells not laid out are named."""
    L = ["## PDL/SSS vs static twins", "",
         "Dynamic cell: worst of (input -> Y fall in evaluate, precharge clock edge -> Y rise); energy "
         "of one clock cycle with Y discharging, supply plus clock pin charge x VDD (flow/compare_dynamic.py). "
         "Static twin: worst input arc; energy of one input rise + fall cycle (above). "
         "A dynamic cell pays its precharge every cycle whatever its inputs do.", ""]
    laid = [c for c in dyn if (c, corners[0]) in res]
    for c in corners:
        if not laid:
            break
        L += [f"Corner {c}:", "",
              "| dynamic | twin | area um2 | delay ps @5fF | delay ps @20fF | energy fJ/cycle (clock) "
              "| ratios dyn/twin: area, delay @5fF, energy, energy x delay |",
              "|---|---|---:|---:|---:|---:|---|"]
        for cell in laid:
            twin = compare_dynamic.DYNAMIC[cell][0]
            a, b = res[(cell, c)], res.get((twin, c))
            d = a["delay"]
            if b is None:
                L.append(f"| {cell} | {twin} (not in the library yet) | {a['area']:.3f} | {_fmt(d.get(LOADS[0]))} "
                         f"| {_fmt(d.get(LOADS[1]))} | {_fmt(a['energy'])} ({_fmt(a.get('clock_energy'))}) | n/a |")
                continue
            def q(u, v):
                return "n/a" if u is None or v is None or not v else f"{u / v:.2f}"
            da, db_ = d.get(LOADS[0]), b["delay"].get(LOADS[0])
            edp = q(None if da is None or a["energy"] is None else da * a["energy"],
                    None if db_ is None or b["energy"] is None else db_ * b["energy"])
            L.append(f"| {cell} | {twin} | {a['area']:.3f} / {b['area']:.3f} | {_fmt(da)} / {_fmt(db_)} "
                     f"| {_fmt(d.get(LOADS[1]))} / {_fmt(b['delay'].get(LOADS[1]))} "
                     f"| {_fmt(a['energy'])} ({_fmt(a.get('clock_energy'))}) / {_fmt(b['energy'])} "
                     f"| {q(a['area'], b['area'])}, {q(da, db_)}, {q(a['energy'], b['energy'])}, {edp} |")
        L.append("")
    missing = [c for c in compare_dynamic.DYNAMIC if c not in laid]
    if missing:
        L += [f"Not measured (no layout in the GDS folder yet): {', '.join(missing)}.", ""]
    return L


def report(pairs, corners, res, version, dyn=()) -> str:
    L = ["# Comparison: umc static cells vs sky130_fd_sc_hd (post-extraction)", "",
         "Measured by `python3 -m flow.compare`. Delay: worst arc (max over inputs, sensitizing "
         "side-input values, input rise and fall), 50 %-50 %. Energy: VPWR+VPB supply energy over "
         "one input rise+fall cycle, max over arcs, at the 5 fF load (includes the load's CV^2).", ""]
    for c in corners:
        L += [f"## Corner {c}", "",
              "| cell | area um2 | delay ps @5fF | delay ps @20fF | energy fJ/cycle |",
              "|---|---:|---:|---:|---:|"]
        done = set()
        for ours, hd in pairs:
            for cell in (ours, hd):
                if cell in done:
                    continue
                done.add(cell)
                x = res[(cell, c)]
                d = x["delay"]
                L.append(f"| {cell} | {x['area']:.3f} | {_fmt(d.get(LOADS[0]))} | {_fmt(d.get(LOADS[1]))} "
                         f"| {_fmt(x['energy'])} |")
        L += ["", "Ratios ours/hd (area, delay @5fF, delay @20fF, energy):", ""]
        for ours, hd in pairs:
            a, b = res[(ours, c)], res[(hd, c)]
            def q(u, v):
                return "n/a" if u is None or v is None or not v else f"{u / v:.2f}"
            note = " (reference only: no 8-input hd cell)" if ours in REFERENCE_ONLY else ""
            L.append(f"- {ours} / {hd}{note}: area {q(a['area'], b['area'])}, "
                     f"delay {q(a['delay'].get(LOADS[0]), b['delay'].get(LOADS[0]))}, "
                     f"{q(a['delay'].get(LOADS[1]), b['delay'].get(LOADS[1]))}, "
                     f"energy {q(a['energy'], b['energy'])}")
        L.append("")
    fails = [(k, e) for k, x in res.items() for e in x["errors"]]
    if fails:
        L += ["## Failures", ""] + [f"- {k[0]} {k[1]}: {e}" for k, e in fails[:40]] + [""]
    r = rules_mod.load()
    L += dynamic_section(list(dyn), corners, res)
    L += ["## Claims to compare against later (not pass marks)", "",
          "- paper: SSS nand8 36 % faster than CMOS",
          "- paper: PDL 1.8-3.7x less energy x delay than domino (no domino cell is built here: the "
          "table above sets PDL beside static CMOS, not domino)", "",
          "## Bench settings", "",
          f"- simulator: {version}; models: `$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice` "
          "(section = corner) trimmed to the devices of each netlist (flow/models.py: same digits, a "
          "tenth of the load time), `.option scale=1e-6`",
          "- corners: " + ", ".join(f"{c} {r[f'sim.{c}.vdd']:.2f} V {r[f'sim.{c}.temp']:g} C" for c in corners),
          f"- input slew {SLEW_2080:g} ps 20-80 % (linear 0-100 % ramp {RAMP:.1f} ps); "
          f"input rises at {T0} ns, falls {HALF} ns later; loads {', '.join(f'{x:g} fF' for x in LOADS)}",
          "- extraction: Magic R+C (flow.sim.pex: flatten, coupling C, extresist), the same for both; "
          "hd cells read at run time from the kit GDS, area from the kit LEF; ours from build/gds, "
          "area from the prBoundary (235/4)", ""]
    return "\n".join(L)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m flow.compare", description=__doc__.splitlines()[0])
    ap.add_argument("--out", default=str(REPO / "reports" / "compare.md"))
    ap.add_argument("-j", type=int, default=len(os.sched_getaffinity(0)))
    ap.add_argument("--cells", help="our cells to bench (default: all of the table)")
    ap.add_argument("--corners", default=",".join(CORNERS))
    ap.add_argument("--verilog", help="folder of Verilog models of our cells (default: verilog/)")
    ap.add_argument("--gds-dir", help="folder of our cell GDS files (default: build/gds)")
    ap.add_argument("--work", default=str(REPO / "build" / "compare"))
    a = ap.parse_args(argv)
    t0 = time.time()
    pairs, want = PAIRS, []
    if a.cells:
        want = a.cells.split(",")
        bad = [c for c in want if c not in dict(PAIRS) and c not in compare_dynamic.DYNAMIC]
        if bad:
            print(f"--cells: unknown {bad}; known: {','.join([*dict(PAIRS), *compare_dynamic.DYNAMIC])}",
                  file=sys.stderr)
            return 2
        pairs = [p for p in PAIRS if p[0] in want]
    corners = a.corners.split(",")
    if [c for c in corners if c not in CORNERS]:
        print(f"--corners: known are {','.join(CORNERS)}", file=sys.stderr)
        return 2
    vdir = Path(a.verilog).resolve() if a.verilog else None
    gds_dir = Path(a.gds_dir).resolve() if a.gds_dir else None
    cells = list(dict.fromkeys(c for p in pairs for c in p))
    # dynamic cells with a layout in the GDS folder, and their static twins
    dyn = [c for c in compare_dynamic.DYNAMIC if c in want] if a.cells else \
        [c for c in compare_dynamic.DYNAMIC if (Path(gds_dir or GDS_DIR) / f"{c}.gds").exists()]
    for c in dyn:
        cells += [x for x in (c, compare_dynamic.DYNAMIC[c][0])
                  if x not in cells and (Path(gds_dir or GDS_DIR) / f"{x}.gds").exists()]
    try:
        for t in ("magic", "ngspice", "iverilog", "vvp"):
            tool(t)
        kit_gds(), kit_lef(), model_lib()
        for c in cells:
            if c not in HD:
                cell_gds(c, gds_dir)
            if c not in HD and c not in compare_dynamic.DYNAMIC:
                need_file(Path(vdir or VERILOG_DIR) / f"{c}.v", "Verilog model")
        version = ngspice_version()
    except InputError as e:
        print(str(e), file=sys.stderr)
        return 2
    work = Path(a.work).resolve()
    jobs = [(c, k, work, vdir, gds_dir) for c in cells for k in corners]
    nproc = max(1, min(a.j, len(os.sched_getaffinity(0)), len(jobs)))
    print(f"compare: {len(jobs)} benches ({len(cells)} cells x {len(corners)} corners), {nproc} workers", flush=True)
    res = {}
    with ProcessPoolExecutor(max_workers=nproc) as pool:
        for cell, corner, x, dt in pool.map(_job, jobs):
            if "input_error" in x:
                print(x["input_error"], file=sys.stderr)
                return 2
            res[(cell, corner)] = x
            d = x["delay"]
            state = "; ".join(x["errors"][:2]) if x["errors"] else \
                f"{d[LOADS[0]]:.1f}/{d[LOADS[1]]:.1f} ps, {x['energy']:.1f} fJ"
            print(f"  {cell:28s} {corner}  {x['arcs']:2d} arcs  {state}  ({dt:.1f} s)", flush=True)
    out = Path(a.out).resolve()
    out.parent.mkdir(parents=True, exist_ok=True)
    fd, tmp = tempfile.mkstemp(dir=out.parent, prefix=".compare.", suffix=".md")
    with os.fdopen(fd, "w") as f:
        f.write(report(pairs, corners, res, version, dyn))
    os.replace(tmp, out)
    nfail = sum(bool(x["errors"]) for x in res.values())
    print(f"wrote {out}; {nfail} failed benches; time {time.time() - t0:.1f} s")
    return 1 if nfail else 0


if __name__ == "__main__":
    sys.exit(main())
