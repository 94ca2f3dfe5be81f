"""The dynamic library cells (cells/dynamic.py CELLS, umc_pdl_and8) as Liberty/Verilog views:
the clocked timing model of docs/dynamic_liberty.md is in every corner's Liberty, OpenSTA times
a path through the cell with a setup check of its data input against the evaluate edge, and
the Verilog model precharges and evaluates in Icarus.  Its Liberty entries are re-simulated
by the independent bench (verify/dynamic.py, tests/test_verify_lib.py)."""
import re
import subprocess

import pytest

from conftest import ROOT
from char import dynamic, libread
from char.run import CORNERS

from test_views_lib import _warnings, lib_path, sta, yosys  # noqa: F401

CELLS = dynamic.names()
CELL = "umc_pdl_and8"


def _groups(lib, cell):
    c = lib.one("cell", cell)
    return c, [(p.args[0], t) for p in c.find("pin") for t in p.find("timing")]


def test_dynamic_cells_are_library_cells():
    from cells.build import cell_names
    assert CELL in CELLS and set(CELLS) <= set(cell_names())


@pytest.mark.parametrize("corner", CORNERS)
def test_liberty_has_the_clocked_model(corner, umc_gds):
    lib = libread.parse(lib_path(corner))
    for name in CELLS:
        c, tg = _groups(lib, name)
        pins = {p.args[0]: p for p in c.find("pin")}
        for clk in ("CLK", "CLKB"):
            assert pins[clk].attrs.get("clock") == "true"
            assert float(pins[clk].attrs["capacitance"]) > 0
        # Y's function: its value at the end of evaluate (docs/dynamic_liberty.md "Function"),
        # the model's evaluated function; synthesis keeps off the cell (block/run.py -dont_use)
        data = [p for p in pins if p not in ("CLK", "CLKB", "Y")]
        assert pins["Y"].attrs.get("function") == dynamic.evaluate_function(dynamic.load(name, umc_gds.parent))["Y"] \
            == "(" + "&".join(data) + ")"
        kinds = {(p, t.attrs["related_pin"], t.attrs["timing_type"]): t for p, t in tg}
        # evaluate edge -> Y fall only, precharge edge -> Y rise only
        for key, tab in (((("Y", "CLK", "rising_edge")), "cell_fall"), (("Y", "CLK", "falling_edge"), "cell_rise"),
                         (("Y", "CLKB", "falling_edge"), "cell_fall"), (("Y", "CLKB", "rising_edge"), "cell_rise")):
            t = kinds[key]
            other = "cell_rise" if tab == "cell_fall" else "cell_fall"
            assert t.find(tab) and not t.find(other), key
        # every data pin its own charge (the bank's wiring makes A0 and A7 differ)
        assert len({pins[p].attrs["rise_capacitance"] for p in data}) > 1
        for p in data:
            t = kinds[("Y", p, "combinational")]
            assert t.attrs["timing_sense"] == "positive_unate" and t.find("cell_fall") and not t.find("cell_rise")
            su = libread.table(kinds[(p, "CLK", "setup_rising")].one("rise_constraint"))[2]
            ho = libread.table(kinds[(p, "CLK", "hold_rising")].one("rise_constraint"))[2]
            # the undefined window has a positive width at every point
            assert all(s + h > 0 for rs, rh in zip(su, ho) for s, h in zip(rs, rh)), (p, su, ho)
            assert kinds[(p, "CLKB", "setup_falling")] and kinds[(p, "CLKB", "hold_falling")]
        ip = pins["CLK"].one("internal_power")
        assert ip.find("rise_power") and ip.find("fall_power")
        states = [float(g.attrs["value"]) for g in c.find("leakage_power")]
        assert len(states) == 3 and all(v > 0 for v in states)
        assert abs(float(c.attrs["cell_leakage_power"]) - sum(states) / 3) <= 1e-5 * max(states)


# ---- OpenSTA: a path through the dynamic cell ------------------------------------------------

TOP = """module top (input ck, input a, output y);
  wire clk, clkb, n1, d;
  umc_clkinv_pair uc (.A(ck), .CLK(clk), .CLKB(clkb));
  umc_buf_2 ub (.A(a), .X(n1));
  umc_pdl_and8 u (.A0(n1), .A1(1'b1), .A2(1'b1), .A3(1'b1), .A4(1'b1), .A5(1'b1), .A6(1'b1),
                  .A7(1'b1), .CLK(clk), .CLKB(clkb), .Y(d));
  umc_inv_1 ui (.A(d), .Y(y));
endmodule
"""


def _sta_checks(lib, tmp, in_delay=1.0):
    (tmp / "top.v").write_text(TOP)
    return sta(f"""read_liberty {lib}
read_verilog top.v
link_design top
create_clock -name ck -period 4 [get_ports ck]
set_propagated_clock [all_clocks]
set_input_delay {in_delay} -clock ck [get_ports a]
set_output_delay 0.5 -clock ck [get_ports y]
set_input_transition 0.1 [get_ports {{a ck}}]
set_load 0.01 [get_ports y]
report_checks -path_delay max -rise_to [get_pins u/A0] -format full_clock_expanded -digits 4
report_checks -path_delay min -rise_to [get_pins u/A0] -format full_clock_expanded -digits 4
report_checks -path_delay max -from [get_ports a] -through [get_pins u/Y] -format full_clock_expanded -digits 4
report_checks -path_delay max -from [get_pins u/CLK] -fall_through [get_pins u/Y] -format full_clock_expanded -digits 4""", tmp)


def _num(pattern, text):
    m = re.search(pattern, text)
    assert m, text
    return float(m[1])


@pytest.mark.parametrize("corner", CORNERS)
def test_sta_times_a_path_through_the_dynamic_cell(corner, tmp_path):
    lib = lib_path(corner)
    out = _sta_checks(lib, tmp_path)
    assert _warnings(out) == [], out
    parts = out.split("Startpoint:")[1:]
    assert len(parts) == 4, out
    setup, hold, through, launch = parts
    # setup/hold of A0 against the evaluate edge at u/CLK, clock through umc_clkinv_pair
    for rep, kind in ((setup, "setup"), (hold, "hold")):
        # the evaluate edge: CLK rising (clock ck) or CLKB falling (ck inverted by the pair)
        assert ("Endpoint: u (rising edge-triggered flip-flop clocked by ck)" in rep
                and "uc/CLK (umc_clkinv_pair)" in rep and "u/CLK (umc_pdl_and8)" in rep) or \
               ("Endpoint: u (falling edge-triggered flip-flop clocked by ck')" in rep
                and "uc/CLKB (umc_clkinv_pair)" in rep and "u/CLKB (umc_pdl_and8)" in rep), rep
        assert re.search(rf"library {kind} time", rep), rep
    # the data path continues through the cell: a -> ub -> u/A0 -> u/Y (fall) -> ui -> y
    for inst in ("ub/X (umc_buf_2)", "v u/Y (umc_pdl_and8)", "ui/Y (umc_inv_1)"):
        assert inst in through, through
    # Y launched by the evaluate edge
    assert "v u/Y (umc_pdl_and8)" in launch and "u/CLK (umc_pdl_and8)" in launch, launch
    # the library setup time is the Liberty's table value at the clock and data slews
    # (OpenSTA prints the shift of the required time, -setup)
    ls = -_num(r"([-\d.]+)\s+[-\d.]+\s+library setup time", setup)
    t = [t for p, t in _groups(libread.parse(lib), CELL)[1]
         if p == "A0" and t.attrs["related_pin"] == "CLK" and t.attrs["timing_type"] == "setup_rising"][0]
    i1, i2, v = libread.table(t.one("rise_constraint"))
    assert min(map(min, v)) - 1e-4 <= ls <= max(map(max, v)) + 1e-4, (ls, v)
    # planted fault: a copy with every setup of the cell raised by 1 ns moves the required time by 1 ns
    text = lib.read_text()
    i = text.index(f'cell ("{CELL}")')
    j = text.index("\n    cell (", i + 1) if "\n    cell (" in text[i + 1:] else len(text)
    body = re.sub(r'(timing_type : "setup_(?:rising|falling)";\s*rise_constraint \("umc_constraint"\) \{.*?values\()(.*?)(\);)',
                  lambda m: m[1] + re.sub(r"-?\d+\.?\d*(?:e[-+]?\d+)?",
                                          lambda x: f"{float(x[0]) + 1:.6g}", m[2]) + m[3],
                  text[i:j], flags=re.S)
    bad = tmp_path / "bad.lib"
    bad.write_text(text[:i] + body + text[j:])
    ls2 = -_num(r"([-\d.]+)\s+[-\d.]+\s+library setup time", _sta_checks(bad, tmp_path).split("Startpoint:")[1])
    assert abs((ls2 - ls) - 1.0) < 0.02, (ls, ls2)


# ---- Verilog model ---------------------------------------------------------------------------

def test_verilog_model_precharges_and_evaluates(tmp_path):
    tb = tmp_path / "tb.v"
    tb.write_text("""`timescale 1ns / 1ps
module tb;
  reg [7:0] a; reg clk, clkb; wire y;
  umc_pdl_and8 dut (.A0(a[0]), .A1(a[1]), .A2(a[2]), .A3(a[3]), .A4(a[4]), .A5(a[5]), .A6(a[6]),
                    .A7(a[7]), .CLK(clk), .CLKB(clkb), .Y(y));
  initial begin
    a = 8'hff; clk = 0; clkb = 1;
    #1 $display("R pre %b", y);
    a = 8'hf7; #1 $display("R pre_low %b", y);
    a = 8'hff; #1 clk = 1; clkb = 0; #1 $display("R eval_ones %b", y);
    a = 8'hef; #1 $display("R eval_fall %b", y);
    a = 8'hff; #1 $display("R eval_held %b", y);
    clk = 0; clkb = 1; #1 $display("R pre2 %b", y);
    a = 8'h7f; clk = 1; clkb = 0; #1 $display("R eval_low %b", y);
    $finish;
  end
endmodule
""")
    vvp = tmp_path / "tb.vvp"
    subprocess.run(["iverilog", "-o", str(vvp), str(tb), str(ROOT / "verilog" / f"{CELL}.v")], check=True)
    out = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True).stdout
    got = dict(line.split()[1:] for line in out.splitlines() if line.startswith("R "))
    assert got == {"pre": "1", "pre_low": "1", "eval_ones": "1", "eval_fall": "0", "eval_held": "0",
                   "pre2": "1", "eval_low": "0"}, out


def test_verilog_specify_names_the_liberty_arcs():
    text = (ROOT / "verilog" / f"{CELL}.v").read_text()
    lib = libread.parse(lib_path(CORNERS[0]))
    for p, t in _groups(lib, CELL)[1]:
        rel, tt = t.attrs["related_pin"], t.attrs["timing_type"]
        if tt == "combinational":
            pat = rf"\({rel} \+=> {p}\)"
        elif tt in ("rising_edge", "falling_edge"):
            pat = rf"\({'posedge' if tt == 'rising_edge' else 'negedge'} {rel} => \({p} "
        else:
            kind, edge = tt.split("_")
            e = "posedge" if edge == "rising" else "negedge"
            pat = (rf"\$setup\(posedge {p}, {e} {rel}," if kind == "setup"
                   else rf"\$hold\({e} {rel}, posedge {p},")
        assert re.search(pat, text), (p, rel, tt)


# ---- the characterizer's leakage states --------------------------------------------------------

def test_leakage_states_are_settled_or_an_error(umc_gds, tmp_path):
    """char.dynamic.leakage(): each state reached as in operation and held until the power of the
    hold's last tenth agrees with the tenth before (char.leak_*).  With the table's rows it gives
    three settled states (the A0-low one below the held-high ones at tt); planted: a 1 ns hold
    and no doubling cannot settle the A0-low state, which is an error, not a figure."""
    from flow.sim import pex
    from umcheck import rules as rules_mod
    cell = dynamic.load(CELL, umc_gds.parent)
    net, _ = pex(umc_gds.parent / f"{CELL}.gds", CELL, tmp_path / "pex")
    r = rules_mod.load()
    got = dynamic.leakage(cell, net, "tt_025C_1v80", tmp_path, r)
    assert len(got) == 3 and all(v > 0 for v in got) and got[2] < 0.5 * min(got[:2]), got
    bad = rules_mod.Rules(r)
    bad.update({"char.leak_hold": 1.0, "char.leak_doublings": 0})
    (tmp_path / "bad").mkdir()
    with pytest.raises(RuntimeError, match="not settled after 0 doublings.*A0 low"):
        dynamic.leakage(cell, net, "tt_025C_1v80", tmp_path / "bad", bad)
