"""verify/comparison.py and verify/datasheets.py: every figure of reports/compare.md
re-measured by the independent bench (tt and ss, the real cells: ours from build/gds, the
kit's hd cells from $PDK_ROOT) and every Liberty figure of the datasheets held to its Liberty
entry and to the bench's Check of it.
Planted faults in copies of the files fail; bad input gives one line naming file and line."""
import os
import re

import pytest

from conftest import ROOT
from umcheck import rules as rules_mod
from umcheck.errors import InputError
from umcheck.unmet import judge
from verify import comparison as CM
from verify import datasheets as DS
from verify import liberty as L
from verify.checks import Check

CORNERS = ("tt_025C_1v80", "ss_100C_1v60", "ff_n40C_1v95")
LIBS = {c: ROOT / "lib" / f"umc__{c}.lib" for c in CORNERS}
COMPARE = ROOT / "reports" / "compare.md"
SHEETS = ROOT / "docs" / "datasheets"


# ---- reports/compare.md -------------------------------------------------------------------------

@pytest.fixture(scope="module")
def measured(tmp_path_factory, umc_gds):
    """The comparison bench at tt and ss on every cell of compare.md's tables."""
    work = tmp_path_factory.mktemp("compare")
    res = CM.measure_compare(ROOT / "build" / "gds", work, rules_mod.load(), len(os.sched_getaffinity(0)))
    print(f"measure_compare: {res['cpu_s']:.1f} CPU-s")
    return res


def figure_numbers(md_text: str) -> int:
    """The numbers of compare.md's figure lines, counted here without verify.comparison: table
    rows of cells (less the cell names), the ratio lines (after the colon), and the stated
    bench conditions (corner V and C, input slew, ramp, loads)."""
    num = r"\d+(?:\.\d+)?"
    n = 0
    for line in md_text.splitlines():
        if re.match(r"\| (umc_|sky130_)", line):
            cells = [c.strip() for c in line.strip().strip("|").split("|")]
            names = 2 if cells[1].startswith(("umc_", "sky130_")) else 1
            n += sum(len(re.findall(num, c)) for c in cells[names:])
        elif re.match(r"- (umc_|sky130_)\S+ / ", line):
            n += len(re.findall(num, line.rsplit(":", 1)[1]))
        elif line.startswith("- corners:"):
            n += len(re.findall(rf"{num} [VC]\b", line))
        elif line.startswith("- input slew"):
            n += len(re.findall(rf"(?:slew|ramp) {num} ps", line)) + len(re.findall(rf"{num} fF", line))
    return n


def test_every_compare_figure_has_a_check(measured, record_property):
    checks = CM.check_compare(COMPARE, measured)
    figs = CM.parse_compare(COMPARE)
    assert len(checks) == len(figs) == figure_numbers(COMPARE.read_text())
    assert all(c.entry == "compare" and c.where.startswith("compare.md:") for c in checks)
    # every cell of the tables at both corners, measured without a bench error
    for label in ("tt", "ss"):
        cells = measured["cells"][label]
        assert {"umc_xor2_1", "sky130_fd_sc_hd__xor2_1", "umc_pdl_and8", "umc_and8_1"} <= set(cells)
        assert not [(n, x["errors"]) for n, x in cells.items() if x["errors"]]
    # the xor2 delays agree, ours and the kit's, at both corners and both loads
    xor = [c for c in checks if c.cell in ("umc_xor2_1", "sky130_fd_sc_hd__xor2_1") and c.sense == "delay"]
    assert len(xor) == 8 and all(c.ok for c in xor), "\n".join(c.line() for c in xor)
    bad = [c for c in checks if not c.ok]
    record_property("compare_figures", len(checks))
    record_property("compare_failing", len(bad))
    print(f"compare.md: {len(checks)} figures, {len(bad)} out of tolerance")
    for c in bad:
        print(c.line())
    judge("indep.compare", "reports/compare.md figures off the independent bench", len(bad), "<=", 0, "figures",
          "tests/test_verify_figures.py", ", ".join(sorted({f"{c.cell} {c.where}" for c in bad}))[:300])


def plant(text: str, row_start: str, col: int, new: str | None = None, swap: int | None = None) -> str:
    """compare.md with one cell of the first row starting `row_start` replaced (or swapped)."""
    lines = text.splitlines()
    k = next(i for i, s in enumerate(lines) if s.startswith(row_start))
    cells = lines[k].split("|")
    if swap is not None:
        cells[col], cells[swap] = cells[swap], cells[col]
    else:
        cells[col] = f" {new} "
    lines[k] = "|".join(cells)
    return "\n".join(lines) + "\n"


def cell_of(text, row_start, col) -> float:
    line = next(s for s in text.splitlines() if s.startswith(row_start))
    return float(line.split("|")[col])


def test_planted_compare_faults_fail(measured, tmp_path):
    text = COMPARE.read_text()
    base = {(c.where, c.cell, c.sense): c.ok for c in CM.check_compare(COMPARE, measured)}
    # one delay doubled (tt xor2 @5fF), one energy halved (ss hd xnor2), @5fF/@20fF swapped (tt xor3)
    tt, ss = text.index("## Corner tt"), text.index("## Corner ss")
    d = cell_of(text[tt:], "| umc_xor2_1 |", 3)
    e = cell_of(text[ss:], "| sky130_fd_sc_hd__xnor2_1 |", 5)
    bad = text[:tt] + plant(text[tt:ss], "| umc_xor2_1 |", 3, f"{2 * d:.1f}") \
        + plant(text[ss:], "| sky130_fd_sc_hd__xnor2_1 |", 5, f"{e / 2:.1f}")
    bad = bad[:bad.index("## Corner tt")] + plant(bad[bad.index("## Corner tt"):], "| umc_xor3_1 |", 3, swap=4)
    md = tmp_path / "compare.md"
    md.write_text(bad)
    got = CM.check_compare(md, measured)
    flipped = sorted((c.corner, c.cell, c.where.split(" ", 1)[1]) for c in got
                     if c.ok != base[(c.where, c.cell, c.sense)])
    assert flipped == [("ss_100C_1v60", "sky130_fd_sc_hd__xnor2_1", "energy"),
                       ("tt_025C_1v80", "umc_xor2_1", "delay @5fF"),
                       ("tt_025C_1v80", "umc_xor3_1", "delay @20fF"),
                       ("tt_025C_1v80", "umc_xor3_1", "delay @5fF")], flipped
    assert all(not c.ok for c in got if (c.corner, c.cell, c.where.split(" ", 1)[1]) in flipped)


def test_compare_bad_input_names_file_and_line(tmp_path):
    text = COMPARE.read_text()
    lines = text.splitlines()
    k = next(i for i, s in enumerate(lines) if s.startswith("| umc_xnor2_1 |"))
    lines[k] = lines[k].rsplit("|", 2)[0] + "|"                  # a row one cell short
    md = tmp_path / "compare.md"
    md.write_text("\n".join(lines) + "\n")
    with pytest.raises(InputError) as e:
        CM.parse_compare(md)
    assert str(e.value).startswith(f"{md}:{k + 1}: ") and "\n" not in str(e.value)
    lines = text.splitlines()
    k = next(i for i, s in enumerate(lines) if s.startswith("- umc_xor3_1 / "))
    lines[k] = lines[k].replace("energy ", "energy 1.0x")             # not a number list any more
    md.write_text("\n".join(lines) + "\n")
    with pytest.raises(InputError) as e:
        CM.parse_compare(md)
    assert str(e.value).startswith(f"{md}:{k + 1}: ")
    with pytest.raises(InputError) as e:
        CM.parse_compare(tmp_path / "none.md")
    assert str(e.value) == f"{tmp_path / 'none.md'}: no such file"


def test_corner_labels_are_the_kit_corners():
    r = rules_mod.load()
    assert CM.kit_name(r, "tt") == "tt_025C_1v80" and CM.kit_name(r, "ss") == "ss_100C_1v60"
    area, ins, outs = CM.hd_macro("sky130_fd_sc_hd__xor3_1")
    assert (ins, outs) == (["A", "B", "C"], ["X"]) and abs(area - 23.7728) < 1e-9


# ---- datasheets ---------------------------------------------------------------------------------

def hand_checks(cell: str) -> list[Check]:
    """Bench Checks built here from the Liberty, one per entry and table point, every one ok and
    equal to its entry (ns, pF, pJ, nW: the bench's units): what verify.static / verify.dynamic
    would give for a Liberty that agrees with its cell."""
    out = []
    for corner, path in LIBS.items():
        lib = L.parse(path)
        c = L.cells(lib)[cell]

        def add(entry, v, **at):
            out.append(Check(corner, cell, entry, "by hand", v, v, True, "", **at))
        add("area", float(c.attr("area")))
        if c.attr("cell_leakage_power") is not None:
            add("cell_leakage_power", float(c.attr("cell_leakage_power")))
        for when, v, _ in L.leakage_groups(c):
            add("leakage_power", v, sense=when or "")
        for p in c.sub("pin"):
            if p.attr("capacitance") is not None:
                add("capacitance", float(p.attr("capacitance")), pin=p.name)
            if p.attr("direction") == "output":
                add("function", 1.0, pin=p.name)
        for pin, g in L.timing_groups(c) + L.power_groups(c):
            ttype = g.attr("timing_type", "combinational")
            sense = (g.attr("when") or "" if g.kind == "internal_power" else
                     g.attr("timing_sense") if ttype == "combinational" else ttype)
            for tg in g.groups:
                t = L.table(tg, lib)
                # verify.dynamic's names: setup / hold; a clock pin's energy is clock_power
                entry = (ttype.split("_")[0] if tg.kind.endswith("_constraint") else
                         "clock_power" if g.kind == "internal_power" and not g.attr("related_pin") else tg.kind)
                for i in range(len(t.index_1)):
                    for j in range(len(t.index_2)) if t.index_2 else [None]:
                        add(entry, t.at(i) if j is None else t.at(i, j), pin=pin,
                            related=g.attr("related_pin") or "", sense=tg.kind if entry == "clock_power" else sense,
                            point=f"{i}" if j is None else f"{i},{j}")
    return out


def sheet(tmp_path, cell, edit=None):
    """A copy of the cell's datasheet in its own folder (edit: text -> text)."""
    d = tmp_path / "sheets"
    d.mkdir(parents=True, exist_ok=True)
    text = (SHEETS / f"{cell}.md").read_text()
    (d / f"{cell}.md").write_text(edit(text) if edit else text)
    return d


def by_where(checks):
    return {c.corner + " " + c.where: c for c in checks}


def test_every_datasheet_figure_is_its_liberty_entry():
    """The real datasheets: (a) holds for every figure; with no bench Check each is 'not covered'."""
    got = DS.check_datasheets([], SHEETS, LIBS)
    assert len(got) > 2000 and all(not c.ok for c in got)
    assert [c.line() for c in got if not c.note.startswith("not covered: no bench Check of ") or ";" in c.note] == []
    pages = {c.cell for c in got}
    assert pages == {p.stem for p in SHEETS.glob("umc_*.md")}


def test_static_datasheet_with_agreeing_bench(tmp_path):
    got = DS.check_datasheets(hand_checks("umc_nand2_1"), sheet(tmp_path, "umc_nand2_1"), LIBS)
    # 3 corners x (function, truth table, 2 pin C, size, leakage, 6 rows x 4 figures)
    assert len(got) == 3 * (1 + 1 + 2 + 1 + 1 + 24)
    assert [c.line() for c in got if not c.ok] == []
    w = by_where(got)
    c = w["tt_025C_1v80 umc_nand2_1.md:44 tt_025C_1v80 A->Y negative @(23.05 ps, 1.255 fF) rise (ps)"]
    assert c.liberty == 50.08 and abs(c.bench - 50.08) < 0.005 and (c.pin, c.related, c.point) == ("Y", "A", "1,1")
    c = w["ss_100C_1v60 umc_nand2_1.md:23 C B (fF)"]
    assert c.liberty == 2.37 and abs(c.bench - 2.37) < 0.005


def test_static_datasheet_faults_fail(tmp_path):
    hand = hand_checks("umc_nand2_1")
    # (i) a bench Check that is not ok: cell_rise Y<-A at tt (3,3)
    i = next(k for k, c in enumerate(hand) if (c.corner, c.entry, c.related, c.point) ==
             ("tt_025C_1v80", "cell_rise", "A", "3,3"))
    hand[i] = Check(**{**hand[i].__dict__, "ok": False, "bench": 0.5, "note": "planted"})
    # (ii) figures edited: pin C of A at tt doubled; rise and fall swapped in one delay row
    def edit(text):
        text = text.replace("| A | input | 2.39 |", "| A | input | 4.78 |")
        return text.replace("| tt_025C_1v80 | B->Y | negative | 23.05 | 1.255 | 40.95 | 28.64 |",
                            "| tt_025C_1v80 | B->Y | negative | 23.05 | 1.255 | 28.64 | 40.95 |")
    # (iii) no matching Check: the ss capacitance of B dropped
    hand = [c for c in hand if not (c.corner, c.entry, c.pin) == ("ss_100C_1v60", "capacitance", "B")]
    got = DS.check_datasheets(hand, sheet(tmp_path, "umc_nand2_1", edit), LIBS)
    bad = {c.corner + " " + c.where: c.note for c in got if not c.ok}
    row = "umc_nand2_1.md:47 tt_025C_1v80 B->Y negative @(23.05 ps, 1.255 fF)"
    assert sorted(bad) == sorted([
        "tt_025C_1v80 umc_nand2_1.md:45 tt_025C_1v80 A->Y negative @(122.5 ps, 7.911 fF) rise (ps)",
        "tt_025C_1v80 umc_nand2_1.md:22 C A (fF)",
        f"tt_025C_1v80 {row} rise (ps)", f"tt_025C_1v80 {row} fall (ps)",
        "ss_100C_1v60 umc_nand2_1.md:23 C B (fF)"]), bad
    assert bad["tt_025C_1v80 umc_nand2_1.md:22 C A (fF)"].startswith("printed 4.78, Liberty 2.39")
    assert bad[f"tt_025C_1v80 {row} rise (ps)"].startswith("printed 28.64, Liberty 40.9")
    assert "bench Check fails" in bad["tt_025C_1v80 umc_nand2_1.md:45 tt_025C_1v80 A->Y negative "
                                      "@(122.5 ps, 7.911 fF) rise (ps)"]
    assert bad["ss_100C_1v60 umc_nand2_1.md:23 C B (fF)"] == "not covered: no bench Check of capacitance B"


def test_rows_it_cannot_map_fail_as_not_covered(tmp_path):
    def edit(text):
        text = text.replace("| tt_025C_1v80 | A->Y | negative | 23.05 |", "| tt_025C_1v80 | Q->Y | negative | 23.05 |")
        text = text.replace("| tt_025C_1v80 | B->Y | negative | 122.5 | 7.911 |",
                            "| tt_025C_1v80 | B->Y | negative | 122.5 | 7.5 |")
        text = text.replace("| C ff_n40C_1v95 (fF) |", "| C at ff (pF) |")
        return text + "\n## Speed\n\n| corner | ps |\n|---|---|\n| tt_025C_1v80 | 12.5 |\n"
    got = DS.check_datasheets(hand_checks("umc_nand2_1"), sheet(tmp_path, "umc_nand2_1", edit), LIBS)
    bad = [c for c in got if not c.ok]
    assert len(bad) == 4 + 4 + 2 + 1 and all("not covered" in c.note for c in bad), [c.line() for c in bad]
    assert sorted(c.liberty for c in bad if "not 'C <corner> (fF)'" in c.note) == [2.42, 2.44]
    assert sum("no timing group Q->Y negative" in c.note for c in bad) == 4
    assert sum("(122.5 ps, 7.5 fF) is not a point" in c.note for c in bad) == 4
    assert any("section 'Speed'" in c.note and c.liberty == 12.5 for c in bad)


def test_dynamic_datasheet(tmp_path):
    hand = hand_checks("umc_pdl_and8")
    got = DS.check_datasheets(hand, sheet(tmp_path, "umc_pdl_and8"), LIBS)
    # per corner: phase table, 10 pin C, size, 3 leakage states, 9 delay rows x 2,
    # 2 x 9 setup / hold, 6 clock energies
    assert len(got) == 3 * (1 + 10 + 1 + 3 + 18 + 18 + 6)
    assert [c.line() for c in got if not c.ok] == []
    w = by_where(got)
    c = w["tt_025C_1v80 umc_pdl_and8.md:96 setup_rising to CLK @(clock 122.5 ps, data 10 ps)"]
    assert (c.liberty, c.related, c.sense, c.point) == (-99.62, "CLK", "setup_rising", "1,0")
    assert c.pin == "|".join(f"A{k}" for k in range(8))
    c = w["ss_100C_1v60 umc_pdl_and8.md:146 CLK fall @1500 ps (fJ)"]
    assert c.liberty == 2.497 and c.point == "6"
    # a constraint Check of one data pin not ok; a clock-arc delay edited; a leakage with no Check
    k = next(i for i, c in enumerate(hand) if (c.corner, c.entry, c.pin, c.sense, c.point) ==
             ("tt_025C_1v80", "hold", "A3", "hold_rising", "2,2"))
    hand[k] = Check(**{**hand[k].__dict__, "ok": False})
    hand = [c for c in hand if not (c.corner == "ff_n40C_1v95" and c.entry == "leakage_power"
                                    and c.sense.startswith("!A0"))]
    got = DS.check_datasheets(hand, sheet(tmp_path, "umc_pdl_and8", lambda t: t.replace(
        "| ss_100C_1v60 | CLK (falling_edge) -> Y rise | 122.5 | 9.387 | 186.3 |",
        "| ss_100C_1v60 | CLK (falling_edge) -> Y rise | 122.5 | 9.387 | 372.6 |")), LIBS)
    bad = sorted(c.corner + " " + c.where.split(" ", 1)[1] for c in got if not c.ok)
    assert bad == ["ff_n40C_1v95 leakage 'evaluate, A0 low, Y=0' (nW)",
                   "ss_100C_1v60 ss_100C_1v60 CLK (falling_edge) -> Y rise @(122.5 ps, 9.387 fF) delay (ps)",
                   "tt_025C_1v80 hold_rising to CLK @(clock 1500 ps, data 1500 ps)"], bad


def test_datasheet_bad_input_names_file_and_line(tmp_path):
    d = sheet(tmp_path, "umc_nand2_1", lambda t: t.replace("| A | input | 2.39 | 2.36 | 2.42 |",
                                                           "| A | input | 2.39 | 2.36 |"))
    line = (d / "umc_nand2_1.md").read_text().splitlines().index("| A | input | 2.39 | 2.36 |") + 1
    with pytest.raises(InputError) as e:
        DS.check_datasheets([], d, LIBS)
    assert str(e.value) == f"{d / 'umc_nand2_1.md'}:{line}: table row of 4 cells under a header of 5"
    d2 = sheet(tmp_path / "x", "umc_nand2_1", lambda t: t.replace("| 0 | 0 | 1 |", "| 0 | 0 | one |"))
    with pytest.raises(InputError) as e:
        DS.check_datasheets([], d2, LIBS)
    assert "'one' is not a number" in str(e.value) and str(e.value).startswith(f"{d2 / 'umc_nand2_1.md'}:")
    with pytest.raises(InputError) as e:
        DS.check_datasheets([], tmp_path / "nowhere", LIBS)
    assert str(e.value) == f"{tmp_path / 'nowhere'}: no such datasheet folder"
