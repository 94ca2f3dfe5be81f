"""verify/dynamic.py, the independent bench of the clocked cell umc_pdl_and8 at tt_025C_1v80:
every entry type of its Liberty compared, the entries the characterizer got right agree, and
planted faults fail.

Measured once (module fixture, ~130 CPU-s), then
every planted fault is judged by compare_cell() on a copy of the Liberty (measure_cell() with the
first results as cache: only stimuli that the copy asks for and the first run did not make are
simulated -- the setup/hold brackets of the swapped values) or on a copy of the measurements (the
bench's own checks: side_vectors).
"""
import copy
import re
import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "tests" / "cases" / "verify"))
import plant_lib  # noqa: E402

from umcheck import rules as rules_mod  # noqa: E402
from umcheck.errors import InputError  # noqa: E402
from verify import dynamic, liberty  # noqa: E402
from verify.bench import corner as corner_of  # noqa: E402
from verify.extract import extract  # noqa: E402

CELL = "umc_pdl_and8"
TT = "tt_025C_1v80"
LIB = ROOT / "lib" / f"umc__{TT}.lib"
TEXT = LIB.read_text()
R = rules_mod.load()
DATA = [f"A{i}" for i in range(8)]
ENTRIES = ("timing_type", "side_vectors", "cell_fall", "fall_transition", "cell_rise", "rise_transition",
           "timing_sense", "clock_power", "fall_power", "rise_power", "capacitance", "rise_capacitance",
           "fall_capacitance", "setup", "hold", "leakage_power", "cell_leakage_power", "function",
           "max_capacitance")


@pytest.fixture(scope="module")
def bench(umc_gds, tmp_path_factory):
    """check_cell() on the extracted cell at tt, once; its measurements kept for the planted
    faults (measure_cell() wrapped to keep what it returns)."""
    work = tmp_path_factory.mktemp("verify_dynamic")
    net = extract(umc_gds.parent / f"{CELL}.gds", CELL, work / "pex")
    lib = liberty.parse(LIB)
    cell = liberty.cells(lib)[CELL]
    c = corner_of(TT)
    kept, measure = {}, dynamic.measure_cell

    def keep(*a, **k):
        kept["res"] = measure(*a, **k)
        return kept["res"]
    dynamic.measure_cell = keep
    try:
        checks = dynamic.check_cell(lib, cell, net, c, work / "run", R)
    finally:
        dynamic.measure_cell = measure
    return {"work": work, "net": net, "corner": c, "res": kept["res"], "checks": checks}


def judge(bench, text, tag):
    """(results, Checks) of a Liberty text, the fixture's measurements reused."""
    lib = liberty.parse_text(text, f"{tag}.lib")
    cell = liberty.cells(lib)[CELL]
    res = dynamic.measure_cell(lib, cell, bench["net"], bench["corner"], bench["work"] / f"run_{tag}", R,
                               cache=bench["res"], log=lambda s: None)
    return res, dynamic.compare_cell(lib, cell, res, bench["corner"], R)


def pick(checks, **kv):
    got = [c for c in checks if all(getattr(c, k) == v for k, v in kv.items())]
    assert got, f"no check with {kv}"
    return got


def lines(cs):
    return "\n".join(c.line() for c in cs)


# ---- coverage --------------------------------------------------------------------------------

def test_every_entry_type_compared(bench):
    got = {c.entry for c in bench["checks"]}
    assert set(ENTRIES) <= got, set(ENTRIES) - got
    assert all(c.cell == CELL and c.corner == TT for c in bench["checks"])
    assert not [c for c in bench["checks"] if "not covered" in c.note or "not measured" in c.note], \
        lines(c for c in bench["checks"] if "not covered" in c.note or "not measured" in c.note)


def test_every_y_table_compared_at_its_points(bench):
    lib = liberty.parse(LIB)
    cell = liberty.cells(lib)[CELL]
    n = 0
    for pin, g in liberty.timing_groups(cell):
        if pin != "Y":
            continue
        rel, tt = g.attr("related_pin"), g.attr("timing_type")
        sense = tt if tt != "combinational" else g.attr("timing_sense")
        for t in g.groups:
            pts = {c.point for c in pick(bench["checks"], entry=t.kind, pin="Y", related=rel, sense=sense)}
            assert pts == {"1,1", "3,3", "5,5", "3,6"}, (rel, tt, t.kind, pts)
            n += 1
        kind = "timing_type" if rel in ("CLK", "CLKB") else "timing_sense"
        assert all(c.ok for c in pick(bench["checks"], entry=kind, pin="Y", related=rel, sense=sense)), rel
    assert n == 4 * 2 + 8 * 2
    for rel in ["CLK"] + DATA:
        for k in (("rise_power", "fall_power") if rel == "CLK" else ("fall_power",)):
            pts = {c.point for c in pick(bench["checks"], entry=k, pin="Y", related=rel)}
            assert pts == {"1,1", "3,3", "5,5", "3,6"}, (rel, k)
    for k in ("rise_power", "fall_power"):
        assert {c.point for c in pick(bench["checks"], entry="clock_power", pin="CLK", sense=k)} == \
            {"0", "1", "3", "5", "6"}


def test_every_constraint_group_compared(bench):
    for pin in DATA:
        for rel, edge in (("CLK", "rising"), ("CLKB", "falling")):
            for kind in ("setup", "hold"):
                tt = f"{kind}_{edge}"
                cs = pick(bench["checks"], entry=kind, pin=pin, related=rel, sense=tt)
                assert sorted(c.point for c in cs) == [f"{i},{j}" for i in range(3) for j in range(3)]
                assert all(c.ok for c in pick(bench["checks"], entry="timing_type", pin=pin, related=rel, sense=tt))


def test_every_leakage_state_compared(bench):
    lib = liberty.parse(LIB)
    whens = [w for w, _, _ in liberty.leakage_groups(liberty.cells(lib)[CELL])]
    assert len(whens) == 3
    for w in whens:
        (c,) = pick(bench["checks"], entry="leakage_power", sense=w)
        assert c.bench is not None and c.bench > 0, c.line()
    assert len(pick(bench["checks"], entry="cell_leakage_power")) == 1


# ---- agreement where the characterizer is right ----------------------------------------------

def test_clock_arcs_agree(bench):
    """Every clock-arc entry is the worst over the vectors (the precharge edge's is all inputs
    low, the evaluate edge's one input low), and the bench's own side-vector checks pass at the
    full point: every vector makes a clean Y fall at the evaluate edge with the legal stimulus
    (the low inputs reach 0 V as the clock ramps start), and the a-priori vectors of the other
    points cover its worst."""
    cs = [c for c in bench["checks"] if c.pin == "Y" and c.related in ("CLK", "CLKB")
          and c.entry in ("cell_fall", "fall_transition", "cell_rise", "rise_transition")]
    assert len(cs) == 2 * 4 * 4
    assert all(c.ok for c in cs), lines(c for c in cs if not c.ok)
    sv = pick(bench["checks"], entry="side_vectors")
    assert len(sv) == 1 + 6 and all(c.ok for c in sv), lines(sv)
    assert {c.point for c in sv} == {"middle"}
    (c,) = pick(bench["checks"], entry="cell_rise", related="CLK", point="3,3")
    assert "A0+A1+A2+A3+A4+A5+A6+A7 low" in c.note, c.line()


def test_data_arcs_agree(bench):
    cs = [c for c in bench["checks"] if c.pin == "Y" and c.related in DATA]
    assert len([c for c in cs if c.entry in ("cell_fall", "fall_transition")]) == 8 * 2 * 4
    assert all(c.ok for c in cs), lines(c for c in cs if not c.ok)
    assert not [c for c in cs if c.entry in ("cell_rise", "rise_transition", "rise_power")]


def test_pin_capacitance_agrees(bench):
    for pin in ["CLK", "CLKB"] + DATA:
        for e in ("capacitance", "rise_capacitance", "fall_capacitance"):
            (c,) = pick(bench["checks"], entry=e, pin=pin)
            assert c.ok, c.line()


def test_constraints_agree(bench):
    cs = pick(bench["checks"], entry="setup") + pick(bench["checks"], entry="hold")
    assert len(cs) == 8 * 2 * 2 * 9
    assert all(c.ok for c in cs), lines(c for c in cs if not c.ok)
    # the interior point holds the worst pin: its value against every pin's own boundary
    (c,) = pick(bench["checks"], entry="setup", pin="A3", related="CLK", point="1,1")
    assert "max over 8 pins" in c.note and abs(c.bench - c.liberty) <= 2e-3, c.line()
    search = bench["res"]["cons"][[k for k in bench["res"]["cons"] if k.startswith("setup|")
                                   and "search" in bench["res"]["cons"][k]][0]]["search"]
    assert sorted(search) == DATA and all(v is not None for v, why in search.values())


def test_power_agrees(bench):
    cs = [c for c in bench["checks"] if c.entry in ("rise_power", "fall_power", "clock_power")]
    assert len(cs) == 2 * 4 + 8 * 4 + 2 * 5
    assert all(c.ok for c in cs), lines(c for c in cs if not c.ok)


def test_max_capacitance_agrees(bench):
    (c,) = pick(bench["checks"], entry="max_capacitance", pin="Y")
    assert c.ok and c.liberty == R["char.max_transition"], c.line()


def test_function_and_leakage_judged_by_the_bench(bench):
    """The function and leakage comparisons on copies of the Liberty: Y's evaluate function
    passes, a wrong one and none fail; a leakage state set to the bench's settled value passes,
    at twice that it fails (whatever lib/ holds today: its rows are in reports/unmet.md)."""
    c0 = TEXT.index(f'cell ("{CELL}")')
    y = TEXT.index('pin ("Y")', c0)
    end = TEXT.index("timing () {", y)
    body = re.sub(r'\n\s*function : "[^"]*";', "", TEXT[y:end])
    d = body.index('direction : "output";') + len('direction : "output";')

    def with_function(f):
        return TEXT[:y] + body[:d] + (f'\n            function : "{f}";' if f else "") + body[d:] + TEXT[end:]
    (fn,) = pick(bench["checks"], entry="function")
    # Y at the end of evaluate of every cycle: 255 vectors and the quiet one at the full point,
    # at least the 21 a-priori vectors and the quiet one at the other three
    assert fn.ok and fn.bench >= 256 + 3 * 22 and "Y = (A0&A1&A2&A3&A4&A5&A6&A7)" in fn.where, fn.line()
    for f, ok in (("(A0&A1&A2&A3&A4&A5&A6&A7)", True), ("(A0|A1)", False), ("(A0&A1&A2&A3&A4&A5&A6)", False),
                  ("", False)):
        _, got = judge(bench, with_function(f), f"fn{len(f)}")
        (c,) = pick(got, entry="function")
        assert c.ok == ok, (f, c.line())
    w = "!A0&A1&A2&A3&A4&A5&A6&A7&CLK&!CLKB"
    (lk,) = pick(bench["checks"], entry="leakage_power", sense=w)
    assert lk.bench > 0 and "settled" in lk.note, lk.line()
    for factor, ok in ((1.0, True), (2.0, False)):
        text = plant_lib.scale_leakage(TEXT, CELL, w, factor * lk.bench / lk.liberty)
        _, got = judge(bench, text, f"leak{factor:g}")
        (c,) = pick(got, entry="leakage_power", sense=w)
        assert c.ok == ok, c.line()


# ---- planted faults ------------------------------------------------------------------------------

def _pwl_at(pts, t):
    for (t0, v0), (t1, v1) in zip(pts, pts[1:]):
        if t0 <= t <= t1:
            return v0 if t1 == t0 else v0 + (v1 - v0) * (t - t0) / (t1 - t0)
    return pts[-1][1]


def test_clock_arc_stimulus_is_the_legal_one():
    """The clock-arc cycle's waveforms (no simulation), as docs/dynamic_liberty.md defines them:
    every input high through precharge; the low inputs fall with the table's smallest slew and
    reach 0 V exactly as the clock ramps start, then rise crossing 50 % at the precharge
    instant; the other inputs stay high; CLK and CLKB cross 50 % together."""
    lib = liberty.parse_text(TEXT, "tt.lib")
    plan = dynamic.Plan(lib, liberty.cells(lib)[CELL], corner_of(TT), R)
    V = corner_of(TT).vdd
    x = plan.clk(plan.slews[3], plan.loads[3], ("A2", "A5"))
    w = x.layout(x.lead())
    ev0, te, tp = x.ev0, x.te, x.tp
    assert _pwl_at(w["CLK"], ev0) == 0 and _pwl_at(w["CLKB"], ev0) == V
    assert abs(_pwl_at(w["CLK"], te) - V / 2) < 1e-9 and abs(_pwl_at(w["CLKB"], te) - V / 2) < 1e-9
    for pin in ("A2", "A5"):
        ramp = plan.thr.ramp(min(plan.slews), False)
        assert _pwl_at(w[pin], ev0 - ramp - 1e-15) == V and abs(_pwl_at(w[pin], ev0)) < 1e-9
        assert abs(_pwl_at(w[pin], ev0 - ramp / 2) - V / 2) < 1e-6
        assert _pwl_at(w[pin], (ev0 + tp) / 2) == 0 and abs(_pwl_at(w[pin], tp) - V / 2) < 1e-6
    for pin in set(DATA) - {"A2", "A5"}:
        assert {v for t, v in w[pin]} == {V}


def _full(bench):
    lib = liberty.parse(LIB)
    plan = dynamic.Plan(lib, liberty.cells(lib)[CELL], bench["corner"], R)
    return lib, plan, [(s, c, role) for s, c, role in plan.clock_points() if role]


def test_side_vectors_catch_a_vector_the_other_points_miss(bench):
    """Planted in a copy of the measurements: at the full point a vector that the other points
    would not simulate is made the slowest evaluate edge (its delay 1.2 x the worst): the
    side-vector check of cell_fall fails and names it (and so does the Liberty's cell_fall
    there); one vector without a Y fall at the evaluate edge fails the clean-fall check."""
    lib, plan, full = _full(bench)
    assert len(full) == 1
    cell = liberty.cells(lib)[CELL]
    for s, c, role in full:
        res = copy.deepcopy(bench["res"])
        items = res["items"]

        def get(it):
            return items.get(it.key)
        side = plan.side_set(get, leave_out=(s, c))
        v = ("A1", "A4", "A6")
        assert v not in side and len(side) >= 21
        worst = max(items[plan.clk(s, c, u).key]["ev"]["delay"] for u in plan.every_vector())
        items[plan.clk(s, c, v).key]["ev"]["delay"] = 1.2 * worst
        got = dynamic.compare_cell(lib, cell, res, bench["corner"], R)
        (sv,) = [x for x in pick(got, entry="side_vectors", sense="cell_fall", point=role)]
        assert not sv.ok and "A1+A4+A6" in sv.note, sv.line()
        others = [x for x in pick(got, entry="side_vectors", point=role) if x.sense != "cell_fall"]
        assert all(x.ok for x in others), lines(others)
        res = copy.deepcopy(bench["res"])
        x = res["items"][plan.clk(s, c, v).key]
        x["ev"], x["y_pre"] = None, 0.2
        got = dynamic.compare_cell(lib, cell, res, bench["corner"], R)
        (sv,) = [x for x in pick(got, entry="side_vectors", point=role) if "every vector" in x.where]
        assert not sv.ok and "3 low: 1 of 56" in sv.note, sv.line()


def test_other_points_carry_every_vector_that_can_be_worst(bench):
    """At the points not simulated in full the bench has the a-priori vectors (each input low
    alone; the first and the last k inputs low) and each full point's worst, and takes their
    worst: the precharge edge's is every input low.  Planted: cell_rise at such a point set to
    the worst of the one-low vectors (the one-low worst taken for the worst over the vectors)
    fails there."""
    lib, plan, full = _full(bench)
    items = bench["res"]["items"]
    g = [g for p, g in liberty.timing_groups(liberty.cells(lib)[CELL])
         if p == "Y" and g.attr("related_pin") == "CLK" and g.attr("timing_type") == "falling_edge"][0]
    t = liberty.table(g.sub("cell_rise")[0], lib)
    s, c = t.index_1[1] * plan.units.time, t.index_2[1] * plan.units.cap
    assert (s, c) not in [(a, b) for a, b, _ in full]
    have = {k.split("|")[3] for k in items if k.startswith(f"clk|{dynamic.sci(s)}|{dynamic.sci(c)}|")}
    allv = "A0.A1.A2.A3.A4.A5.A6.A7"
    assert {".".join(v) for v in plan.a_priori()} <= have and allv in have and len(plan.a_priori()) == 21
    one = max(items[plan.clk(s, c, (p,)).key]["pr"]["delay"] for p in DATA) / plan.units.time
    (ok,) = pick(bench["checks"], entry="cell_rise", related="CLK", point="1,1")
    assert ok.ok and "A0+A1+A2+A3+A4+A5+A6+A7 low" in ok.note and ok.bench > 1.06 * one, ok.line()
    text = plant_lib.set_entry(TEXT, CELL, "Y", "CLK", "cell_rise", 1, 1, one, sense="falling_edge")
    _, got = judge(bench, text, "onelow")
    (c1,) = pick(got, entry="cell_rise", related="CLK", point="1,1")
    assert not c1.ok, c1.line()


def test_pin_capacitance_is_each_pins_own(bench):
    """Planted: A0 carrying A7's capacitance (the characterizer once simulated two data pins and
    gave every pin the larger) fails; A3's doubled fails; the other pins still agree."""
    cap = {p: pick(bench["checks"], entry="capacitance", pin=p)[0].liberty for p in DATA}
    assert cap["A7"] > 1.05 * cap["A0"], cap
    for pin, factor in (("A0", cap["A7"] / cap["A0"]), ("A3", 2.0)):
        _, got = judge(bench, plant_lib.scale_pin_cap(TEXT, CELL, pin, factor), f"cap{pin}")
        bad = [c for c in got if c.entry in ("capacitance", "rise_capacitance", "fall_capacitance") and not c.ok]
        assert bad and {c.pin for c in bad} == {pin}, lines(bad)


def test_setup_and_hold_swapped(bench):
    where = dict(pin="A0", related="CLK")
    before = pick(bench["checks"], entry="setup", **where) + pick(bench["checks"], entry="hold", **where)
    assert all(c.ok for c in before)
    res, got = judge(bench, plant_lib.swap_setup_hold(TEXT, CELL, "A0", "CLK"), "swap")
    after = pick(got, entry="setup", **where) + pick(got, entry="hold", **where)
    assert len(after) == 18 and not any(c.ok for c in after), lines(c for c in after if c.ok)
    # the interior point: the bench's max over the pins against the swapped value
    (c,) = pick(got, entry="setup", point="1,1", **where)
    assert c.bench is not None and abs(c.bench - c.liberty) > 0.3, c.line()
    # the other groups still agree, and only constraint stimuli were added
    others = [c for c in got if c.entry in ("setup", "hold") and (c.pin, c.related) != ("A0", "CLK")]
    assert all(c.ok for c in others)
    new = set(res["items"]) - set(bench["res"]["items"])
    assert new and all(k.startswith("cons|") for k in new)


def test_clock_arc_fall_power_doubled(bench):
    before = pick(bench["checks"], entry="fall_power", pin="Y", related="CLK")
    assert all(c.ok for c in before)
    res, got = judge(bench, plant_lib.scale_power(TEXT, CELL, "Y", "CLK", "fall_power", 2.0), "power")
    assert set(res["items"]) == set(bench["res"]["items"])       # nothing simulated again
    after = pick(got, entry="fall_power", pin="Y", related="CLK")
    assert len(after) == 4 and not any(c.ok for c in after), lines(after)
    assert all(c.ok for c in pick(got, entry="rise_power", pin="Y", related="CLK"))


def test_data_arc_fall_power_is_each_pins_own(bench):
    """Each data pin's A->Y energy against its own stimulus: A3's doubled fails at every point,
    the other pins' groups still agree."""
    res, got = judge(bench, plant_lib.scale_power(TEXT, CELL, "Y", "A3", "fall_power", 2.0), "a3power")
    assert set(res["items"]) == set(bench["res"]["items"])
    after = pick(got, entry="fall_power", pin="Y", related="A3")
    assert len(after) == 4 and not any(c.ok for c in after), lines(after)
    others = [c for c in got if c.entry == "fall_power" and c.related in set(DATA) - {"A3"}]
    assert len(others) == 7 * 4 and all(c.ok for c in others), lines(c for c in others if not c.ok)


def test_clock_arc_cell_fall_halved(bench):
    text = TEXT
    lib = liberty.parse(LIB)
    g = [g for p, g in liberty.timing_groups(liberty.cells(lib)[CELL])
         if p == "Y" and g.attr("related_pin") == "CLK" and g.attr("timing_type") == "rising_edge"][0]
    t = liberty.table(g.sub("cell_fall")[0], lib)
    for i, j in ((1, 1), (3, 3), (5, 5), (3, 6)):
        text = plant_lib.set_entry(text, CELL, "Y", "CLK", "cell_fall", i, j, t.at(i, j) / 2, sense="rising_edge")
    where = dict(entry="cell_fall", pin="Y", related="CLK", sense="rising_edge")
    assert all(c.ok for c in pick(bench["checks"], **where))
    _, got = judge(bench, text, "cellfall")
    after = pick(got, **where)
    assert len(after) == 4 and not any(c.ok for c in after), lines(after)
    assert all(c.ok for c in pick(got, entry="cell_fall", related="CLKB", sense="falling_edge"))


def test_groups_the_bench_does_not_check_fail(bench):
    """A min_pulse_width, a recovery group and an internal_power with `when` are reported as
    failing Checks (not checked / not covered), never passed over."""
    c0 = TEXT.index(f'cell ("{CELL}")')
    head, text = TEXT[:c0], TEXT[c0:]
    text = text.replace('''            clock : true;
            internal_power () {''', '''            clock : true;
            min_pulse_width_high : 0.1;
            internal_power () {''', 1)
    at = text.index("timing () {", text.index('pin ("A1")'))
    text = text[:at] + '''timing () {
                related_pin : "CLK";
                timing_type : "recovery_rising";
                rise_constraint ("umc_constraint") {
                    values("0, 0, 0", "0, 0, 0", "0, 0, 0");
                }
            }
            ''' + text[at:]
    at = text.index('related_pin : "A7";\n                fall_power')
    text = head + text[:at] + 'when : "A0";\n                ' + text[at:]
    _, got = judge(bench, text, "extra")
    (mpw,) = pick(got, entry="min_pulse_width", pin="CLK")
    assert not mpw.ok and "not checked" in mpw.note
    rec = pick(got, pin="A1", related="CLK", sense="recovery_rising")
    assert rec and not any(c.ok for c in rec) and "not covered" in rec[0].note
    pw = pick(got, entry="fall_power", pin="Y", related="A7")
    assert pw and not any(c.ok for c in pw) and "not covered" in pw[0].note


def test_check_cell_is_measure_then_compare(bench):
    """compare_cell() on the kept measurements gives check_cell()'s Checks, without simulating."""
    lib = liberty.parse(LIB)
    got = dynamic.compare_cell(lib, liberty.cells(lib)[CELL], bench["res"], bench["corner"], R)
    assert [c.line() for c in got] == [c.line() for c in bench["checks"]]
    res, again = judge(bench, TEXT, "same")
    assert res["items"] == bench["res"]["items"] and [c.line() for c in again] == [c.line() for c in got]


# ---- bad input -----------------------------------------------------------------------------------

def test_bad_when_names_file_and_line(bench):
    text = TEXT.replace('when : "!A0&A1&A2&A3&A4&A5&A6&A7&CLK&!CLKB";', 'when : "!A0&&A1";', 1)
    line = text[:text.index('when : "!A0&&A1"')].count("\n") + 1
    lib = liberty.parse_text(text, "bad.lib")
    with pytest.raises(InputError) as e:
        dynamic.compare_cell(lib, liberty.cells(lib)[CELL], bench["res"], bench["corner"], R)
    assert str(e.value).startswith(f"bad.lib:{line}: ")


def test_clocked_cell_without_clock_pair_names_the_cell():
    text = TEXT.replace('''            clock : true;
        }
        pin ("Y") {''', '''        }
        pin ("Y") {''', 1)
    lib = liberty.parse_text(text, "noclk.lib")
    cell = liberty.cells(lib)[CELL]
    with pytest.raises(InputError) as e:
        dynamic.compare_cell(lib, cell, {}, corner_of(TT), R)
    assert str(e.value).startswith(f"noclk.lib:{cell.line}: ") and "CLKB" in str(e.value)
