"""Liberty group of a dynamic 'HH' cell (char/dynamic.py; the model: docs/dynamic_liberty.md)."""
from __future__ import annotations

from .cells import Cell
from .dynamic import CLK, CLKB, data_pins, leak_states
from .libtext import PTEMPLATE, STEMPLATE, TEMPLATE, ctable, num, pg_pins, table, table1


def dynamic_group(cell: Cell, res: dict, r) -> list[str]:
    """A dynamic 'HH' cell (char/dynamic.py; the model: docs/dynamic_liberty.md)."""
    i1, i2, i3, i4 = "    ", "        ", "            ", "                "
    L = [f'{i1}cell ("{cell.name}") {{', f"{i2}area : {num(round(cell.area, 6))};"]
    states = leak_states(cell)
    leak = res["leak"]
    L.append(f"{i2}cell_leakage_power : {num(sum(leak) / len(leak))};")
    for (desc, vec, w, ev), p in zip(states, leak):
        L += [f"{i2}leakage_power () {{", f"{i3}value : {num(p)};", f'{i3}when : "{w}";', f"{i2}}}"]
    L += pg_pins(i2)
    G = {"slews": res["slews"], "loads": res["loads"]}
    cs = res["cons_slews"]

    def pin_head(p, caps):
        return [f'{i2}pin ("{p}") {{', f'{i3}direction : "input";',
                f"{i3}capacitance : {num(max(caps))};",
                f"{i3}rise_capacitance : {num(caps[0])};",
                f"{i3}fall_capacitance : {num(caps[1])};",
                f"{i3}max_transition : {num(r['char.slew_max'])};",
                f'{i3}related_power_pin : "VPWR";', f'{i3}related_ground_pin : "VGND";']
    for p in cell.ins:
        L += pin_head(p, res["pincap"][p])
        if p in (CLK, CLKB):
            L.append(f"{i3}clock : true;")
            if p == CLK:
                # the clock pair's own energy per edge with Y not switching (CLKB's included)
                en = res["clock_energy"]
                L += [f"{i3}internal_power () {{"]
                L += table1("rise_power", STEMPLATE, res["slews"], [e[0] for e in en], i4)
                L += table1("fall_power", STEMPLATE, res["slews"], [e[1] for e in en], i4)
                L.append(f"{i3}}}")
        else:
            for clk, edge in ((CLK, "rising"), (CLKB, "falling")):
                for kind in ("setup", "hold"):
                    L += [f"{i3}timing () {{", f'{i4}related_pin : "{clk}";',
                          f'{i4}timing_type : "{kind}_{edge}";']
                    L += ctable("rise_constraint", cs, cs, res[kind][p], i4)
                    L.append(f"{i3}}}")
        L.append(f"{i2}}}")
    T = res["T"]
    # function: the value Y holds at the end of evaluate (docs/dynamic_liberty.md, "Function")
    L += [f'{i2}pin ("Y") {{', f'{i3}direction : "output";', f'{i3}function : "{res["function"]["Y"]}";',
          f'{i3}related_power_pin : "VPWR";', f'{i3}related_ground_pin : "VGND";',
          f"{i3}max_capacitance : {num(res['cmax'])};"]
    # evaluate: CLK rise / CLKB fall -> Y fall; precharge: CLK fall / CLKB rise -> Y rise
    for clk, ev, pre, key in ((CLK, "rising_edge", "falling_edge", "d"), (CLKB, "falling_edge", "rising_edge", "db")):
        for tt, fam, dname, tname in ((ev, "clk_f", "cell_fall", "fall_transition"),
                                      (pre, "clk_r", "cell_rise", "rise_transition")):
            L += [f"{i3}timing () {{", f'{i4}related_pin : "{clk}";', f'{i4}timing_type : "{tt}";']
            L += table(dname, TEMPLATE, {**G, "v": T[fam][key]}, "v", i4)
            L += table(tname, TEMPLATE, {**G, "v": T[fam]["t"]}, "v", i4)
            L.append(f"{i3}}}")
    for p in data_pins(cell):
        t = T[("data_f", p)]
        L += [f"{i3}timing () {{", f'{i4}related_pin : "{p}";', f'{i4}timing_sense : "positive_unate";',
              f'{i4}timing_type : "combinational";']
        L += table("cell_fall", TEMPLATE, {**G, "v": t["d"]}, "v", i4)
        L += table("fall_transition", TEMPLATE, {**G, "v": t["t"]}, "v", i4)
        L.append(f"{i3}}}")
    L += [f"{i3}internal_power () {{", f'{i4}related_pin : "{CLK}";']
    L += table("rise_power", PTEMPLATE, {**G, "v": T["clk_r"]["e"]}, "v", i4)
    L += table("fall_power", PTEMPLATE, {**G, "v": T["clk_f"]["e"]}, "v", i4)
    L.append(f"{i3}}}")
    for p in data_pins(cell):
        L += [f"{i3}internal_power () {{", f'{i4}related_pin : "{p}";']
        L += table("fall_power", PTEMPLATE, {**G, "v": T[("data_f", p)]["e"]}, "v", i4)
        L.append(f"{i3}}}")
    L.append(f"{i2}}}")
    L.append(f"{i1}}}")
    return L
