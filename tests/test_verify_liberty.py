"""verify/liberty.py, the checker's own Liberty reader: it reads all of lib/ (cells, attributes,
2-D and 1-D tables, templates, function / when expressions); bad input gives one line naming
file and line.  tests/cases/verify/plant_lib.py plants exactly the fault it names, nothing else."""
import difflib
import functools
import itertools
import subprocess
import sys

import pytest

from conftest import ROOT
from umcheck.errors import InputError
from verify import liberty as L

PLANT = ROOT / "tests" / "cases" / "verify" / "plant_lib.py"
sys.path.insert(0, str(PLANT.parent))
import plant_lib  # noqa: E402

CORNERS = ("tt_025C_1v80", "ss_100C_1v60", "ff_n40C_1v95")
TT = ROOT / "lib" / "umc__tt_025C_1v80.lib"
TT_TEXT = TT.read_text()


def line_of(text, marker, after=0):
    """1-based line of the first marker in text (at or after offset `after`)."""
    return text.count("\n", 0, text.index(marker, after)) + 1


def one(items):
    assert len(items) == 1, items
    return items[0]


def arc(lib, cell, pin, related, sense=None):
    """The one timing group of cell/pin from related (sense: timing_sense or timing_type)."""
    return one([t for p, t in L.timing_groups(L.cells(lib)[cell]) if p == pin and t.attr("related_pin") == related
                and sense in (None, t.attr("timing_sense"), t.attr("timing_type"))])


# ---- reading lib/

@pytest.mark.parametrize("corner", CORNERS)
def test_reads_every_cell_arc_and_table(corner):
    path = ROOT / "lib" / f"umc__{corner}.lib"
    text = path.read_text()
    lib = L.parse(path)
    assert lib.kind == "library" and lib.args == [f"umc__{corner}"] and lib.line == line_of(text, "library (")
    cells = L.cells(lib)
    names = [ln.split('"')[1] for ln in text.splitlines() if ln.strip().startswith("cell (")]
    assert sorted(cells) == sorted(names) and len(names) == 23
    assert "umc_nand2_1" in cells and "umc_pdl_and8" in cells
    arcs = [g for c in cells.values() for _, g in L.timing_groups(c)]
    powers = [g for c in cells.values() for _, g in L.power_groups(c)]
    leaks = [x for c in cells.values() for x in L.leakage_groups(c)]
    assert len(arcs) == text.count("timing () {") and len(powers) == text.count("internal_power () {")
    assert len(leaks) == text.count("leakage_power () {")
    shapes = {L.table(t, lib).shape for g in arcs + powers for t in g.groups}
    assert shapes == {(7, 7), (3, 3), (7,)}
    outs = [(c, p) for c in cells.values() for p in c.sub("pin") if p.attr("function") is not None]
    assert len(outs) == text.count("function : ") == 21
    for cell, p in outs:
        inputs = {q.name for q in cell.sub("pin") if q.attr("direction") == "input"}
        assert L.expr(p.attr("function")).pins <= inputs, (cell.name, p.name)
    for when, value, g in leaks:
        assert isinstance(value, float) and when is not None and g.kind == "leakage_power"
        # a leakage state is one minterm of its pins
        e = L.expr(when)
        hits = [v for v in itertools.product((0, 1), repeat=len(e.pins)) if e.eval(dict(zip(sorted(e.pins), v)))]
        assert len(hits) == 1, when


def test_tt_attributes_and_a_2d_table():
    lib = L.parse(TT)
    assert lib.attr("delay_model") == "table_lookup" and lib.attr("nom_voltage") == "1.8"
    assert lib.attr("no_such_attr", "dflt") == "dflt"
    assert lib.cattrs["capacitive_load_unit"] == [["1", "pf"]]
    assert lib.cattrs["voltage_map"][0] == ["VPWR", "1.8"] and len(lib.cattrs["voltage_map"]) == 4
    nand = L.cells(lib)["umc_nand2_1"]
    assert nand.args == ["umc_nand2_1"] and nand.name == "umc_nand2_1"
    assert nand.line == line_of(TT_TEXT, 'cell ("umc_nand2_1")') and nand.path == str(TT)
    pins = {p.name: p for p in nand.sub("pin")}
    assert pins["A"].attrs["capacitance"] == "0.00239284" and float(pins["A"].attr("capacitance")) == 0.00239284
    assert pins["Y"].attr("function") == "(!A | !B)" and pins["Y"].attr("direction") == "output"
    t = arc(lib, "umc_nand2_1", "Y", "A")
    assert t.kind == "timing" and t.args == [] and t.name == ""
    assert t.attrs == {"related_pin": "A", "timing_sense": "negative_unate", "timing_type": "combinational"}
    assert [g.kind for g in t.groups] == ["cell_rise", "rise_transition", "cell_fall", "fall_transition"]
    cr = one(t.sub("cell_rise"))
    nand_at = TT_TEXT.index('cell ("umc_nand2_1")')
    assert cr.args == ["umc_nldm_grid"] and cr.line == line_of(TT_TEXT, "cell_rise", nand_at)
    tb = L.table(cr, lib)
    assert tb.shape == (7, 7) and len(tb.values) == 7 and all(len(r) == 7 for r in tb.values)
    assert tb.index_1 == [0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5]
    assert tb.index_2[0] == 0.0005 and tb.index_2[-1] == float(pins["Y"].attr("max_capacitance")) == 0.125173
    assert tb.at(0, 0) == 0.0395647 and tb.at(2, 3) == 0.113987 and tb.at(6, 6) == 1.59559
    rows = cr.cattrs["values"][0]
    assert len(rows) == 7 and rows[0].startswith("0.0395647, ") and rows.lines[6] == rows.line + 6
    assert rows.line == line_of(TT_TEXT, "values(", nand_at)
    leak = {w: v for w, v, _ in L.leakage_groups(nand)}
    assert leak == {"!A&!B": 0.00370773, "!A&B": 0.0109468, "A&!B": 0.00605786, "A&B": 0.766687}
    assert [p for p, _ in L.power_groups(nand)] == ["Y", "Y"]
    assert [g.attr("related_pin") for _, g in L.power_groups(nand)] == ["A", "B"]


def test_pdl_and8_1d_energy_table_and_constraints():
    lib = L.parse(TT)
    pdl = L.cells(lib)["umc_pdl_and8"]
    clk = one([g for p, g in L.power_groups(pdl) if p == "CLK"])
    assert clk.attr("related_pin") is None
    rise = one(clk.sub("rise_power"))
    assert rise.args == ["umc_energy_slew"]
    tb = L.table(rise, lib)
    tmpl = one([g for g in lib.sub("power_lut_template") if g.name == "umc_energy_slew"])
    assert tb.index_2 == [] and tb.shape == (7,) and len(tb.values) == 1 and len(tb.values[0]) == 7
    assert tb.index_1 == [float(x) for x in tmpl.cattrs["index_1"][0][0].split(",")] and len(tb.index_1) == 7
    assert tb.at(0) == -0.00304576 and tb.at(6) == -0.0030271 and tb.values[0][6] == -0.0030271
    with pytest.raises(IndexError):
        tb.at(0, 1)
    setup = arc(lib, "umc_pdl_and8", "A0", "CLK", "setup_rising")
    c = L.table(one(setup.sub("rise_constraint")), lib)
    assert c.shape == (3, 3) and c.at(0, 0) == -0.108145 and c.index_2 == [0.01, 0.122474, 1.5]
    edges = [t.attr("timing_type") for p, t in L.timing_groups(pdl) if p == "Y" and t.attr("related_pin") == "CLK"]
    assert edges == ["rising_edge", "falling_edge"]


MINI = """/* a small library: comments, // notes,
   a continuation and a table indexed by its template */
library ("mini") {
    technology ("cmos");   // a complex attribute
    lu_table_template ("t23") {
        variable_1 : "input_net_transition";
        index_1 ("0.1, 0.2");
        index_2 ("1, 2, 3");
    }
    cell ("c") {
        area : 1.5;
        pin ("Y") {
            function : "A' B";
            timing () {
                related_pin : "A";
                cell_rise ("t23") {
                    values("1, 2, 3", \\
                           "4, 5, 6");
                }
            }
        }
    }
}
"""


def test_comments_continuations_and_template_fallback(tmp_path):
    p = tmp_path / "mini.lib"
    p.write_text(MINI)
    lib = L.parse(p)
    assert lib.cattrs == {"technology": [["cmos"]]} and lib.line == 3
    c = L.cells(lib)["c"]
    assert c.line == line_of(MINI, 'cell ("c")') and c.attrs == {"area": "1.5"}
    (pin, t), = L.timing_groups(c)
    assert pin == "Y" and t.line == line_of(MINI, "timing")
    tb = L.table(one(t.sub("cell_rise")), lib)
    assert tb.index_1 == [0.1, 0.2] and tb.index_2 == [1.0, 2.0, 3.0] and tb.shape == (2, 3)
    assert tb.values == [[1, 2, 3], [4, 5, 6]] and tb.at(1, 2) == 6
    assert L.expr(one(c.sub("pin")).attr("function")).pins == {"A", "B"}
    assert L.parse_text(MINI).cattrs == lib.cattrs


# ---- expressions

TRUTH = {
    "(!A | !B)": lambda v: not (v["A"] and v["B"]),
    "A^B": lambda v: v["A"] != v["B"],
    "A' B + C": lambda v: (not v["A"] and v["B"]) or v["C"],
    "!(A&B)|C": lambda v: not (v["A"] and v["B"]) or v["C"],
    "A*B+C": lambda v: (v["A"] and v["B"]) or v["C"],
    "A | B & C": lambda v: v["A"] or (v["B"] and v["C"]),
    "A ^ B & C": lambda v: (v["A"] != v["B"]) and v["C"],
    "!A ^ B": lambda v: (not v["A"]) != v["B"],
    "(A+B)(C)": lambda v: (v["A"] or v["B"]) and v["C"],
    "A & 1 | 0": lambda v: v["A"],
    "((!A&B) | (A&!B))": lambda v: v["A"] != v["B"],
}


@pytest.mark.parametrize("text", sorted(TRUTH))
def test_expression_truth_table(text):
    e = L.expr(text)
    assert e.pins == {x for x in "ABC" if x in text}
    pins = sorted(e.pins)
    for vec in itertools.product((0, 1), repeat=len(pins)):
        v = dict(zip(pins, vec))
        assert e.eval(v) == int(bool(TRUTH[text](v))), (text, v)


def test_expression_constants_and_bad_text():
    assert L.expr("1").eval({}) == 1 and L.expr("0").eval({}) == 0 and L.expr("1").pins == set()
    for bad in ("A &", "(A", "A B)", "", "A $ B", "2", "!", "A | | B"):
        with pytest.raises(ValueError) as ex:
            L.expr(bad)
        assert repr(bad) in str(ex.value)
    with pytest.raises(ValueError):
        L.expr("A & B").eval({"A": 1})


# ---- bad input: one line, file and line

def error_of(path, read):
    """The InputError of read() on the file at path: one line, starting with the file."""
    with pytest.raises(InputError) as ex:
        read()
    msg = str(ex.value)
    assert "\n" not in msg and msg.startswith(str(path)) and ex.value.path == str(path)
    return ex.value


def parse_error(path):
    return error_of(path, lambda: L.parse(path))


def bad_lib(tmp_path, text):
    p = tmp_path / "bad.lib"
    p.write_text(text)
    return p


ROW2 = '"4, 5, 6"'
PARSE_ERRORS = {
    # name: (changed text, marker of the line the message names)
    "extra_brace": (MINI.replace('technology ("cmos");', 'technology ("cmos"); } }'), "} }"),
    "missing_brace": (MINI.replace("            }\n        }\n    }\n}", "            }\n        }\n}"), "library ("),
    "missing_semicolon": (MINI.replace("area : 1.5;", "area : 1.5"), "area"),
    "duplicate_attr": (MINI.replace('related_pin : "A";', 'related_pin : "A";\n related_pin : "B";'), '"B"'),
    "unterminated_string": (MINI.replace('function : "A\' B";', 'function : "A\' B;'), "function"),
    "unterminated_comment": (MINI + "/* open\n", "/* open"),
    "second_library": (MINI + 'library ("two") {\n}\n', '"two"'),
}
TABLE_ERRORS = {
    "short_row": (MINI.replace(ROW2, '"4, 5"'), '"4, 5"'),
    "missing_row": (MINI.replace(', \\\n                           ' + ROW2, ""), "values("),
    "bad_number": (MINI.replace(ROW2, '"4, 5x, 6"'), "5x"),
    "nan_number": (MINI.replace(ROW2, '"4, nan, 6"'), "nan"),
}


@pytest.mark.parametrize("case", sorted(PARSE_ERRORS))
def test_parse_error_names_file_and_line(tmp_path, case):
    text, marker = PARSE_ERRORS[case]
    p = bad_lib(tmp_path, text)
    e = parse_error(p)
    assert e.line == line_of(text, marker) and str(e).startswith(f"{p}:{e.line}: "), str(e)


@pytest.mark.parametrize("case", sorted(TABLE_ERRORS))
def test_table_error_names_file_and_line(tmp_path, case):
    text, marker = TABLE_ERRORS[case]
    p = bad_lib(tmp_path, text)
    lib = L.parse(p)
    (_, t), = L.timing_groups(L.cells(lib)["c"])
    e = error_of(p, lambda: L.table(one(t.sub("cell_rise")), lib))
    assert e.line == line_of(text, marker) and str(e).startswith(f"{p}:{e.line}: cell_rise"), str(e)


def test_missing_binary_and_empty_file(tmp_path):
    e = parse_error(tmp_path / "absent.lib")
    assert e.line == 0 and str(e) == f"{tmp_path / 'absent.lib'}: cannot read Liberty file (No such file or directory)"
    b = tmp_path / "bin.lib"
    b.write_bytes(b"\xff\xfe\x00library")
    assert parse_error(b).what == "not a text file"
    assert parse_error(tmp_path).line == 0
    e = parse_error(bad_lib(tmp_path, "/* nothing */\n"))
    assert e.line == 0 and "one library group" in e.what


def test_damaged_real_library_names_its_line(tmp_path):
    at = TT_TEXT.index('cell ("umc_nand2_1")')
    cut = TT_TEXT.index("capacitance : 0.00239284;", at) + len("capacitance : 0.00239284")
    p = bad_lib(tmp_path, TT_TEXT[:cut] + TT_TEXT[cut + 1:])
    e = parse_error(p)
    assert e.line == line_of(TT_TEXT, "capacitance : 0.00239284;", at) and "missing ';'" in e.what
    row = TT_TEXT.index('"0.05514, ', at)
    p = bad_lib(tmp_path, TT_TEXT[:row + 1] + "O" + TT_TEXT[row + 2:])
    lib = L.parse(p)
    e = error_of(p, lambda: L.table(one(arc(lib, "umc_nand2_1", "Y", "A").sub("cell_rise")), lib))
    assert e.line == line_of(TT_TEXT, '"0.05514, ', at) and "'O.05514'" in e.what


# ---- plant_lib: exactly the named change

def flat(g, key=()):
    """Every attribute word of a group tree, keyed by its place (kind, index among that kind)."""
    out = {key + (n,): v for n, v in g.attrs.items()}
    for n, occ in g.cattrs.items():
        for k, args in enumerate(occ):
            for a, arg in enumerate(args):
                out.update({key + (n, k, a, b): w.strip() for b, w in enumerate(arg.split(","))})
    seen: dict = {}
    for c in g.groups:
        seen[c.kind] = seen.get(c.kind, -1) + 1
        out.update(flat(c, key + ((c.kind, seen[c.kind]),)))
    return out


def scaled_rows(args, factor):
    return [", ".join("%.6g" % (float(w) * factor) for w in row.split(",")) for row in args]


@functools.lru_cache(maxsize=1)
def flat_text(text):
    return flat(L.parse_text(text))


def check_plant(text, planted, expected_lib, lines):
    """planted parses to expected_lib (the original with the stated change made on its tree),
    differs from text, and only on the given lines."""
    assert planted != text and planted.count("\n") == text.count("\n")
    after = L.parse_text(planted)
    assert flat(after) == flat(expected_lib)
    assert flat(after) != flat_text(text)
    changed = {n for n, (a, b) in enumerate(zip(text.splitlines(), planted.splitlines()), 1) if a != b}
    assert changed == set(lines), sorted(changed ^ set(lines))[:5]
    return after


def values_of(group):
    return group.cattrs["values"][0]


def test_plant_swap_rise_fall():
    for cell, rel, sense in (("umc_nand2_1", "A", None), ("umc_xor2_1", "A", "negative_unate")):
        exp = L.parse_text(TT_TEXT)
        t = arc(exp, cell, "Y", rel, sense)
        rise, fall = one(t.sub("cell_rise")), one(t.sub("cell_fall"))
        lines = values_of(rise).lines + values_of(fall).lines
        was_fall = L.table(fall, exp).values
        rise.cattrs["values"], fall.cattrs["values"] = fall.cattrs["values"], rise.cattrs["values"]
        after = check_plant(TT_TEXT, plant_lib.swap_rise_fall(TT_TEXT, cell, "Y", rel, sense), exp, lines)
        ta = arc(after, cell, "Y", rel, sense)
        assert L.table(one(ta.sub("cell_rise")), after).values == was_fall


def test_plant_flip_sense():
    exp = L.parse_text(TT_TEXT)
    t = arc(exp, "umc_nand2_1", "Y", "B")
    t.attrs["timing_sense"] = "positive_unate"
    check_plant(TT_TEXT, plant_lib.flip_sense(TT_TEXT, "umc_nand2_1", "Y", "B"), exp, [t.attr_lines["timing_sense"]])
    exp = L.parse_text(TT_TEXT)
    t = arc(exp, "umc_xor2_1", "Y", "B", "positive_unate")
    t.attrs["timing_sense"] = "negative_unate"
    planted = plant_lib.flip_sense(TT_TEXT, "umc_xor2_1", "Y", "B", "positive_unate")
    check_plant(TT_TEXT, planted, exp, [t.attr_lines["timing_sense"]])


def test_plant_scale_pin_cap():
    exp = L.parse_text(TT_TEXT)
    pin = one([p for p in L.cells(exp)["umc_nand2_1"].sub("pin") if p.name == "A"])
    names = ("capacitance", "rise_capacitance", "fall_capacitance")
    for n in names:
        pin.attrs[n] = "%.6g" % (float(pin.attrs[n]) * 2.5)
    after = check_plant(TT_TEXT, plant_lib.scale_pin_cap(TT_TEXT, "umc_nand2_1", "A", 2.5), exp,
                        [pin.attr_lines[n] for n in names])
    a = one([p for p in L.cells(after)["umc_nand2_1"].sub("pin") if p.name == "A"])
    assert float(a.attr("capacitance")) == pytest.approx(0.00239284 * 2.5, rel=1e-6)


def test_plant_scale_leakage():
    exp = L.parse_text(TT_TEXT)
    w, v, g = one([x for x in L.leakage_groups(L.cells(exp)["umc_nand2_1"]) if x[0] == "A&B"])
    g.attrs["value"] = "%.6g" % (v * 10)
    after = check_plant(TT_TEXT, plant_lib.scale_leakage(TT_TEXT, "umc_nand2_1", "A&B", 10), exp,
                        [g.attr_lines["value"]])
    assert dict((x[0], x[1]) for x in L.leakage_groups(L.cells(after)["umc_nand2_1"]))["A&B"] == pytest.approx(7.66687)


def test_plant_scale_power():
    for cell, pin, rel, which, nth in (("umc_nand2_1", "Y", "B", "fall_power", 0),
                                       ("umc_xor2_1", "Y", "B", "rise_power", 0),
                                       ("umc_pdl_and8", "CLK", None, "rise_power", 0)):
        exp = L.parse_text(TT_TEXT)
        g = [g for p, g in L.power_groups(L.cells(exp)[cell]) if p == pin and g.attr("related_pin") == rel][nth]
        tbl = one(g.sub(which))
        before = L.table(tbl, exp)
        lines = values_of(tbl).lines
        tbl.cattrs["values"] = [scaled_rows(values_of(tbl), 0.5)]
        planted = plant_lib.scale_power(TT_TEXT, cell, pin, rel, which, 0.5, nth)
        after = check_plant(TT_TEXT, planted, exp, lines)
        ga = [g for p, g in L.power_groups(L.cells(after)[cell]) if p == pin and g.attr("related_pin") == rel][nth]
        got = L.table(one(ga.sub(which)), after)
        assert got.shape == before.shape
        for i, row in enumerate(before.values):
            assert got.values[i] == pytest.approx([x * 0.5 for x in row], rel=1e-5)


def test_plant_swap_setup_hold():
    exp = L.parse_text(TT_TEXT)
    setup = one(arc(exp, "umc_pdl_and8", "A3", "CLKB", "setup_falling").sub("rise_constraint"))
    hold = one(arc(exp, "umc_pdl_and8", "A3", "CLKB", "hold_falling").sub("rise_constraint"))
    lines = values_of(setup).lines + values_of(hold).lines
    setup.cattrs["values"], hold.cattrs["values"] = hold.cattrs["values"], setup.cattrs["values"]
    check_plant(TT_TEXT, plant_lib.swap_setup_hold(TT_TEXT, "umc_pdl_and8", "A3", "CLKB"), exp, lines)


def test_plant_set_entry():
    exp = L.parse_text(TT_TEXT)
    tbl = one(arc(exp, "umc_nand2_1", "Y", "A").sub("rise_transition"))
    rows = values_of(tbl)
    words = [w.strip() for w in rows[2].split(",")]
    words[3] = "0.777"
    tbl.cattrs["values"] = [rows[:2] + [", ".join(words)] + rows[3:]]
    planted = plant_lib.set_entry(TT_TEXT, "umc_nand2_1", "Y", "A", "rise_transition", 2, 3, 0.777)
    after = check_plant(TT_TEXT, planted, exp, [rows.lines[2]])
    assert L.table(one(arc(after, "umc_nand2_1", "Y", "A").sub("rise_transition")), after).at(2, 3) == 0.777
    diff = [d for d in difflib.ndiff(TT_TEXT.splitlines(), planted.splitlines()) if d[:1] in "+-"]
    assert len(diff) == 2 and diff[1].replace("0.777", "0.126043") == "+" + diff[0][1:]


MISSING = [
    ("swap_rise_fall", ("umc_nand2_1", "Y", "Q")),                      # no such related pin
    ("swap_rise_fall", ("umc_xor2_1", "Y", "A")),                       # two arcs: sense needed
    ("swap_rise_fall", ("umc_pdl_and8", "Y", "CLK", "rising_edge")),    # no cell_rise
    ("swap_rise_fall", ("umc_nope", "Y", "A")),
    ("flip_sense", ("umc_pdl_and8", "Y", "CLK", "falling_edge")),      # no timing_sense
    ("flip_sense", ("umc_nand2_1", "Y", "A", "positive_unate")),
    ("scale_pin_cap", ("umc_nand2_1", "Z", 2.0)),
    ("scale_pin_cap", ("umc_nand2_1", "A", 1.0)),                       # would not change
    ("scale_pin_cap", ("umc_fill_1", "A", 2.0)),
    ("scale_leakage", ("umc_nand2_1", "A&C", 2.0)),
    ("scale_leakage", ("umc_nand2_1", None, 2.0)),
    ("scale_power", ("umc_nand2_1", "Y", "A", "rise_power", 2.0, 1)),  # one group only
    ("scale_power", ("umc_nand2_1", "Y", "A", "cell_rise", 2.0)),
    ("scale_power", ("umc_nand2_1", "Y", "C", "rise_power", 2.0)),
    ("swap_setup_hold", ("umc_nand2_1", "A", "B")),
    ("swap_setup_hold", ("umc_pdl_and8", "A0", "A1")),
    ("set_entry", ("umc_nand2_1", "Y", "A", "cell_rise", 7, 0, 1.0)),
    ("set_entry", ("umc_nand2_1", "Y", "A", "cell_rise", 0, 0, 0.0395647)),  # same value
    ("set_entry", ("umc_nand2_1", "Y", "A", "rise_constraint", 0, 0, 1.0)),
]


@pytest.mark.parametrize("func,args", MISSING, ids=[f"{f}-{'-'.join(map(str, a))}" for f, a in MISSING])
def test_plant_raises_on_missing_target(func, args):
    with pytest.raises(ValueError):
        plant_lib.FUNCS[func](TT_TEXT, *args)


def test_plant_from_the_shell(tmp_path):
    out = tmp_path / "out.lib"
    run = subprocess.run([sys.executable, str(PLANT), str(TT), str(out), "scale_power", "umc_pdl_and8", "CLK", "-",
                          "fall_power", "3"], capture_output=True, text=True)
    assert run.returncode == 0 and run.stderr == ""
    assert out.read_text() == plant_lib.scale_power(TT_TEXT, "umc_pdl_and8", "CLK", None, "fall_power", 3.0)
    run = subprocess.run([sys.executable, str(PLANT), str(TT), str(out), "flip_sense", "umc_nand2_1", "Y", "Q"],
                         capture_output=True, text=True)
    assert run.returncode == 1 and run.stderr.count("\n") == 1 and "timing group" in run.stderr
    run = subprocess.run([sys.executable, str(PLANT), str(TT), str(out), "no_such_fault"], capture_output=True, text=True)
    assert run.returncode == 2 and run.stderr.startswith("usage:")
