"""The characterizer's power form for an input that drives an output with both senses
(char/liberty.py state_power(), fit()), on made-up tables: the output keeps the worse state's
group, the input pin gets the other state's difference under that state's `when`, and the
sum read per state is that state's energy within the fit's error.  No simulation."""
from char import cells as cells_mod, liberty


def _xor2():
    vecs = [(0, 0), (0, 1), (1, 0), (1, 1)]
    cell = cells_mod.Cell("t", None, ["A", "B"], ["Y"], vecs, [(0,), (1,), (1,), (0,)], 1.0, 3.33)
    cell.arcs = cells_mod.arcs(cell)
    return cell


def _tables(cell, hi_sense):
    """Tables of every arc: energy e(s, c) = base + 10 s + c, one state 5 higher per edge, with
    a small load term only in the higher state (what the fit must balance)."""
    ns, nc = 3, 4
    out = []
    for arc in cell.arcs:
        up = 5.0 if arc.sense == hi_sense else 0.0
        T = {"slews": [0.1, 0.2, 0.3], "loads": [1.0, 2.0, 3.0, 4.0]}
        for k, base in (("e_r", 20.0), ("e_f", -30.0)):
            T[k] = [[base + 10 * s + c + up + (0.1 * c if up else 0.0) for c in range(nc)] for s in range(ns)]
        out.append(T)
    return out


def test_fit_is_the_weighted_minimax_value():
    diff, total = [1.0, 2.0, 4.0], [10.0, 10.0, 10.0]
    assert abs(liberty.fit(diff, total) - 2.5) < 1e-12
    # a small total pulls the value to its own difference
    diff, total = [1.0, 2.0, 4.0], [100.0, 1.0, 100.0]
    v = liberty.fit(diff, total)
    err = max(abs(d - v) / abs(t) for d, t in zip(diff, total))
    for x in [i / 100 for i in range(0, 500)]:
        assert err <= max(abs(d - x) / abs(t) for d, t in zip(diff, total)) + 1e-12
    assert liberty.fit([3.0, 7.0], [0.0, 5.0]) == 3.0


def test_xor_input_gets_the_other_state_on_its_own_pin():
    cell = _xor2()
    for hi in ("positive_unate", "negative_unate"):
        tables = _tables(cell, hi)
        keep, extra = liberty.state_power(cell, tables)
        kept = {(cell.arcs[i].inp, cell.arcs[i].sense) for i in keep}
        assert kept == {("A", hi), ("B", hi)}, kept
        lo = "negative_unate" if hi == "positive_unate" else "positive_unate"
        for pin in ("A", "B"):
            (when, rise, fall), = extra[pin]
            arc_lo = [a for a in cell.arcs if a.inp == pin and a.sense == lo][0]
            arc_hi = [a for a in cell.arcs if a.inp == pin and a.sense == hi][0]
            assert when == cell.power_when(arc_lo)
            t_lo, t_hi = tables[cell.arcs.index(arc_lo)], tables[cell.arcs.index(arc_hi)]
            # per input edge, the output edge it makes in the low state: output group + own group
            # gives the low state's energy (the load term of the high state is the fit's error)
            kr, kf = ("e_r", "e_f") if lo == "positive_unate" else ("e_f", "e_r")
            for s in range(3):
                for c in range(4):
                    assert abs(t_hi[kr][s][c] + rise[s] - t_lo[kr][s][c]) <= 0.2
                    assert abs(t_hi[kf][s][c] + fall[s] - t_lo[kf][s][c]) <= 0.2
                assert rise[s] < -4.5 and fall[s] < -4.5


def test_a_unate_input_has_no_own_group():
    vecs = [(0, 0), (0, 1), (1, 0), (1, 1)]
    cell = cells_mod.Cell("t", None, ["A", "B"], ["Y"], vecs, [(1,), (1,), (1,), (0,)], 1.0, 3.33)
    cell.arcs = cells_mod.arcs(cell)
    keep, extra = liberty.state_power(cell, _tables(cell, "negative_unate"))
    assert keep == set(range(len(cell.arcs))) and extra == {}
