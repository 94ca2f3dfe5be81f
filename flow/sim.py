"""Parasitic (R+C) extraction and ngspice simulation of the extracted cell against its
Verilog model, at the tt and ss corners of the rule table (sim.* rows).

* logic cells: every input vector (from flow.vref, a closed walk) in one transient with
  PWL inputs, a sim.load capacitor on every output; at the end of each vector period an
  output must be >= sim.high_min*VDD for 1 and <= sim.low_max*VDD for 0.
* tie cells (outputs, no inputs): supply ramped from 0 V, outputs read after it settles; unloaded HI >= sim.tie_high_min*VDD and
  LO <= (1 - sim.tie_high_min)*VDD; HI sourcing / LO sinking sim.tie_load (resistor loads) keeps
  HI >= sim.high_min*VDD, LO <= sim.low_max*VDD.
* no ports: the tap cell must tie VPB to VPWR and VNB to VGND (and VPWR != VGND) in the
  extracted connectivity; other cells (fills) must extract no devices.
* supply ports (supply_ports()): VPWR, VGND, VPB and VNB, except that a cell carrying its own taps
  (cells/compose.py TapBlock) has no VPB / VNB: there VPB is VPWR and VNB is VGND.  That is
  accepted only when the layout proves it: the cell alone, without any tap cell, is latch-up
  clean (flow/arrays.py latchup(): every diffusion within tap.max_distance of a contacted tap
  of its well) and in the extracted netlist every pfet body is on VPWR and every nfet body on
  VGND.  A cell lacking VPB / VNB otherwise fails, naming what is missing and why.
* the input walk is flow/vref.py walk(): every vector up to vref.EXHAUSTIVE_MAX inputs, the
  stated set of vref.stated() for a wider cell (the message says so).
* run folders: the extraction and the model's vectors in `work/`; the corners simulate at
  once, each in `work/<corner>/` (run_folder(): its decks, logs, waveforms and its own
  `.spiceinit`), so no corner reads or rewrites a file of the other.
"""
from __future__ import annotations

import bisect
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from umcheck import rules as rules_mod

from . import models, netlist, vref
from .common import POWER, TAP_CELL, magic, run, spiceinit, template, tool
from .extnet import ExtNets
from .lvs import extract

CORNERS = ("tt", "ss")


def canonical_caps(text: str) -> str:
    """The netlist with its capacitors in one order.  Magic writes the coupling capacitors in
    the order of a hash table that changes from run to run (same elements, new order and
    names); ngspice's matrix follows the card order, so the 6th digit of an energy moved
    between two runs of one cell.  Each capacitor's two nodes are put in name order, the cards
    sorted by (nodes, value) and renamed C0, C1, ... in the places the capacitors held."""
    lines = text.splitlines()
    idx = [i for i, l in enumerate(lines) if l[:1] in "Cc" and len(l.split()) == 4]
    cards = []
    for i in idx:
        _, a, b, v = lines[i].split()
        a, b = sorted((a, b))
        cards.append((a, b, v))
    cards.sort()
    for k, (i, (a, b, v)) in enumerate(zip(idx, cards)):
        lines[i] = f"C{k} {a} {b} {v}"
    return "\n".join(lines) + ("\n" if text.endswith("\n") else "")


def pex(gds: Path, top: str, work: Path) -> tuple[Path, Path]:
    """R+C extraction; returns (netlist, .ext file).  The capacitors are written in one order
    (canonical_caps), so the same layout gives the same netlist text every run."""
    gds, work = Path(gds).resolve(), Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    out = work / f"{top}.pex.spice"
    out.unlink(missing_ok=True)
    tcl = work / "extract_pex.tcl"
    tcl.write_text(template("extract_pex.tcl", GDS=gds, TOP=top, OUT=out, WORK=work))
    log = magic(tcl, work, work / "extract_pex.log")
    if not out.is_file():
        raise RuntimeError(f"{tcl}: Magic wrote no PEX netlist\n{log[-800:]}")
    out.write_text(canonical_caps(out.read_text()))
    return out, work / f"{top}.ext"


def _corner(r, corner):
    return r[f"sim.{corner}.vdd"], r[f"sim.{corner}.temp"]


def _header(pexnet: Path, corner: str, temp: float) -> list[str]:
    lib = models.lib_for(corner, models.devices_in(Path(pexnet).read_text()))
    return [f"* sign-off simulation, corner {corner}", f".lib {lib} {corner}",
            f".include {pexnet}", ".option scale=1e-6", f".temp {temp}"]


def _supplies(vdd: float, power=POWER) -> list[str]:
    """The supply sources, one per supply port the cell has (supply_ports())."""
    src = {"VPWR": f"Vvpwr VPWR 0 {vdd}", "VPB": f"Vvpb VPB 0 {vdd}", "VGND": "Vvgnd VGND 0 0", "VNB": "Vvnb VNB 0 0"}
    return [line for p, line in src.items() if p in power]


WELL_OF = {"VPB": ("VPWR", "pfet"), "VNB": ("VGND", "nfet")}


def supply_ports(gds: Path, top: str, ports: list[str], pexnet: Path) -> tuple[tuple[str, ...], str]:
    """The supply ports the simulation drives: (ports, "") or ((), why not).  All four of POWER
    when the extracted subckt has them.  VPB / VNB may be absent only in a cell that carries its
    own taps: the cell alone is latch-up clean (flow/arrays.py latchup(), taps counted where a
    licon contacts them) and every pfet body of the extracted netlist is on VPWR (VPB absent),
    every nfet body on VGND (VNB absent)."""
    missing = [p for p in POWER if p not in ports]
    if not missing:
        return POWER, ""
    if {"VPWR", "VGND"} & set(missing):
        return (), f"extracted subckt lacks ports {missing}"
    import klayout.db as db
    from . import arrays
    ly = db.Layout()
    ly.read(str(gds))
    cell = ly.cell(top)
    if cell is None:
        return (), f"{gds}: no cell {top}"
    bad = arrays.latchup(ly, cell, rules_mod.load().nm("tap.max_distance"))
    if bad:
        def reg(ld):
            li = ly.find_layer(*ld)
            return db.Region(cell.begin_shapes_rec(li)) if li is not None else db.Region()
        taps = reg(arrays.TAP).interacting(reg(arrays.LICON)).merged().count()
        what = (f"its own taps ({taps} contacted tap shape(s)) do not cover it" if taps
                else "the cell carries no taps of its own")
        return (), (f"extracted subckt lacks ports {missing} and {what} "
                    f"({gds}: alone, {len(bad)} diffusion(s) out of latch-up reach, first: {bad[0]})")
    wrong = []
    for name, model, nodes, _ in netlist.subckt(pexnet, top)["devices"]:
        for p in missing:
            rail, kind = WELL_OF[p]
            body = nodes[3] if len(nodes) >= 4 else "?"
            if kind in model and body.split(".")[0] != rail:
                wrong.append(f"{name} ({model}) body on {body}, not {rail}")
    if wrong:
        return (), (f"extracted subckt lacks ports {missing}: its own taps do not put every body on its rail "
                    f"({len(wrong)} device(s), first: {wrong[0]})")
    return tuple(p for p in POWER if p not in missing), ""


def _inst(name, top, ports, rename=None):
    rename = rename or {}
    return f"{name} " + " ".join(rename.get(p, p) for p in ports) + f" {top}"


def run_folder(parent: Path, *names: str) -> Path:
    """The run folder of one worker: `parent/<names...>`, created.  Every worker that runs
    ngspice at the same time as another (a corner thread, a deck of a pool, a char part) gets
    its own, where it alone writes its decks, logs, waveforms and `.spiceinit`: ngspice reads
    `.spiceinit` from its working folder, so a shared folder would let one worker rewrite the
    file another is reading, and the workers' files would mix."""
    d = Path(parent).resolve().joinpath(*names)
    d.mkdir(parents=True, exist_ok=True)
    return d


def _ngspice(deck: Path) -> dict[str, float]:
    """Run `deck` in its own folder (the worker's run folder), with a `.spiceinit` there."""
    work = deck.parent
    spiceinit(work)
    log = deck.with_suffix(".log")
    # one thread each: the driver already runs one ngspice per worker (OpenMP would oversubscribe)
    out = run([tool("ngspice"), "-b", str(deck)], work, log, env={"OMP_NUM_THREADS": "1"})
    vals = {}
    for m in re.finditer(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)", out, re.M):
        vals[m.group(1).lower()] = float(m.group(2))
    if "sim_done" not in vals:
        raise RuntimeError(f"{log}: ngspice did not finish\n{out[-1000:]}")
    return vals


def _samples(deck: Path, outs, times):
    """Output voltages at the given times (ns), linearly interpolated from the waveform the
    deck wrote with `wrdata` (what ngspice's `meas ... find v() at=` returns, without one
    control-mode meas per sample: those cost ~1 s each, 10x the simulation itself)."""
    data = deck.with_suffix(".wave")
    rows = [list(map(float, l.split())) for l in data.read_text().splitlines() if l.strip()]
    res = {}
    for j, o in enumerate(outs):
        t = [r[2 * j] for r in rows]
        v = [r[2 * j + 1] for r in rows]
        for key, at in times[o]:
            x = at * 1e-9
            i = bisect.bisect_left(t, x)
            if i <= 0 or i >= len(t):
                continue
            t0, t1 = t[i - 1], t[i]
            res[key] = v[i] if t1 == t0 else v[i - 1] + (v[i] - v[i - 1]) * (x - t0) / (t1 - t0)
    data.unlink()
    return res


def sim_logic(top, ports, ins, outs, vecs, exp, pexnet, corner, work, r, power=POWER):
    """The walk in decks of at most sim.chunk vectors (each starts from the last vector of the
    previous deck, so every transition of the walk is simulated and every vector checked);
    short decks keep every ngspice run well inside the tool timeout on a loaded 2-core CI."""
    ch = int(r["sim.chunk"])
    if len(vecs) <= ch + 1:
        return _sim_part(top, ports, ins, outs, vecs, exp, pexnet, corner, work, r, "", 0, power)
    parts = [_sim_part(top, ports, ins, outs, vecs[b:s0 + ch + 1], exp[b:s0 + ch + 1],
                       pexnet, corner, work, r, f".p{k}", b, power)
             for k, s0 in enumerate(range(0, len(vecs) - 1, ch)) for b in [max(0, s0 - 1)]]
    return _merge(parts, f"{len(vecs)} vectors")


def _merge(parts, what):
    """One result of a walk simulated in several decks."""
    info = {}
    for _, _, inf in parts:
        for key, v in inf.items():
            info[key] = max(info.get(key, v), v)
    msgs = [m for ok, m, _ in parts if not ok]
    return all(p[0] for p in parts), "; ".join(msgs)[:600] or f"{what} ok ({len(parts)} decks)", info


def _sim_part(top, ports, ins, outs, vecs, exp, pexnet, corner, work, r, tag, base, power=POWER):
    vdd, temp = _corner(r, corner)
    T, sl = r["sim.period"], r["sim.slew"]
    missing = [p for p in ins + outs + list(power) if p not in ports]
    if missing:
        return False, f"extracted subckt lacks ports {missing}", {}
    L = _header(pexnet, corner, temp) + _supplies(vdd, power)
    for j, pin in enumerate(ins):
        pts = [(0.0, vecs[0][j])]
        for k in range(1, len(vecs)):
            if vecs[k][j] != vecs[k - 1][j]:
                pts += [(k * T, vecs[k - 1][j]), (k * T + sl, vecs[k][j])]
        pwl = " ".join(f"{t:.4f}n {v * vdd:.3f}" for t, v in pts)
        L.append(f"Vin_{pin} {pin} 0 PWL({pwl})")
    for o in outs:
        L.append(f"Cload_{o} {o} 0 {r['sim.load']}f")
    L.append(_inst("Xdut", top, ports))
    deck = Path(work) / f"{top}.{corner}{tag}.sp"
    L += [".control", f"tran 2p {len(vecs) * T:.4f}n 0 {r['sim.tmax']}p",
          f"wrdata {deck.with_suffix('.wave')} " + " ".join(f"v({o})" for o in outs)]
    times = {o: [(f"s_{o}_{k}".lower(), (k + 1) * T - 0.01) for k in range(len(vecs))] for o in outs}
    # 50 % crossings after each input edge (delays; skew between outputs)
    for k in range(1, len(vecs)):
        for o in outs:
            if exp[k][outs.index(o)] != exp[k - 1][outs.index(o)]:
                L.append(f"meas tran x_{o}_{k} when v({o})={vdd / 2:.4f} cross=1 td={k * T:.4f}n")
    L += ["let sim_done = 1", "print sim_done", "quit", ".endc", ".end"]
    deck.write_text("\n".join(L) + "\n")
    vals = _ngspice(deck)
    vals.update(_samples(deck, outs, times))
    hi, lo = r["sim.high_min"] * vdd, r["sim.low_max"] * vdd
    bad, info = [], {}
    for k, v in enumerate(vecs):
        for o, e in zip(outs, exp[k]):
            key = f"s_{o}_{k}".lower()
            if key not in vals:
                bad.append(f"{o}@{base + k} not measured")
                continue
            got = vals[key]
            if (e == 1 and got < hi) or (e == 0 and got > lo):
                bad.append(f"vector {base + k} ({','.join(f'{i}={b}' for i, b in zip(ins, v))}): {o}={got:.3f} V, expected {e}")
    delays = []
    edges = {}
    for k in range(1, len(vecs)):
        for o in outs:
            key = f"x_{o}_{k}".lower()
            if key in vals:
                d = vals[key] - k * T * 1e-9
                delays.append(d)
                edges.setdefault(k, {})[o] = vals[key]
    if delays:
        info["tpd_max_ps"] = max(delays) * 1e12
    if len(outs) == 2:
        sk = [abs(e[outs[0]] - e[outs[1]]) for e in edges.values() if len(e) == 2]
        if sk:
            info["skew_max_ps"] = max(sk) * 1e12
    return not bad, "; ".join(bad[:4]) or f"{len(vecs)} vectors ok", info


def sim_clocked(top, ports, ins, clocks, pre, outs, vecs, epre, eev, pexnet, corner, work, r, power=POWER):
    """A dynamic cell: one clock cycle (period dyn.period) per vector, precharge first with the
    data inputs at their precharge values, the vector applied dyn.in_delay after the evaluate
    edge (as a gate before it would drive it), back to the precharge values dyn.in_delay after
    the next precharge edge. Every cycle checks the outputs at the end of precharge and at the
    end of evaluate against the model. Decks of sim.chunk cycles, as sim_logic."""
    ch = int(r["sim.chunk"])
    parts = [_sim_clocked_part(top, ports, ins, clocks, pre, outs, vecs[s0:s0 + ch], epre[s0:s0 + ch],
                               eev[s0:s0 + ch], pexnet, corner, work, r, f".c{k}", s0, power)
             for k, s0 in enumerate(range(0, len(vecs), ch))]
    return _merge(parts, f"{len(vecs)} clock cycles")


def _sim_clocked_part(top, ports, ins, clocks, pre, outs, vecs, epre, eev, pexnet, corner, work, r, tag, base,
                      power=POWER):
    vdd, temp = _corner(r, corner)
    T, sl, dly = r["dyn.period"], r["sim.slew"], r["dyn.in_delay"]
    h = T / 2
    missing = [p for p in ins + clocks + outs + list(power) if p not in ports]
    if missing:
        return False, f"extracted subckt lacks ports {missing}", {}
    L = _header(pexnet, corner, temp) + _supplies(vdd, power)
    for c in clocks:                      # CLK: 0 in precharge, 1 in evaluate; CLKB the inverse
        lo, hi = (0, vdd) if c == "CLK" else (vdd, 0)
        pts = [(0.0, lo)]
        for k in range(len(vecs)):
            pts += [(k * T + h, lo), (k * T + h + sl, hi), ((k + 1) * T, hi), ((k + 1) * T + sl, lo)]
        L.append(f"V{c} {c} 0 PWL(" + " ".join(f"{t:.4f}n {v:.3f}" for t, v in pts) + ")")
    for j, pin in enumerate(ins):
        pts, cur = [(0.0, pre[pin])], pre[pin]
        for k, v in enumerate(vecs):
            for t, want in ((k * T + dly, pre[pin]), (k * T + h + dly, v[j])):
                if want != cur:
                    pts += [(t, cur), (t + sl, want)]
                    cur = want
        L.append(f"Vin_{pin} {pin} 0 PWL(" + " ".join(f"{t:.4f}n {b * vdd:.3f}" for t, b in pts) + ")")
    for o in outs:
        L.append(f"Cload_{o} {o} 0 {r['sim.load']}f")
    L.append(_inst("Xdut", top, ports))
    deck = Path(work) / f"{top}.{corner}{tag}.sp"
    L += [".control", f"tran 2p {len(vecs) * T:.4f}n 0 {r['sim.tmax']}p",
          f"wrdata {deck.with_suffix('.wave')} " + " ".join(f"v({o})" for o in outs)]
    times = {o: [x for k in range(len(vecs)) for x in ((f"p_{o}_{k}".lower(), k * T + h - 0.01),
                                                     (f"e_{o}_{k}".lower(), (k + 1) * T - 0.01))] for o in outs}
    L += ["let sim_done = 1", "print sim_done", "quit", ".endc", ".end"]
    deck.write_text("\n".join(L) + "\n")
    vals = _ngspice(deck)
    vals.update(_samples(deck, outs, times))
    hi, lo = r["sim.high_min"] * vdd, r["sim.low_max"] * vdd
    bad = []
    for k, v in enumerate(vecs):
        for phase, exp in (("p", epre[k]), ("e", eev[k])):
            for o, e in zip(outs, exp):
                got = vals.get(f"{phase}_{o}_{k}".lower())
                where = f"cycle {base + k} {'precharge' if phase == 'p' else 'evaluate'} " \
                        f"({','.join(f'{i}={b}' for i, b in zip(ins, v))})"
                if got is None:
                    bad.append(f"{where}: {o} not measured")
                elif (e == 1 and got < hi) or (e == 0 and got > lo):
                    bad.append(f"{where}: {o}={got:.3f} V, expected {e}")
    return not bad, "; ".join(bad[:4]) or f"{len(vecs)} clock cycles ok", {}


def sim_tie(top, ports, outs, exp, pexnet, corner, work, r, power=POWER):
    vdd, temp = _corner(r, corner)
    missing = [p for p in outs + list(power) if p not in ports]
    if missing:
        return False, f"extracted subckt lacks ports {missing}", {}
    # A tie cell may be bistable (cross-coupled pair): the supply ramps from 0 V so the
    # state it powers up in is what is read. Once settled, a current source on the loaded
    # instance ramps to sim.tie_load (HI sources it to ground, LO sinks it from VPWR).
    ramp, settle, hold = 10.0, 10.0, 30.0
    L = _header(pexnet, corner, temp)
    L += [line for p, line in {"VPWR": f"Vvpwr VPWR 0 PWL(0 0 {ramp}n {vdd})", "VPB": f"Vvpb VPB 0 PWL(0 0 {ramp}n {vdd})",
           "VGND": "Vvgnd VGND 0 0", "VNB": "Vvnb VNB 0 0"}.items() if p in power]
    L.append(_inst("Xu", top, ports, {o: f"u_{o}" for o in outs}))
    L.append(_inst("Xl", top, ports, {o: f"l_{o}" for o in outs}))
    iload = r["sim.tie_load"]
    t1, t2 = ramp + settle, ramp + settle + 1.0
    pwl = f"PWL(0 0 {t1}n 0 {t2}n {iload}u)"
    for o, e in zip(outs, exp[0]):
        # ngspice: a positive current flows out of the first node, through the source, into the second
        L.append(f"Il_{o} l_{o} 0 {pwl}" if e else f"Il_{o} VPWR l_{o} {pwl}")
    ramp = ramp + settle   # end time below = ramp + hold
    L += [".control", f"tran 10p {ramp + hold}n"]
    for o in outs:
        for p in ("u", "l"):
            L += [f"meas tran {p}_{o}_v find v({p}_{o}) at={ramp + hold - 0.01}n"]
    L += ["let sim_done = 1", "print sim_done", "quit", ".endc", ".end"]
    deck = Path(work) / f"{top}.{corner}.sp"
    deck.write_text("\n".join(L) + "\n")
    vals = _ngspice(deck)
    th = r["sim.tie_high_min"]
    bad, info = [], {}
    for o, e in zip(outs, exp[0]):
        u, l = vals.get(f"u_{o}_v".lower()), vals.get(f"l_{o}_v".lower())
        if u is None or l is None:
            bad.append(f"{o} not measured")
            continue
        info[f"{o}_V"] = u
        info[f"{o}_loaded_V"] = l
        if e and (u < th * vdd or l < r["sim.high_min"] * vdd):
            bad.append(f"{o}={u:.4f} V, loaded {l:.4f} V (need >= {th * vdd:.3f} / {r['sim.high_min'] * vdd:.3f})")
        if not e and (u > (1 - th) * vdd or l > r["sim.low_max"] * vdd):
            bad.append(f"{o}={u:.4f} V, loaded {l:.4f} V (need <= {(1 - th) * vdd:.3f} / {r['sim.low_max'] * vdd:.3f})")
    msg = ", ".join(f"{o}={info.get(o + '_V', float('nan')):.3f}/{info.get(o + '_loaded_V', float('nan')):.3f}V"
                    for o in outs)
    return not bad, "; ".join(bad) or f"tie ok ({msg} unloaded/loaded)", info


def check_cell(cell: str, gds: Path, work: Path, model: str | None = None, vdir=None,
               top: str | None = None) -> tuple[bool, str, dict]:
    """PEX + simulation of one cell at every corner. `model` names the Verilog module
    (default: the cell); `top` the layout cell (default: the cell)."""
    r = rules_mod.load()
    top = top or cell
    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    from .margins import SPECS as DYNAMIC
    clocked = DYNAMIC.get(model or cell)
    if clocked:
        ins, outs, vecs, epre, eev = vref.expected_clocked(model or cell, work, list(clocked.clocks),
                                                           clocked.pre, vdir)
    else:
        ins, outs, vecs, exp = vref.expected(model or cell, work, vdir)
    if not outs:
        # no signal outputs: connectivity extraction only (Magic's extresist has nothing to do)
        lvsnet = extract(gds, top, work)
        ext = lvsnet.parent / f"{top}.ext"
        ndev = len(netlist.subckt(lvsnet, top)["devices"])
        nets = ExtNets(ext)
        if (model or cell) == TAP_CELL:
            bad = [f"{a} not tied to {b}" for a, b in (("VPB", "VPWR"), ("VNB", "VGND"))
                   if not nets.same(a, b)]
            if nets.same("VPWR", "VGND"):
                bad.append("VPWR shorted to VGND")
            return not bad, "; ".join(bad) or "VPB=VPWR, VNB=VGND in extraction", {}
        if ndev:
            return False, f"{ndev} devices extracted from a cell without logic", {}
        return True, "no devices", {}
    pexnet, ext = pex(gds, top, work)
    ports = netlist.subckt(pexnet, top)["ports"]
    elems = [l.split()[0][0].upper() for l in pexnet.read_text().splitlines() if l and l[0] in "RrCc"]
    nr, nc = elems.count("R"), elems.count("C")
    if not nr or not nc:   # the point of this step is the parasitic netlist
        return False, f"PEX netlist has {nr} resistors, {nc} capacitors ({pexnet})", {}
    supplies, why = supply_ports(gds, top, ports, pexnet)
    notes = [f"pex {nr}R {nc}C"]
    if not supplies:
        return False, f"[{notes[0]}] {why}", {}
    if supplies != POWER:
        notes.append("own taps: " + ", ".join(f"{p}={WELL_OF[p][0]}" for p in POWER if p not in supplies))
    if not clocked and len(ins) > vref.EXHAUSTIVE_MAX:
        notes.append(f"stated walk: {len(ins)} inputs > {vref.EXHAUSTIVE_MAX}")
    info, msgs, ok = {}, [], True

    def one(corner):
        # each corner thread in a run folder of its own, `work/<corner>/` (its decks one after
        # the other there); `work` itself holds what was made before the threads (PEX, models)
        cw = run_folder(work, corner)
        if clocked:
            return sim_clocked(top, ports, ins, list(clocked.clocks), clocked.pre, outs, vecs, epre, eev,
                               pexnet, corner, cw, r, supplies)
        if ins:
            return sim_logic(top, ports, ins, outs, vecs, exp, pexnet, corner, cw, r, supplies)
        return sim_tie(top, ports, outs, exp, pexnet, corner, cw, r, supplies)

    with ThreadPoolExecutor(len(CORNERS)) as tp:     # one ngspice process per corner, together
        results = list(tp.map(one, CORNERS))
    for corner, (good, msg, inf) in zip(CORNERS, results):
        ok &= good
        info[corner] = inf
        extra = "".join(f" {k}={v:.1f}" for k, v in inf.items() if k.endswith("_ps"))
        msgs.append(f"{corner}: {msg}{extra}")
    return ok, f"[{'; '.join(notes)}] " + " | ".join(msgs), info
