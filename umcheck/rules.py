"""The rule table: parsed here and nowhere else.

Format of a line:  <key> <value> <unit> [# comment]
Every key must be declared in SCHEMA with its unit; anything else is rejected
with `file:line: reason`.  Values are returned as floats (um, um2, V, C) or
ints (count).
"""
from __future__ import annotations

import os
import re
from pathlib import Path

from .errors import InputError

DEFAULT_PATH = Path(__file__).resolve().parent.parent / "rules" / "umc.rules"

_UM, _UM2, _N = "um", "um2", "count"

# key -> unit.  Names of sky130 rules follow the periphery rules manual.
SCHEMA: dict[str, str] = {
    # grid, site, row
    "grid": _UM, "dbu": _UM, "site.width": _UM, "site.height": _UM, "row.met1_tracks": _N,
    # tracks and pins
    "li1.track_pitch": _UM, "li1.track_offset": _UM, "met2.track_pitch": _UM,
    "met2.track_offset": _UM, "met1.track_pitch": _UM, "met1.track_offset": _UM,
    "pin.min_access": _N,
    # rails
    "rail.met1_width": _UM, "rail.li1_width": _UM, "rail.mcon_pitch": _UM,
    # wells, implants, markers, taps
    "nwell.bottom": _UM, "nwell.ext_top": _UM, "nwell.ext_side": _UM, "implant.split": _UM, "implant.edge_gap": _UM,
    "lvtn.bottom": _UM, "lvtn.top": _UM, "npc.bottom": _UM, "npc.top": _UM,
    "tap.pitch": _UM, "tap.max_distance": _UM,
    # template device region
    "fet.length": _UM, "nfet.min_w": _UM, "pfet.min_w": _UM, "ndiff.bottom": _UM,
    "ndiff.max_top": _UM, "pdiff.bottom": _UM, "pdiff.max_top": _UM, "polycon.y": _UM,
    "diff.edge_clear": _UM, "gate.pitch_contacted": _UM,
    # sky130 rules
    "difftap.1": _UM, "difftap.2": _UM, "difftap.3": _UM, "difftap.8": _UM, "difftap.9": _UM,
    "difftap.10": _UM, "difftap.11": _UM, "nwell.1": _UM, "nwell.2a": _UM,
    "poly.1a": _UM, "poly.2": _UM, "poly.4": _UM, "poly.5": _UM, "poly.7": _UM, "poly.8": _UM,
    "licon.1": _UM, "licon.2": _UM, "licon.4": _UM, "licon.5a": _UM, "licon.5c": _UM,
    "licon.7": _UM, "licon.8": _UM, "licon.8a": _UM, "licon.9": _UM, "licon.11": _UM,
    "licon.14": _UM, "licon.15": _UM, "npc.1": _UM, "npc.2": _UM, "npc.4": _UM,
    "li.1": _UM, "li.3": _UM, "li.5": _UM, "li.6": _UM2,
    "ct.1": _UM, "ct.2": _UM, "ct.4": _UM, "m1.1": _UM, "m1.2": _UM, "m1.4": _UM, "m1.5": _UM, "m1.6": _UM2,
    "via.1a": _UM, "via.4a": _UM, "m2.1": _UM, "m2.2": _UM,
    "nsd.1": _UM, "nsd.2": _UM, "nsd.5a": _UM, "nsd.5b": _UM,
    "psd.1": _UM, "psd.2": _UM, "psd.5a": _UM, "psd.5b": _UM,
    "lvtn.1a": _UM, "lvtn.2": _UM, "lvtn.3a": _UM, "lvtn.3b": _UM, "lvtn.4b": _UM,
    "lvtn.10": _UM, "lvtn.13": _UM2,
    # flow: sign-off simulation criteria (flow/sim.py)
    "sim.tt.vdd": "V", "sim.tt.temp": "C", "sim.ss.vdd": "V", "sim.ss.temp": "C",
    "sim.high_min": "ratio", "sim.low_max": "ratio", "sim.tie_high_min": "ratio",
    "sim.tie_load": "uA", "sim.load": "fF", "sim.period": "ns", "sim.slew": "ns", "sim.tmax": "ps", "sim.chunk": "count",
    "sim.exhaustive_max": "count", "sim.random_vectors": "count", "sim.random_seed": "count", "sim.base_tries": "count",
    # kitxor: no copy of a kit cell (umcheck/kitxor.py)
    "kitxor.min_diff": "ratio",
    # char: Liberty characterization (char/)
    "char.slew_min": "ns", "char.slew_max": "ns", "char.grid_n": "count", "char.load_min": "fF",
    "char.max_transition": "ns", "char.probe_load": "fF", "char.settle": "ns", "char.tstep": "ps",
    "char.leak_hold": "ns", "char.leak_agree": "ratio", "char.leak_doublings": "count",
    "char.probe_step": "ps", "char.cmax_steps": "count", "char.cmax_agree": "ratio", "char.steps_per_edge": "count",
    "char.settle_trans": "ratio",
    "char.dyn_lead": "ns", "char.dyn_eval": "ns", "char.dyn_droop": "ratio", "char.dyn_pushout": "ratio",
    "char.dyn_resolution": "ps", "char.dyn_offsets": "count", "char.dyn_cons_n": "count",
    # compare: the comparison bench against the kit's hd cells (flow/compare.py, issue 5)
    "compare.slew": "ps", "compare.load_small": "fF", "compare.load_large": "fF",
    # dynamic: PDL/SSS margin tests (flow/margins.py, docs/dynamic.md)
    "dyn.ff.vdd": "V", "dyn.ff.temp": "C", "dyn.period": "ns", "dyn.in_delay": "ns",
    "dyn.hold_time": "ns", "dyn.hold_min": "ratio", "dyn.flip": "ratio", "dyn.swing_min": "ratio",
    "dyn.noise_width": "ns", "dyn.sweep_n": "count", "dyn.guard": "ratio",
    "dyn.pdl_nor8.noise": "V", "dyn.pdl_and8.noise": "V", "dyn.pdl_eq8.noise": "V", "dyn.sss_nand8.noise": "V",
    "dyn.pdl_nor8.overlap": "ns", "dyn.pdl_and8.overlap": "ns", "dyn.pdl_eq8.overlap": "ns",
    "dyn.sss_nand8.overlap": "ns",
    # verify: the independent re-simulation of the Liberty views (verify/)
    "verify.tol_delay": "ratio", "verify.tol_transition": "ratio", "verify.tol_capacitance": "ratio",
    "verify.tol_power": "ratio", "verify.tol_leakage": "ratio", "verify.leakage_floor": "pW",
    "verify.constraint_steps": _N, "verify.steps_per_edge": _N, "verify.settle": "ratio",
    "verify.reruns": _N, "verify.leak_hold": "ns", "verify.leak_agree": "ratio", "verify.side_agree": "ratio",
    # stated figures: targets measured by the tests (umcheck/unmet.py; reports/unmet.md lists those not met)
    "figure.char_corner_2core": "s", "figure.char_ci_corners": "count", "figure.bench_check_cpu": "s",
    "figure.verify_cpu": "s",
    # run limits by count, never by seconds (block/flow.tcl via block/run.py, flow/common.py spiceinit)
    "run.droute_end_iter": _N, "run.groute_congestion_iter": _N, "run.repair_timing_passes": _N,
    "run.gpl_initial_iter": _N, "run.spice_itl1": _N, "run.spice_itl2": _N, "run.spice_itl4": _N,
}

_LINE = re.compile(r"^(?P<key>\S+)\s+(?P<value>\S+)(?:\s+(?P<unit>[^\s#]+))?\s*(?:#.*)?$")


class Rules(dict):
    """A dict key -> value with attribute-free helpers for nm integers."""

    path: str = ""

    def nm(self, key: str) -> int:
        """The value in database units (nm), exact on the grid."""
        return int(round(self[key] * 1000))

    def __missing__(self, key):
        raise KeyError(f"{self.path}: rule '{key}' is not in the table")


def load(path: str | os.PathLike | None = None) -> Rules:
    path = Path(path or os.environ.get("UMC_RULES", DEFAULT_PATH))
    try:
        text = path.read_text()
    except OSError as e:
        raise InputError(path, 0, f"cannot read rule table ({e.strerror})")
    rules = Rules()
    rules.path = str(path)
    seen: dict[str, int] = {}
    for n, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("#"):
            continue
        m = _LINE.match(line)
        if not m:
            raise InputError(path, n, f"cannot parse line: {line!r}")
        key, value, unit = m["key"], m["value"], m["unit"]
        if key not in SCHEMA:
            raise InputError(path, n, f"unknown key '{key}'")
        if unit is None:
            raise InputError(path, n, f"missing unit for '{key}' (expected {SCHEMA[key]})")
        if unit != SCHEMA[key]:
            raise InputError(path, n, f"unit '{unit}' for '{key}', expected '{SCHEMA[key]}'")
        try:
            v = float(value)
        except ValueError:
            raise InputError(path, n, f"value '{value}' of '{key}' is not a number")
        if key in seen:
            raise InputError(path, n, f"duplicate key '{key}' (first on line {seen[key]})")
        if unit == _N:
            if v != int(v):
                raise InputError(path, n, f"count '{value}' of '{key}' is not a whole number")
            v = int(v)
        seen[key] = n
        rules[key] = v
    missing = sorted(set(SCHEMA) - set(rules))
    if missing:
        raise InputError(path, 0, f"missing keys: {', '.join(missing)}")
    _consistency(rules, path, seen)
    return rules


def _consistency(r: Rules, path, seen):
    """Relations the table must keep (the row is 9 met1 pitches, all on grid)."""
    def bad(key, what):
        raise InputError(path, seen[key], what)
    h = r["row.met1_tracks"] * r["met1.track_pitch"]
    if abs(h - r["site.height"]) > 1e-9:
        bad("site.height", f"site.height {r['site.height']} != row.met1_tracks x met1.track_pitch = {h:.3f}")
    g = r["grid"]
    for k, v in r.items():
        if SCHEMA[k] == _UM and k not in ("grid", "dbu"):
            if abs(v / g - round(v / g)) > 1e-6:
                bad(k, f"'{k}' = {v} is not on the {g} um grid")
