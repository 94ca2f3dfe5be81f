"""OpenSTA's power of umc_xor2_1 in a stated input state against a simulation of that state.

The state: B held (activity 0, duty 0 for "B=0", duty 1 for "B=1"); A toggles ACTIVITY times
per clock period of PERIOD_NS ns, high half of the time.  Input transition and output load are
the middle point of the Liberty's grid of Y's power tables related to A.

The Liberty: lib/umc__tt_025C_1v80.lib, or the file named by the environment variable
UMC_STA_POWER_LIB (a relative path is taken from the repository's root), read as it is.

OpenSTA (tests/cases/sta_power/power.tcl on xor2_top.v): internal + switching + leakage of
the instance.

Simulation (the independent bench, verify/; nothing of char/): the cell extracted from its
GDS with R+C (verify.extract), A toggled once up and once down at that slew and load with B
held (verify.bench.CellBench.toggle: VPWR+VPB energy of each edge), the DC leakage of the two
vectors of the state (CellBench.dc); power = (energy of A's rise + energy of A's fall) x A's
cycles per second + leakage weighed by A's duty.  Both must agree within verify.tol_power in
each state.

How OpenSTA weighs internal_power groups (OpenSTA 3.1.0 as installed, power/Power.cc upstream):
a group of an output pin related to P weighs density(P) x duty / (the same summed over the
output's groups), where duty is the probability that the output's function is sensitive to P
(its Boolean difference) whenever the function has P; the group's `when` is used only when it
does not -- for xor2 that probability is 1 in every state, so Y's groups related to A cannot
tell B=0 from B=1.  A group of an input pin without related_pin
(Power::findInputInternalPower) adds (rise + fall energy)/2 x density(pin) x the probability
of its `when` (1 without one).  So the Liberty can state both states only in the form
char/liberty.py state_power() writes: one group of Y related to A holding one state's energy
(for xor2_1: positive_unate, B=0) and a group of A's own with `when` naming the other state
(B=1) holding that state's energy difference per edge of A.  A library with two groups of Y
related to A (one per state, with or without `when`) gives one figure, their average, in both
states, and fails here in each state whose energy is not near the average.

The planted faults (copies of the Liberty in tmp_path) change the power related to A: the
`when` of A's own group replaced by its complement (the states swapped), every table of Y's
groups related to A and of A's own group doubled, and the `when` of A's own group removed;
each must move OpenSTA's figure by more than the band and out of it (a fault OpenSTA does not
see leaves its figure where it was, and fails here however far that is from the simulation).
"""
import functools
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "tests" / "cases" / "sta_power"))
import plant_power  # noqa: E402

from umcheck import rules as rules_mod  # noqa: E402
from verify import liberty  # noqa: E402
from verify.bench import CellBench, corner, library_setup  # noqa: E402
from verify.extract import extract  # noqa: E402

RULES = rules_mod.load()
CELL, OUT, REL, SIDE = "umc_xor2_1", "Y", "A", "B"
CORNER = "tt_025C_1v80"
LIB_ENV = "UMC_STA_POWER_LIB"


def _lib_path() -> Path:
    p = Path(os.environ.get(LIB_ENV) or ROOT / "lib" / f"umc__{CORNER}.lib").expanduser()
    return p if p.is_absolute() else ROOT / p


LIB = _lib_path()
CASES = ROOT / "tests" / "cases" / "sta_power"
PERIOD_NS = 10.0          # clock period
ACTIVITY = 0.1            # transitions of A per clock period (OpenSTA's default input activity)
A_DUTY = 0.5              # fraction of the time A is high
STATES = {"B=0": 0, "B=1": 1}
# the output Y follows A when B=0 and is its complement when B=1
Y_RISES_WITH_A = {0: True, 1: False}


@functools.cache
def grid():
    """(slew ns, load pF): the middle point of Y's rise_power table related to A in LIB (a
    library of CORNER: its nominal voltage and temperature are the corner's)."""
    assert LIB.is_file(), f"{LIB}: no such Liberty ({LIB_ENV} names another)"
    lib = liberty.parse(LIB)
    c = corner(CORNER)
    nom = {k: float(lib.attr(k, "nan")) for k in ("nom_voltage", "nom_temperature")}
    assert (nom["nom_voltage"], nom["nom_temperature"]) == (c.vdd, c.temp), f"{LIB}: {nom}, not the corner {CORNER}"
    _, units = library_setup(lib)
    cell = liberty.cells(lib)[CELL]
    tabs = [liberty.table(t, lib) for o, g in liberty.power_groups(cell) if o == OUT and g.attr("related_pin") == REL
            for t in g.groups if t.kind == "rise_power"]
    assert tabs and all(t.index_2 for t in tabs), f"{LIB}: no 2-D rise_power of {CELL} {OUT} from {REL}"
    t = tabs[0]
    assert all((u.index_1, u.index_2) == (t.index_1, t.index_2) for u in tabs), "power tables on different grids"
    i, j = len(t.index_1) // 2, len(t.index_2) // 2
    return t.index_1[i] * units.time / 1e-9, t.index_2[j] * units.cap / 1e-12


# ---- the simulation of the states (one extraction, one ngspice session) ---------------------

@pytest.fixture(scope="module")
def sim(umc_gds, tmp_path_factory):
    """state -> {rise, fall (pJ, VPWR+VPB per edge of A), leak (nW), power (W)}."""
    work = tmp_path_factory.mktemp("sta_power_sim")
    gds = umc_gds.parent / f"{CELL}.gds"
    assert gds.is_file(), f"{gds}: not built"
    net = extract(gds, CELL, work / "pex")
    lib = liberty.parse(LIB)
    thr, _ = library_setup(lib)
    c = corner(CORNER)
    bench = CellBench(CELL, net, c, thr, work / "run", [REL, SIDE], [OUT])
    out = {}
    try:
        for state, b in STATES.items():
            leak = {a: bench.dc({REL: a, SIDE: b}) for a in (0, 1)}
            for a, (_, lv) in leak.items():
                y = lv[OUT]
                ok = y >= RULES["sim.high_min"] if a ^ b else y <= RULES["sim.low_max"]
                assert ok, f"{state} A={a}: Y at {y:.3f} VDD, want {a ^ b}"
            # first guesses of the window after each ramp and of the step; the bench lengthens
            # the window and refines the step by its own counts (verify.settle, steps_per_edge)
            slew, load = grid()
            up, down = bench.toggle(REL, {SIDE: b}, slew, {OUT: load}, 1.0 + 25.0 * load, 2.0)
            for edge, a_rises in ((up, True), (down, False)):
                y = edge.outputs[OUT]
                assert y is not None, f"{state}: Y did not switch when A {'rose' if a_rises else 'fell'}"
                assert y[2] == (a_rises == Y_RISES_WITH_A[b]), f"{state}: Y moved the wrong way"
            leak_nw = (1 - A_DUTY) * leak[0][0] + A_DUTY * leak[1][0]
            cycles = ACTIVITY / (PERIOD_NS * 1e-9) / 2          # rise-fall cycles of A per second
            out[state] = {"rise": up.energy, "fall": down.energy, "leak": leak_nw,
                          "power": (up.energy + down.energy) * 1e-12 * cycles + leak_nw * 1e-9}
    finally:
        bench.close()
    return out


# ---- OpenSTA ------------------------------------------------------------------------------

def sta_power(lib: Path, state: str, run: Path) -> dict:
    """OpenSTA's power of the instance (W: internal, switching, leakage, total) and the
    activities it used, for the Liberty `lib` in `state`."""
    run.mkdir(parents=True, exist_ok=True)
    slew, load = grid()
    values = {"lib": lib.resolve(), "netlist": CASES / "xor2_top.v", "period": f"{PERIOD_NS:g}",
              "activity": f"{ACTIVITY:g}", "a_duty": f"{A_DUTY:g}", "b_duty": STATES[state],
              "slew": f"{slew:.9g}", "load": f"{load:.9g}"}
    script = run / "power.tcl"
    script.write_text("".join(f"set {k} {{{v}}}\n" for k, v in values.items()) + (CASES / "power.tcl").read_text())
    r = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True,
                       cwd=run, stdin=subprocess.DEVNULL)
    text = r.stdout + r.stderr
    (run / "sta.out").write_text(text)
    bad = [s for s in text.splitlines() if re.search(r"warning|error", s, re.I)]
    assert r.returncode == 0 and not bad, f"OpenSTA on {lib.name} ({state}): exit {r.returncode}\n{text[-2000:]}"
    m = re.search(r"^\s*(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+u1\s*$", text, re.M)
    assert m, f"OpenSTA on {lib.name} ({state}): no power line of u1\n{text[-2000:]}"
    res = dict(zip(("internal", "switching", "leakage", "total"), map(float, m.groups())))
    for p in ("A", "B", "Y"):
        a = re.search(rf"^activity {p} (\S+) (\S+)", text, re.M)
        assert a, f"no activity of u1/{p} in\n{text[-2000:]}"
        res[f"density_{p}"], res[f"duty_{p}"] = float(a[1]), float(a[2])
    return res


def check_activities(got: dict, state: str):
    """OpenSTA used the state as stated (its activity printed to 6 digits)."""
    dens = ACTIVITY / (PERIOD_NS * 1e-9)
    assert abs(got["density_A"] - dens) <= 1e-5 * dens, (state, got)
    assert abs(got["density_Y"] - dens) <= 1e-5 * dens, (state, got)
    assert got["density_B"] == 0 and got["duty_B"] == STATES[state], (state, got)
    assert abs(got["duty_A"] - A_DUTY) <= 1e-3, (state, got)


def figures(state: str, got: dict, s: dict) -> str:
    slew, load = grid()
    return (f"{CELL} {state}, A {ACTIVITY:g} per {PERIOD_NS:g} ns clock, slew {slew:g} ns, load {load:g} pF: "
            f"OpenSTA {got['total'] * 1e9:.2f} nW (internal {got['internal'] * 1e9:.2f}, switching "
            f"{got['switching'] * 1e9:.2f}, leakage {got['leakage'] * 1e9:.3f}) vs simulation "
            f"{s['power'] * 1e9:.2f} nW (A rise {s['rise'] * 1e3:.3f} fJ + A fall {s['fall'] * 1e3:.3f} fJ per cycle, "
            f"leakage {s['leak']:.3f} nW): {(got['total'] - s['power']) / s['power']:+.1%}")


def in_band(got: dict, s: dict) -> bool:
    return abs(got["total"] - s["power"]) <= RULES["verify.tol_power"] * abs(s["power"])


@pytest.fixture(scope="module")
def base(tmp_path_factory):
    """OpenSTA on LIB in each state."""
    run = tmp_path_factory.mktemp("sta_power_base")
    return {st: sta_power(LIB, st, run / st.replace("=", "")) for st in STATES}


def form(text: str) -> str:
    """How the Liberty states the power related to A (for the messages)."""
    out = plant_power.output_groups(text, CELL, OUT, REL)
    own = plant_power.own_groups(text, CELL, REL)
    return (f"{LIB}: {len(out)} internal_power groups of {OUT} from {REL} (when "
            f"{[g.attrs(text).get('when', (None,))[0] for g in out]}), {len(own)} of {REL}'s own (when "
            f"{[g.attrs(text).get('when', (None,))[0] for g in own]})")


# ---- the comparison ----------------------------------------------------------------------

@pytest.mark.parametrize("state", STATES)
def test_sta_power_matches_simulation(state, sim, base):
    got = base[state]
    check_activities(got, state)
    assert in_band(got, sim[state]), (f"off by more than {RULES['verify.tol_power']:.0%}: "
                                      + figures(state, got, sim[state]) + "; " + form(LIB.read_text()))


# ---- planted faults: each must move OpenSTA's figure out of the band -------------------------

def planted(text: str, tmp_path: Path) -> Path:
    p = tmp_path / "planted.lib"
    p.write_text(text)
    return p


def assert_caught(fault: str, state: str, base_: dict, got: dict, s: dict):
    tol = RULES["verify.tol_power"]
    check_activities(got, state)
    moved = abs(got["total"] - base_["total"])
    assert moved > tol * abs(s["power"]), (
        f"{fault}: OpenSTA's figure moved by {moved * 1e9:.2f} nW, not more than the band "
        f"({tol:.0%} of the simulation): {LIB.name} {base_['total'] * 1e9:.2f} nW, copy " + figures(state, got, s))
    assert not in_band(got, s), f"{fault}: still within {tol:.0%}: " + figures(state, got, s)


@pytest.mark.parametrize("state", STATES)
def test_fault_states_swapped(state, sim, base, tmp_path):
    """The `when` of A's own internal_power group replaced by its complement: A's energy
    difference is added in the state it is not for and left out of the state it is for."""
    text = plant_power.complement_when(LIB.read_text(), CELL, REL)
    got = sta_power(planted(text, tmp_path), state, tmp_path)
    assert_caught(f"`when` of {REL}'s own power complemented", state, base[state], got, sim[state])


@pytest.mark.parametrize("state", STATES)
def test_fault_tables_doubled(state, sim, base, tmp_path):
    """Every rise_power and fall_power value of Y's groups related to A and of A's own group x 2."""
    text = plant_power.scale_power(LIB.read_text(), CELL, OUT, REL, 2.0)
    got = sta_power(planted(text, tmp_path), state, tmp_path)
    assert_caught(f"{OUT}<-{REL} and {REL}'s own rise_power and fall_power x 2", state, base[state], got, sim[state])


def test_fault_when_removed(sim, base, tmp_path):
    """The `when` of A's own internal_power group removed: OpenSTA then adds its energy
    difference in every state.  In a state where the `when` holds (for xor2_1, `when` "(B)":
    B=1) OpenSTA adds the group in full already, so removing the `when` cannot move its figure
    there; the fault is judged in each state where the `when` does not hold (for xor2_1: B=0),
    taken from the Liberty's `when`, and there must be one."""
    text = LIB.read_text()
    when = liberty.expr(plant_power.state_when(text, CELL, REL))
    off = [st for st, b in STATES.items() if not when.eval({SIDE: b})]
    assert off, f"`when` {when.text!r} of {CELL}/{REL}'s own power holds in every state ({', '.join(STATES)})"
    lib = planted(plant_power.drop_when(text, CELL, REL), tmp_path)
    for st in off:
        got = sta_power(lib, st, tmp_path / st.replace("=", ""))
        assert_caught(f"`when` of {REL}'s own power removed", st, base[st], got, sim[st])
