"""umc_block: synthesis, place and route, GDS merge and sign-off.  `python3 -m block.run`.

Stages (all output under build/block/):
  views   tech LEF (from $PDK_ROOT + lef/umc_site.lef), tracks from rules/umc.rules
  synth   Yosys: RTL -> netlist of umc cells (ABC only when logic is left to map), tie cells
  pnr     openroad with block/flow.tcl: floorplan .. detailed_route (zero violations) .. fill
  merge   KLayout: routed DEF + our cells' GDS -> umc_block.gds
  drc     Magic drc(full), and the kit KLayout deck (feol beol offgrid)       } run
  lvs     Magic extraction of the merged GDS vs routed Verilog + cdl/umc.cdl  } in
  sta     OpenSTA at tt and ss with the routed SPEF: worst path               } parallel
  sim     Icarus: routed netlist (verilog/umc_*.v models) vs the reference RTL }
Exit status 1 on any violation, mismatch or failure; 2 on bad input.
"""
from __future__ import annotations

import argparse
import importlib.util
import json
import os
import re
import shutil
import signal
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

REPO = Path(__file__).resolve().parent.parent
BLOCK = Path(__file__).resolve().parent
sys.path.insert(0, str(REPO))

from umcheck import rules as rules_mod, runenv  # noqa: E402
from umcheck.errors import InputError  # noqa: E402


def _load(path: Path, name: str):
    spec = importlib.util.spec_from_file_location(name, path)
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


P = _load(REPO / "platform" / "umc" / "config.py", "umc_platform_config")
TECHLEF = _load(REPO / "platform" / "umc" / "techlef.py", "umc_platform_techlef")

TOP = "umc_block"
RTL = [BLOCK / "rtl" / "umc_block.v"]
REF = BLOCK / "rtl" / "umc_block_ref.v"
REF_TOP = "umc_block_ref"
CLOCK = "ck"          # clock input of the dynamic detectors (via umc_clkinv_pair)
SDC = BLOCK / "umc_block.sdc"
FLOW_TCL = BLOCK / "flow.tcl"
WIDE_MAP = BLOCK / "umc_wide_map.v"


def nproc() -> int:
    return len(os.sched_getaffinity(0)) if hasattr(os, "sched_getaffinity") else (os.cpu_count() or 1)


def tool(name: str) -> str:
    p = shutil.which(name)
    if not p:
        raise InputError(name, 0, f"tool '{name}' not found on PATH")
    return p


def need(path: Path, what: str) -> Path:
    path = Path(path)
    if not path.is_file():
        raise InputError(path, 0, f"missing {what}")
    return path


def run(cmd, cwd: Path, log: Path, env=None) -> str:
    """Run a tool with its output written to `log` as it comes (a long route can be followed
    with `tail -f`), its STAGE lines echoed as progress.  No wall-clock limit: every iterative
    step is bounded by a count of the rule table (LIMITS).  If this process is interrupted, the
    tool's whole process group is killed."""
    with open(log, "w") as f:
        p = subprocess.Popen([str(c) for c in cmd], cwd=cwd, stdout=subprocess.PIPE,
                             stderr=subprocess.STDOUT, text=True, env=env, start_new_session=True)
        out = []
        try:
            for line in p.stdout:
                f.write(line)
                f.flush()
                out.append(line)
                if line.startswith("STAGE "):
                    print(f"  {Path(str(cmd[0])).name}: {line.strip()}", flush=True)
            p.wait()
        except BaseException:
            try:
                os.killpg(p.pid, signal.SIGKILL)
            except ProcessLookupError:
                pass
            p.wait()
            raise
    text = "".join(out)
    if p.returncode != 0:
        raise RuntimeError(f"{log}: {Path(str(cmd[0])).name} exited {p.returncode}\n{text[-1500:]}")
    return text


# openroad's iteration limits (block/flow.tcl reads the variable): rule table key of each
LIMITS = {
    "UMC_DRT_END_ITER": "run.droute_end_iter",        # detailed_route -droute_end_iter
    "UMC_GRT_ITER": "run.groute_congestion_iter",     # global_route -congestion_iterations
    "UMC_RT_PASSES": "run.repair_timing_passes",      # repair_timing -max_passes
    "UMC_GPL_INIT_ITER": "run.gpl_initial_iter",      # global_placement -initial_place_max_iter
}


def limits_env(r) -> dict[str, str]:
    """The environment of block/flow.tcl that carries the rule table's run limits."""
    return {var: str(r[key]) for var, key in LIMITS.items()}


# environment variables that change the block's result: named in its summary when set
RESULT_ENV = tuple(P.RESULT_ENV) + ("UMC_RULES",)


def env_used() -> dict[str, str]:
    return runenv.used(RESULT_ENV)


def env_line() -> str:
    """`env: NAME=value ...` of the result-changing variables that are set, or ''."""
    return runenv.line(RESULT_ENV)


class Ctx:
    def __init__(self, out: Path, cores: int, util: float):
        self.out = out
        self.cores = cores
        self.util = util
        self.rules = rules_mod.load()
        self.results: dict = {}
        self.times: list[tuple[str, float]] = []
        self.fail: list[str] = []


# ---------------------------------------------------------------- views
def stage_views(c: Ctx):
    # every input is checked before anything is written (no partial output on bad input)
    c.sc_lef = need(P.cell_lef(), "cell LEF (umcheck lef --gds build/gds/umc.gds --out lef/umc.lef)")
    kit = need(P.kit_tlef(), "kit tech LEF")
    site = need(P.site_lef(), "SITE LEF")
    c.libs = {k: need(P.liberty(k), f"Liberty {v} (python3 -m char.run)") for k, v in P.CORNERS.items()}
    c.cdl = need(P.cdl(), "CDL (cdl/umc.cdl)")
    c.gds = need(c.gds_arg or P.gds(), "cell GDS (python3 cells/build.py --out build/gds)")
    need(P.set_rc_tcl(), "RC table of the sky130hs platform")
    for t in ("yosys", "openroad", "magic", "netgen", "klayout", "sta", "iverilog", "vvp"):
        tool(t)
    c.models = P.verilog_models()
    c.cells = re.findall(r"^MACRO\s+(\S+)", c.sc_lef.read_text(), flags=re.M)
    if not c.cells:
        raise InputError(c.sc_lef, 0, "no MACRO")
    views = c.out / "views"
    views.mkdir(parents=True, exist_ok=True)
    c.tech_lef = TECHLEF.write(kit, site, views / "umc_tech.lef")
    c.tracks = TECHLEF.tracks_tcl(c.rules, views / "tracks.tcl")
    c.results["views"] = {"lef": str(c.sc_lef), "libs": {k: str(v) for k, v in c.libs.items()},
                          "cdl": str(c.cdl), "standin": sorted(set(P.STANDINS))}


# ---------------------------------------------------------------- synth
def _lib_classes(lib: Path) -> int:
    """Distinct single-output combinational functions of the Liberty (ABC wants >= 3)."""
    funcs = set()
    for cell in re.split(r"\n\s*cell\s*\(", lib.read_text())[1:]:
        f = re.findall(r'function\s*:\s*"([^"]+)"', cell)
        if len(f) == 1:
            funcs.add(f[0].replace(" ", ""))
    return len(funcs)


def pdl_cells(c: Ctx) -> list[str]:
    """Dynamic cells the RTL can take (`define UMC_<NAME>): those with every view present."""
    have = []
    lib = c.libs["tt"].read_text()
    cdl = c.cdl.read_text()
    for name in ("umc_pdl_and8",):
        if (name in c.cells and re.search(rf'cell\s*\(\s*"?{name}"?\s*\)', lib)
                and re.search(rf"^\.subckt\s+{name}\b", cdl, re.M | re.I)
                and any(m.stem == name for m in c.models)):
            have.append(name)
    return have


def stage_synth(c: Ctx):
    d = c.out / "synth"
    d.mkdir(parents=True, exist_ok=True)
    lib = c.libs["tt"]
    tmp = d / "tmp"
    tmp.mkdir(exist_ok=True)
    env = dict(os.environ, TMPDIR=str(tmp))  # Yosys' Liberty cache does not follow edits
    rtl = " ".join(str(p) for p in RTL)
    c.defines = [f"UMC_{n[len('umc_'):].upper()}" for n in pdl_cells(c)]
    defs = " ".join(f"-D{x}" for x in c.defines)
    pre = d / "pre.il"
    # coarse synthesis, then the wide reductions onto the 8-input static cells (ABC maps no
    # gate of more than 6 inputs), then fine synthesis to generic gates
    run([tool("yosys"), "-q", "-p",
         f"read_liberty -lib {lib}; read_verilog {defs} {rtl}; hierarchy -check -top {TOP}; "
         f"synth -flatten -top {TOP} -run :fine; techmap -map {WIDE_MAP}; opt -fast; "
         f"synth -top {TOP} -run fine:; tee -q -o {d}/stat_pre.txt stat; write_rtlil {pre}"],
        d, d / "synth_pre.log", env=env)
    stat = (d / "stat_pre.txt").read_text()
    logic = re.findall(r"\$_\w+_", stat)
    script = [f"read_liberty -lib {lib}", f"read_rtlil {pre}"]
    if logic:
        if _lib_classes(lib) < 3:
            raise RuntimeError(f"{lib}: RTL needs logic mapping ({sorted(set(logic))}) but the "
                               "Liberty has fewer than 3 function classes for ABC")
        # dynamic cells only where the RTL puts them: ABC must not map logic onto them
        script += [f"dfflibmap -liberty {lib}",
                   f"abc -liberty {lib} " + " ".join(f"-dont_use {g}" for g in P.DYNAMIC_GLOBS)]
    hi, lo = P.TIEHI, P.TIELO
    buf = P.MIN_BUF
    script += [
        "opt_clean -purge",
        f"hilomap -hicell {hi[0]} {hi[1]} -locell {lo[0]} {lo[1]}",
        f"insbuf -buf {buf[0]} {buf[1]} {buf[2]}",
        "opt_clean -purge",
        f"tee -q -o {d}/stat.txt stat -liberty {lib}",
        f"write_verilog -noattr -noexpr -nohex -nodec {d}/{TOP}.v",
    ]
    run([tool("yosys"), "-q", "-p", "; ".join(script)], d, d / "synth.log", env=env)
    c.netlist = d / f"{TOP}.v"
    if re.search(r"^\s*assign\b", c.netlist.read_text(), flags=re.M):
        raise RuntimeError(f"{c.netlist}: netlist still has assign statements")
    text = c.netlist.read_text()
    if re.search(r"^\s*\\?\$", text, flags=re.M):
        raise RuntimeError(f"{c.netlist}: generic cells left after mapping")
    c.results["synth"] = {"abc": bool(logic), "defines": c.defines,
                          "cells": count_cells(c.netlist)}


# ---------------------------------------------------------------- pnr
def stage_pnr(c: Ctx):
    d = c.out / "pnr"
    d.mkdir(parents=True, exist_ok=True)
    for f in d.glob("umc_block.*"):
        f.unlink()
    r = c.rules
    env = dict(os.environ)
    env.update({
        "UMC_OUT": str(d), "NUM_CORES": str(c.cores), "UMC_TOP": TOP,
        # OpenMP spin-waiting threads made global placement 40 s instead of 0.1 s on a
        # loaded machine (measured); passive waiting costs nothing when the cores are free
        "OMP_WAIT_POLICY": os.environ.get("OMP_WAIT_POLICY", "PASSIVE"),
        "UMC_TECH_LEF": str(c.tech_lef), "UMC_SC_LEF": str(c.sc_lef),
        "UMC_LIBS": " ".join(f"{k}={c.libs[k]}" for k in ("tt", "ss")),
        "UMC_NETLIST": str(c.netlist), "UMC_SDC": str(SDC), "UMC_SETRC": str(need(P.set_rc_tcl(), "setRC.tcl")),
        "UMC_SITE": P.SITE, "UMC_UTIL": str(c.util), "UMC_DENSITY": str(min(0.9, c.util + 0.15)),
        "UMC_MARGIN_SITES": str(P.MARGIN_SITES), "UMC_MARGIN_ROWS": str(P.MARGIN_ROWS),
        "UMC_TRACKS": str(c.tracks), "UMC_TAP_PITCH": str(r["tap.pitch"]), "UMC_TAP_CELL": P.TAP_CELL,
        "UMC_PDN": str(P.pdn_tcl()), "UMC_RAIL_W": str(r["rail.met1_width"]),
        "UMC_STRAP_PITCH": str(P.STRAP_PITCH), "UMC_STRAP_OFFSET": str(P.STRAP_OFFSET),
        "UMC_PIN_HOR": P.PIN_HOR_LAYER, "UMC_PIN_VER": P.PIN_VER_LAYER,
        "UMC_MIN_LAYER": P.MIN_ROUTE_LAYER, "UMC_MAX_LAYER": P.MAX_ROUTE_LAYER,
        "UMC_TIES": " ".join(f"{a}/{b}" for a, b in (P.TIEHI, P.TIELO)),
        "UMC_CTS_BUF": P.MIN_BUF[0],
        "UMC_IN_BUF": P.IN_BUF, "UMC_OUT_BUF": P.OUT_BUF, "UMC_FILL_CELLS": " ".join(P.FILL_CELLS),
        "UMC_RCX": str(P.flow_home() / "platforms" / "sky130hs" / "rcx_patterns.rules"),
    })
    env.update(limits_env(r))
    log = d / "openroad.log"
    t0 = time.time()
    text = run([tool("openroad"), "-no_init", "-no_splash", "-exit", FLOW_TCL], d, log, env=env)
    c.pnr_wall = time.time() - t0
    c.pnr_stages = [(m.group(1), float(m.group(2))) for m in re.finditer(r"^STAGE (\S+) ([\d.]+)", text, re.M)]
    m = re.search(r"^DRT_VIOLATIONS (\d+)", text, re.M)
    viol = int(m.group(1)) if m else -1
    fp = re.search(r"^FLOORPLAN core ([\d.]+) x ([\d.]+) um, die ([\d.]+) x ([\d.]+) um, rows (\d+), cell area ([\d.]+)", text, re.M)
    ua = re.search(r"Design area ([\d.]+) um\^2 (\d+)% utilization", text)
    ninst = re.search(r"^INSTANCES (\d+)", text, re.M)
    res = {"route_violations": viol}
    if fp:
        res.update(core=f"{fp.group(1)} x {fp.group(2)} um", die=f"{fp.group(3)} x {fp.group(4)} um",
                   rows=int(fp.group(5)))
    if ua:
        res.update(design_area_um2=float(ua.group(1)), utilization_pct=int(ua.group(2)))
    if ninst:
        res["instances_with_physical"] = int(ninst.group(1))
    c.results["pnr"] = res
    if viol != 0:
        c.fail.append(f"detailed route: {viol} violations after at most {r['run.droute_end_iter']} "
                      f"iterations (run.droute_end_iter) ({d}/route_drc.rpt)")
    for w in re.findall(r"^\[ERROR[^\n]*", text, re.M):
        c.fail.append(f"openroad: {w}")
    c.def_ = need(d / "umc_block.def", "routed DEF")
    c.routed_v = need(d / "umc_block.routed.v", "routed netlist")
    c.routed_pg = need(d / "umc_block.routed_pg.v", "routed netlist with power")
    c.spef = d / "umc_block.spef"


# ---------------------------------------------------------------- merge
def stage_merge(c: Ctx):
    from block import merge
    d = c.out / "gds"
    d.mkdir(parents=True, exist_ok=True)
    c.block_gds = merge.merge(c.def_, [c.tech_lef, c.sc_lef], c.gds, P.layer_map(), TOP, d / f"{TOP}.gds",
                              c.cells)


# ---------------------------------------------------------------- sign-off
def stage_drc_magic(c: Ctx):
    from block import signoff
    n, rpt = signoff.magic_drc(c.block_gds, TOP, c.out / "drc_magic")
    c.results["magic_drc"] = {"errors": n, "report": rpt}
    if n != 0:
        c.fail.append(f"Magic DRC: {n} errors ({rpt})")


def stage_drc_klayout(c: Ctx):
    from block import signoff
    n, rpt, cats = signoff.klayout_drc(c.block_gds, TOP, c.out / "drc_klayout", c.cores)
    c.results["klayout_drc"] = {"errors": n, "report": rpt, "by_rule": cats}
    if n != 0:
        c.fail.append(f"KLayout DRC: {n} errors ({rpt}) {cats}")


def stage_lvs(c: Ctx):
    from block import signoff
    d = c.out / "lvs"
    d.mkdir(parents=True, exist_ok=True)
    sch = signoff.verilog_to_spice(c.routed_pg, TOP, c.cdl, d / f"{TOP}.schematic.spice",
                                   P.POWER_NET, P.GROUND_NET)
    ok, why = signoff.lvs(c.block_gds, TOP, sch, d)
    c.results["lvs"] = {"match": ok, "detail": why}
    if not ok:
        c.fail.append(f"LVS: {why}")


def stage_sta(c: Ctx):
    from block import signoff
    d = c.out / "sta"
    d.mkdir(parents=True, exist_ok=True)
    res = {}
    for corner in ("tt", "ss"):
        res[corner] = signoff.sta(c.libs[corner], c.routed_v, TOP, SDC,
                                  c.spef if c.spef.is_file() else None, d, corner)
        if res[corner]["slack"] is None:
            c.fail.append(f"STA {corner}: no path reported ({res[corner]['report']})")
        elif res[corner]["unconstrained"]:
            c.fail.append(f"STA {corner}: {res[corner]['unconstrained']}")
    c.results["sta"] = res


def directed_vectors(seed: int = 6) -> list[dict]:
    """Vectors random ones almost never hit: {ap, a} == {bp, b} (and one bit off), a == 0,
    b == 0, b all ones (and one bit off), a and b one apart; parity bits valid (odd) or not."""
    import random
    rng = random.Random(seed)
    m = (1 << 32) - 1

    def odd(x):                       # the parity bit making {p, x} odd
        return 1 - bin(x).count("1") % 2
    v = [{"a": 0, "b": 0, "ap": 1, "bp": 1}, {"a": m, "b": m, "ap": 1, "bp": 1},
         {"a": 0, "b": 0, "ap": 1, "bp": 0}, {"a": m, "b": m}]
    for i in range(32):
        x, y = rng.getrandbits(32), rng.getrandbits(32)
        p = rng.getrandbits(1)
        v += [{"a": x, "b": x, "ap": p, "bp": p}, {"a": x, "b": x, "ap": p, "bp": 1 - p},
              {"a": x, "b": x ^ (1 << i), "ap": odd(x), "bp": odd(x ^ (1 << i))},
              {"a": 0, "b": y, "ap": 1, "bp": odd(y)}, {"a": x, "b": 0, "ap": odd(x), "bp": 1},
              {"a": x, "b": m, "ap": odd(x), "bp": 1}, {"a": x, "b": m ^ (1 << i), "ap": p, "bp": p},
              {"a": x, "b": (x + 1) & m, "ap": odd(x), "bp": odd((x + 1) & m)},
              {"a": (x + 1) & m, "b": x, "ap": p, "bp": p}, {"a": 1 << i, "b": 1 << i}]
    return v


def stage_sim(c: Ctx):
    from block import signoff
    d = c.out / "sim"
    d.mkdir(parents=True, exist_ok=True)
    res = signoff.simulate(c.routed_v, TOP, REF, REF_TOP, c.models, d, clock=CLOCK,
                           extra=directed_vectors())
    c.results["sim"] = res
    if res["mismatches"] != 0 or res["vectors"] == 0:
        c.fail.append(f"sim: {res['mismatches']} mismatching vectors of {res['vectors']} ({res['log']})")


SIGNOFF = [("drc_magic", stage_drc_magic), ("drc_klayout", stage_drc_klayout),
           ("lvs", stage_lvs), ("sta", stage_sta), ("sim", stage_sim)]


def count_cells(netlist: Path) -> dict:
    counts = {}
    for m in re.finditer(r"^\s*(umc_\w+)\s+\S+\s*\(", netlist.read_text(), re.M):
        counts[m.group(1)] = counts.get(m.group(1), 0) + 1
    return counts


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m block.run", description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--out", default=str(REPO / "build" / "block"))
    ap.add_argument("--cores", type=int, default=0, help="threads (default: nproc)")
    ap.add_argument("--util", type=float, default=0.5, help="core utilisation target")
    ap.add_argument("--gds", default=None, help="our cells' GDS (default build/gds/umc.gds)")
    ap.add_argument("--stop-after", choices=["synth", "pnr", "merge"], default=None)
    a = ap.parse_args(argv)
    out = Path(a.out).resolve()
    c = Ctx(out, a.cores or nproc(), a.util)
    c.gds_arg = Path(a.gds).resolve() if a.gds else None
    c.results["env"] = env_used()
    if env_line():
        print(env_line(), flush=True)
    t_all = time.time()

    def timed(name, fn):
        t = time.time()
        try:
            fn(c)
        except RuntimeError as e:
            c.fail.append(f"{name}: {e}")
        c.times.append((name, time.time() - t))

    try:
        timed("views", stage_views)
        for name, fn in (("synth", stage_synth), ("pnr", stage_pnr), ("merge", stage_merge)):
            if c.fail:
                break
            timed(name, fn)
            if a.stop_after == name:
                break
        if not c.fail and a.stop_after is None:
            t = time.time()
            with ThreadPoolExecutor(max_workers=max(1, min(len(SIGNOFF), c.cores))) as ex:
                futs = {n: ex.submit(timed, n, f) for n, f in SIGNOFF}
                for f in futs.values():
                    f.result()
            c.times.append(("signoff (parallel wall)", time.time() - t))
    except InputError as e:
        print(f"{e}", file=sys.stderr)
        return 2
    total = time.time() - t_all
    report(c, total)
    return 1 if c.fail else 0


def report(c: Ctx, total: float):
    lines = [f"umc_block flow ({c.cores} threads) -> {c.out}"]
    if env_line():
        lines.append(env_line())
    lines.append("limits: " + ", ".join(f"{k} {c.rules[k]}" for k in LIMITS.values()))
    if getattr(c, "routed_v", None) and c.routed_v.is_file():
        counts = count_cells(c.routed_pg)
        logic = {k: v for k, v in counts.items() if not any(s in k for s in ("fill", "tap"))}
        c.results["cells"] = counts
        lines.append(f"cells: {sum(logic.values())} logic ({', '.join(f'{k} {v}' for k, v in sorted(logic.items()))}); "
                     f"{sum(counts.values())} with taps/fill")
        unused = [x for x in c.cells if x not in counts]
        if unused:
            lines.append(f"library cells not used: {', '.join(unused)}")
    pr = c.results.get("pnr", {})
    if pr:
        lines.append(f"size: die {pr.get('die')}, core {pr.get('core')}, {pr.get('rows')} rows; "
                     f"area {pr.get('design_area_um2')} um2, utilization {pr.get('utilization_pct')}%; "
                     f"route violations {pr.get('route_violations')}")
    v = c.results.get("views", {})
    if v.get("standin"):
        lines.append(f"WARNING: development stand-in views used: {', '.join(v['standin'])}")
    for k in ("magic_drc", "klayout_drc"):
        if k in c.results:
            lines.append(f"{k}: {c.results[k]['errors']} errors")
    if "lvs" in c.results:
        lines.append(f"lvs: {'match' if c.results['lvs']['match'] else 'MISMATCH'} ({c.results['lvs']['detail']})")
    for corner, s in c.results.get("sta", {}).items():
        lines.append(f"sta {corner}: worst slack {s['slack']} ns, arrival {s['arrival']} ns: {s['path']}")
    for corner, s in c.results.get("sta", {}).items():
        lines.append(f"---- worst path at {corner} ({s['report']})")
        lines.append(s["text"].rstrip())
    if "sim" in c.results:
        s = c.results["sim"]
        lines.append(f"sim: {s['vectors']} vectors x {s.get('phases', 1)} clock phases, "
                     f"{s['mismatches']} mismatches")
    lines.append("")
    lines.append(f"{'stage':<28}{'seconds':>9}")
    for name, t in c.times:
        lines.append(f"{name:<28}{t:9.2f}")
        if name == "pnr":
            for sn, st in getattr(c, "pnr_stages", []):
                lines.append(f"  {sn:<26}{st:9.2f}")
    lines.append(f"{'total':<28}{total:9.2f}")
    lines.append("")
    lines.append("RESULT: " + ("FAIL" if c.fail else "PASS"))
    for f in c.fail:
        lines.append(f"  FAIL {f}")
    text = "\n".join(lines)
    print(text)
    (c.out / "summary.txt").write_text(text + "\n")
    c.results["times"] = c.times
    c.results["fail"] = c.fail
    (c.out / "results.json").write_text(json.dumps(c.results, indent=1, default=str))


if __name__ == "__main__":
    sys.exit(main())
