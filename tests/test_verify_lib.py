"""The independent re-simulation of lib/ (verify/, no code shared with char/): every entry
type of every cell at tt, ss and ff against its own extraction, decks, stimulus and
measurements.  Each entry type is a figure (entries that disagree: 0; a shortfall would have to
be a row of reports/unmet.md), and each planted fault makes the same comparison fail on a copy
of the Liberty."""
import os
import sys
from pathlib import Path

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "tests" / "cases" / "verify"))
sys.path.insert(0, str(ROOT / "tests" / "cases" / "sta_power"))
import plant_lib  # noqa: E402
import plant_power  # noqa: E402

from umcheck import rules as rules_mod  # noqa: E402
from umcheck.unmet import judge  # noqa: E402
from verify import datasheets, liberty, static  # noqa: E402
from verify import run as vrun  # noqa: E402
from verify.bench import library_setup  # noqa: E402
from verify.coverage import entries  # noqa: E402

RULES = rules_mod.load()
CORNERS = vrun.CORNERS
TT = CORNERS[0]
WHERE = "tests/test_verify_lib.py"
REPORT = ROOT / "build" / "verify" / "report"
# every entry type the bench compares; each is a figure (entries that disagree: target 0)
ENTRY_TYPES = ("area", "function", "timing_sense", "timing_type", "side_vectors", "cell_rise", "cell_fall",
               "rise_transition", "fall_transition", "rise_power", "fall_power", "clock_power", "input_power",
               "leakage_power", "cell_leakage_power", "capacitance", "rise_capacitance",
               "fall_capacitance", "max_capacitance", "setup", "hold", "min_pulse_width", "coverage")


def lib_path(corner):
    return ROOT / "lib" / f"umc__{corner}.lib"


@pytest.fixture(scope="module")
def bench(umc_gds, tmp_path_factory):
    """The bench on lib/ at the three corners, in a fresh folder (no stored measurement)."""
    work = tmp_path_factory.mktemp("verify")
    checks, cpu = vrun.run({c: lib_path(c) for c in CORNERS}, umc_gds.parent, work,
                           len(os.sched_getaffinity(0)))
    vrun.write(REPORT, checks)
    return {"work": work, "gds": umc_gds.parent, "checks": checks, "cpu": cpu}


def rerun(bench, text: str, cell: str, tmp_path: Path):
    """The comparison of one cell at tt on a Liberty text (the stored measurements reused)."""
    p = tmp_path / "planted.lib"
    p.write_text(text)
    return vrun.run({TT: p}, bench["gds"], bench["work"], 2, cells=[cell], log=lambda s: None)[0]


def pick(checks, **kv):
    got = [c for c in checks if all(getattr(c, k) == v for k, v in kv.items())]
    assert got, f"no check with {kv}"
    return got


# ---- coverage and the figures ------------------------------------------------------------------

def test_every_entry_of_every_cell_at_three_corners(bench):
    checks = bench["checks"]
    for corner in CORNERS:
        lib = liberty.parse(lib_path(corner))
        for name, cell in liberty.cells(lib).items():
            mine = [c for c in checks if c.corner == corner and c.cell == name]
            assert mine, f"{corner} {name}: not compared"
            types = {e[0] for e in entries(lib, cell)}
            assert types <= {c.entry for c in mine}, (corner, name, types - {c.entry for c in mine})
    missing = [c.line() for c in checks if c.entry == "coverage"]
    assert missing == [], "\n".join(missing[:20])
    # the dynamic cell's clock arcs, constraints and clock power were among them
    dyn = [c for c in checks if c.cell == "umc_pdl_and8" and c.corner == TT]
    assert {"timing_type", "setup", "hold", "clock_power", "leakage_power"} <= {c.entry for c in dyn}


@pytest.mark.parametrize("entry", ENTRY_TYPES)
def test_entry_type_against_the_unmet_list(bench, entry):
    """One figure per entry type: Liberty entries of that type the bench disagrees with (0)."""
    bad = [c for c in bench["checks"] if c.entry == entry and not c.ok]
    per = {}
    for c in bad:
        per.setdefault(c.corner.split("_")[0], set()).add(c.cell)
    detail = "; ".join(f"{k}: {', '.join(sorted(v))}" for k, v in sorted(per.items()))
    judge(f"indep.{entry}", f"{entry} entries of lib/ off the independent bench", len(bad), "<=", 0,
          "entries", WHERE, detail)


def test_datasheet_figures(bench):
    """Every Liberty figure printed in docs/datasheets/ against the bench's Check of its entry."""
    got = datasheets.check_datasheets(bench["checks"], ROOT / "docs" / "datasheets",
                                   {c: lib_path(c) for c in CORNERS})
    assert len(got) > 300
    bad = [c for c in got if not c.ok]
    cells = sorted({c.cell for c in bad})
    judge("indep.datasheet", "datasheet figures off the independent bench", len(bad), "<=", 0, "figures",
          WHERE, ", ".join(cells))


def test_bench_cpu(bench):
    """The bench's CPU time (every job, ngspice and Magic included) for the three corners."""
    judge("indep.cpu", "CPU of the independent bench, three corners (CPU-s)", round(bench["cpu"], 1), "<=",
          RULES["figure.verify_cpu"], "s", WHERE, f"{len(bench['checks'])} entries")


def test_agrees_where_the_characterizer_is_known_right(bench):
    """Timing and pin capacitance of the simple cells agree at every corner (they did with the
    issue's own independent bench): the bench is not just failing everything."""
    for corner in CORNERS:
        for name in ("umc_inv_1", "umc_nand2_1", "umc_buf_2", "umc_xor2_1"):
            for e in ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "capacitance"):
                cs = pick(bench["checks"], cell=name, entry=e, corner=corner)
                assert all(c.ok for c in cs), [c.line() for c in cs if not c.ok]


# ---- planted faults: each must fail ----------------------------------------------------------

def test_cell_rise_swapped_with_cell_fall(bench, tmp_path):
    where = dict(cell="umc_nand2_1", entry="cell_rise", pin="Y", related="A", corner=TT)
    assert all(c.ok for c in pick(bench["checks"], **where))
    text = plant_lib.swap_rise_fall(lib_path(TT).read_text(), "umc_nand2_1", "Y", "A")
    got = pick(rerun(bench, text, "umc_nand2_1", tmp_path), **where)
    assert not any(c.ok for c in got), [c.line() for c in got]


def test_timing_sense_flipped(bench, tmp_path):
    text = plant_lib.flip_sense(lib_path(TT).read_text(), "umc_inv_1", "Y", "A")
    got = rerun(bench, text, "umc_inv_1", tmp_path)
    sense = pick(got, entry="timing_sense", related="A")
    assert any(not c.ok and c.sense == "positive_unate" for c in sense), [c.line() for c in sense]
    # and the arc the circuit has (negative) is reported without a group
    assert any(not c.ok and c.sense == "negative_unate" for c in sense)


def test_pin_capacitance_halved(bench, tmp_path):
    where = dict(cell="umc_nand2_1", pin="A", corner=TT)
    assert all(c.ok for c in pick(bench["checks"], entry="capacitance", **where))
    text = plant_lib.scale_pin_cap(lib_path(TT).read_text(), "umc_nand2_1", "A", 0.5)
    got = rerun(bench, text, "umc_nand2_1", tmp_path)
    for e in ("capacitance", "rise_capacitance", "fall_capacitance"):
        assert not any(c.ok for c in pick(got, entry=e, **where)), e


def test_leakage_state_doubled(bench, tmp_path):
    where = dict(cell="umc_clkinv_pair", entry="leakage_power", sense="!A", corner=TT)
    assert all(c.ok for c in pick(bench["checks"], **where))
    text = plant_lib.scale_leakage(lib_path(TT).read_text(), "umc_clkinv_pair", "!A", 2.0)
    got = pick(rerun(bench, text, "umc_clkinv_pair", tmp_path), **where)
    assert not any(c.ok for c in got), [c.line() for c in got]


def test_internal_power_table_doubled(bench, tmp_path):
    where = dict(cell="umc_inv_1", entry="rise_power", pin="Y", related="A", corner=TT)
    assert all(c.ok for c in pick(bench["checks"], **where))
    text = plant_lib.scale_power(lib_path(TT).read_text(), "umc_inv_1", "Y", "A", "rise_power", 2.0)
    got = pick(rerun(bench, text, "umc_inv_1", tmp_path), **where)
    assert not any(c.ok for c in got), [c.line() for c in got]


def test_setup_and_hold_swapped(bench, tmp_path):
    where = dict(cell="umc_pdl_and8", pin="A0", related="CLK", corner=TT)
    before = pick(bench["checks"], entry="setup", **where) + pick(bench["checks"], entry="hold", **where)
    text = plant_lib.swap_setup_hold(lib_path(TT).read_text(), "umc_pdl_and8", "A0", "CLK")
    got = rerun(bench, text, "umc_pdl_and8", tmp_path)
    after = pick(got, entry="setup", **where) + pick(got, entry="hold", **where)
    assert sum(not c.ok for c in after) > sum(not c.ok for c in before), [c.line() for c in after]
    assert any(c.ok for c in before)
    assert not any(c.ok for c in after), [c.line() for c in after]


def test_par4_worst_side_vector_replaced_by_its_fastest(bench, tmp_path):
    """An entry of umc_par4 that holds its worst side vector today is set to the value of its
    fastest: the bench, which takes the worst over every sensitizing vector, rejects it."""
    import json
    lib = liberty.parse(lib_path(TT))
    cell = liberty.cells(lib)["umc_par4"]
    res = json.loads((bench["work"] / "results" / TT / "umc_par4.json").read_text())["results"]
    tol = RULES["verify.tol_delay"]
    for c in pick(bench["checks"], cell="umc_par4", entry="cell_rise", corner=TT) + \
            pick(bench["checks"], cell="umc_par4", entry="cell_fall", corner=TT):
        i, j = map(int, c.point.split(","))
        vals = static.vector_values(lib, cell, res, RULES, c.pin, c.related, c.sense, c.entry, i, j)
        if c.ok and min(vals.values()) < (1 - 2 * tol) * max(vals.values()):
            break
    else:
        pytest.fail("no entry of umc_par4 both right today and with a fastest vector 2 x tol faster")
    fastest = min(vals.values()) * 1e-9 / library_setup(lib)[1].time      # in the Liberty's time unit
    text = plant_lib.set_entry(lib_path(TT).read_text(), "umc_par4", c.pin, c.related, c.entry, i, j, fastest,
                               sense=c.sense)
    got = [x for x in rerun(bench, text, "umc_par4", tmp_path)
           if (x.entry, x.pin, x.related, x.sense, x.point) == (c.entry, c.pin, c.related, c.sense, c.point)]
    assert len(got) == 1 and not got[0].ok, [x.line() for x in got]


def test_tie_cell_max_capacitance(bench, tmp_path):
    """A tie cell's max_capacitance is judged by the transition with which it pulls its output
    back after the output is held at the other rail: a value where that is the library's
    max_transition passes, twice it fails; lib/'s own value passes."""
    got = pick(bench["checks"], cell="umc_conb_1", entry="max_capacitance", corner=TT)
    assert len(got) == 2 and all(c.ok for c in got), [c.line() for c in got]
    text = lib_path(TT).read_text()
    i = text.index('cell ("umc_conb_1")')

    def with_cap(caps):
        t = text
        for pin, c in caps.items():
            j = t.index(f'pin ("{pin}")', i)
            end = t.index("}", j)
            k = t.find("max_capacitance", j, end)
            if k >= 0:
                e = t.index(";", k) + 1
                t = t[:k] + f"max_capacitance : {c:.6g};" + t[e:]
            else:
                e = t.index(";", t.index("function", j)) + 1
                t = t[:e] + f"\n            max_capacitance : {c:.6g};" + t[e:]
        return t

    def transitions(caps):
        got = rerun(bench, with_cap(caps), "umc_conb_1", tmp_path)
        return {c.pin: c for c in got if c.entry == "max_capacitance"}
    lo, hi = transitions({"HI": 0.05, "LO": 0.05}), transitions({"HI": 0.5, "LO": 0.5})
    limit = float(liberty.parse(lib_path(TT)).attr("default_max_transition"))
    # the load where the transition reaches the limit, on the line through the two probes
    fit = {p: 0.05 + (limit - lo[p].bench) * 0.45 / (hi[p].bench - lo[p].bench) for p in ("HI", "LO")}
    at = transitions(fit)
    assert all(c.ok for c in at.values()), [c.line() for c in at.values()]
    twice = transitions({p: 2 * c for p, c in fit.items()})
    assert not any(c.ok for c in twice.values()), [c.line() for c in twice.values()]


def test_xor_input_power_state_swapped(bench, tmp_path):
    """umc_xor2_1's input A carries its own internal_power group with a `when` (the energy of the
    state its output group does not hold, as OpenSTA reads it); that group's `when` replaced by
    its complement fails, and so do its tables doubled."""
    where = dict(cell="umc_xor2_1", entry="input_power", pin="A", corner=TT)
    assert pick(bench["checks"], **where) and all(c.ok for c in pick(bench["checks"], **where))
    text = plant_power.complement_when(lib_path(TT).read_text(), "umc_xor2_1", "A")
    got = rerun(bench, text, "umc_xor2_1", tmp_path)
    power = [c for c in got if c.entry in ("rise_power", "fall_power") and c.related == "A"]
    assert sum(not c.ok for c in power) >= 2, [c.line() for c in power]
    # doubled: every total it adds to moves by its own value, out of the band wherever that
    # value is more than a tenth of the total (most points; not where the state difference is small)
    text = plant_lib.scale_own_power(lib_path(TT).read_text(), "umc_xor2_1", "A", 2.0)
    got = pick(rerun(bench, text, "umc_xor2_1", tmp_path), **where)
    assert got and sum(not c.ok for c in got) >= len(got) // 2, [c.line() for c in got]


def test_xor_output_groups_split_by_when_are_averaged(bench, tmp_path):
    """Two output-pin groups of one related pin told apart only by `when` (the form OpenSTA
    averages, its findInputDuty ignoring `when` where the function holds the pin): a copy of
    umc_xor2_1's Y<-A group with the input group's tables folded in and its `when` is judged
    as OpenSTA reads it, averaged with the other, and fails."""
    text = plant_lib.split_output_power(lib_path(TT).read_text(), "umc_xor2_1", "Y", "A")
    got = [c for c in rerun(bench, text, "umc_xor2_1", tmp_path)
           if c.entry in ("rise_power", "fall_power") and c.related == "A"]
    assert got and sum(not c.ok for c in got) >= 2, [c.line() for c in got]
