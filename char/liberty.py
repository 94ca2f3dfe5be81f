"""Liberty writer for the characterized cells (NLDM, one file per corner); a dynamic cell's group:
char/dynamic_lib.py."""
from __future__ import annotations

from .bench import cons_slews, corner_of, grid
from .cells import CLOCK_PINS, Cell, when
from .dynamic_lib import dynamic_group
from .libtext import CTEMPLATE, PTEMPLATE, STEMPLATE, TEMPLATE, lst, num, pg_pins, table, table1


def header(corner: str, provenance: list[str], r) -> list[str]:
    proc, temp, vdd = corner_of(corner)
    L = ["/*"] + [f" * {p}" for p in provenance] + [" */",
         f'library ("umc__{corner}") {{',
         '    technology ("cmos");',
         '    delay_model : "table_lookup";',
         '    time_unit : "1ns";',
         '    voltage_unit : "1V";',
         '    current_unit : "1mA";',
         '    leakage_power_unit : "1nW";',
         '    pulling_resistance_unit : "1kohm";',
         '    capacitive_load_unit (1, "pf");',
         '    revision : 1;',
         f'    nom_process : 1;',
         f'    nom_temperature : {num(temp)};',
         f'    nom_voltage : {num(vdd)};',
         f'    default_operating_conditions : "{corner}";',
         f'    operating_conditions ("{corner}") {{',
         '        process : 1;',
         f'        temperature : {num(temp)};',
         f'        voltage : {num(vdd)};',
         '        tree_type : "balanced_tree";',
         '    }',
         f'    voltage_map ("VPWR", {num(vdd)});',
         f'    voltage_map ("VPB", {num(vdd)});',
         '    voltage_map ("VGND", 0);',
         '    voltage_map ("VNB", 0);',
         '    input_threshold_pct_rise : 50;',
         '    input_threshold_pct_fall : 50;',
         '    output_threshold_pct_rise : 50;',
         '    output_threshold_pct_fall : 50;',
         '    slew_lower_threshold_pct_rise : 20;',
         '    slew_lower_threshold_pct_fall : 20;',
         '    slew_upper_threshold_pct_rise : 80;',
         '    slew_upper_threshold_pct_fall : 80;',
         '    slew_derate_from_library : 1;',
         '    default_cell_leakage_power : 0;',
         '    default_fanout_load : 1;',
         '    default_inout_pin_cap : 0;',
         '    default_input_pin_cap : 0;',
         '    default_output_pin_cap : 0;',
         '    default_leakage_power_density : 0;',
         f'    default_max_transition : {num(r["char.slew_max"])};']
    # templates carry the real slew grid and as many load points as every table; each table
    # states its own load grid (top load = the cell's max_capacitance), so the template's
    # loads are the grid's point numbers.  Readers that demand equal sizes (ABC) read it as is.
    slews = lst(grid(r))
    places = lst(range(1, int(r["char.grid_n"]) + 1))
    cons = lst(cons_slews(r))
    L += [f'    lu_table_template ("{TEMPLATE}") {{',
          '        variable_1 : "input_net_transition";',
          '        variable_2 : "total_output_net_capacitance";',
          f'        index_1 ({slews});',
          f'        index_2 ({places});',
          '    }',
          f'    power_lut_template ("{PTEMPLATE}") {{',
          '        variable_1 : "input_transition_time";',
          '        variable_2 : "total_output_net_capacitance";',
          f'        index_1 ({slews});',
          f'        index_2 ({places});',
          '    }',
          f'    lu_table_template ("{CTEMPLATE}") {{',
          '        variable_1 : "related_pin_transition";',
          '        variable_2 : "constrained_pin_transition";',
          f'        index_1 ({cons});',
          f'        index_2 ({cons});',
          '    }',
          f'    power_lut_template ("{STEMPLATE}") {{',
          '        variable_1 : "input_transition_time";',
          f'        index_1 ({slews});',
          '    }']
    return L


def fit(diff: list, total: list) -> float:
    """The value v minimizing max over i of |diff[i] - v| / |total[i]| (a weighted Chebyshev
    centre: the optimum balances two points, so every pair is tried; a zero total fixes v)."""
    zero = [d for d, t in zip(diff, total) if t == 0]
    if zero:
        return zero[0]
    w = [1 / abs(t) for t in total]
    cands = list(diff) + [(diff[a] * w[a] + diff[b] * w[b]) / (w[a] + w[b])
                          for a in range(len(diff)) for b in range(a + 1, len(diff))]
    return min(cands, key=lambda v: (max(abs(d - v) * x for d, x in zip(diff, w)), v))


def state_power(cell: Cell, tables: list) -> tuple[set, dict]:
    """Internal power of an input that drives an output with both senses (an XOR-like input) in
    the form STA reads per state.  OpenSTA weighs the internal_power groups of an output by the
    Boolean difference of its function, ignoring their `when` when the function holds the
    related pin, so two groups of one pin pair would be averaged in every state.  Written instead:
    one output-pin group (no `when`) with the tables of the sense whose cycle energy (rise +
    fall at the middle point) is the larger, the worst; and on the input pin a group with the
    `when` of the other sense's side vectors holding the difference, per input edge, of the
    two senses' energies of the output edge that input edge makes there.  An input pin's energy
    has no load axis (OpenSTA reads it at no load): per slew it is the one value whose largest
    error relative to the other sense's energy over the table's loads is smallest (fit()).
    Returns (arc indices whose output group is written, {input pin: [(when, rise_power by
    slew, fall_power by slew)]})."""
    keep, extra = set(), {}
    for ai, arc in enumerate(cell.arcs):
        pair = [bi for bi, b in enumerate(cell.arcs) if b.inp == arc.inp and b.out == arc.out]
        if len(pair) == 1:
            keep.add(ai)
            continue
        if ai != pair[0]:
            continue

        def cycle(bi):
            T = tables[bi]
            m, n = len(T["slews"]) // 2, len(T["loads"]) // 2
            return T["e_r"][m][n] + T["e_f"][m][n]
        w = max(pair, key=cycle)
        o = [b for b in pair if b != w][0]
        keep.add(w)
        tw, to = tables[w], tables[o]
        # the output edge an input edge makes under the other sense
        kr, kf = ("e_r", "e_f") if cell.arcs[o].sense == "positive_unate" else ("e_f", "e_r")
        ns = len(tw["slews"])
        rise = [fit([a - b for a, b in zip(to[kr][s], tw[kr][s])], to[kr][s]) for s in range(ns)]
        fall = [fit([a - b for a, b in zip(to[kf][s], tw[kf][s])], to[kf][s]) for s in range(ns)]
        extra.setdefault(arc.inp, []).append((cell.power_when(cell.arcs[o]), rise, fall))
    return keep, extra


def cell_group(cell: Cell, res: dict | None, r) -> list[str]:
    i1, i2, i3, i4 = "    ", "        ", "            ", "                "
    L = [f'{i1}cell ("{cell.name}") {{', f"{i2}area : {num(round(cell.area, 6))};"]
    if cell.kind == "physical":
        L += [f"{i2}dont_touch : true;", f"{i2}dont_use : true;"]
    if res is not None:
        leak = res["leak"]
        L.append(f"{i2}cell_leakage_power : {num(sum(leak) / len(leak))};")
        if cell.ins:
            for v, p in zip(cell.vecs, leak):
                L += [f"{i2}leakage_power () {{", f"{i3}value : {num(p)};",
                      f'{i3}when : "{when(cell.ins, v)}";', f"{i2}}}"]
    L += pg_pins(i2)
    keep, extra = state_power(cell, res["tables"]) if cell.kind == "logic" else (set(), {})
    for p in cell.ins:
        caps = res["pincap"].get(p, (0.0, 0.0)) if res else (0.0, 0.0)
        L += [f'{i2}pin ("{p}") {{', f'{i3}direction : "input";',
              f"{i3}capacitance : {num(max(caps))};",
              f"{i3}rise_capacitance : {num(caps[0])};",
              f"{i3}fall_capacitance : {num(caps[1])};",
              f"{i3}max_transition : {num(r['char.slew_max'])};",
              f'{i3}related_power_pin : "VPWR";', f'{i3}related_ground_pin : "VGND";']
        if p in CLOCK_PINS:
            L.append(f"{i3}clock : true;")
        for w, rise, fall in extra.get(p, []):
            slews = res["tables"][0]["slews"]
            L += [f"{i3}internal_power () {{", f'{i4}when : "{w}";']
            L += table1("rise_power", STEMPLATE, slews, rise, i4)
            L += table1("fall_power", STEMPLATE, slews, fall, i4)
            L.append(f"{i3}}}")
        L.append(f"{i2}}}")
    for o in cell.outs:
        L += [f'{i2}pin ("{o}") {{', f'{i3}direction : "output";',
              f'{i3}function : "{cell.function(o)}";',
              f'{i3}related_power_pin : "VPWR";', f'{i3}related_ground_pin : "VGND";']
        if cell.kind in ("logic", "tie"):
            L.append(f"{i3}max_capacitance : {num(res['cmax'][o])};")
        if cell.kind == "logic":
            for ai, arc in enumerate(cell.arcs):
                if arc.out != o:
                    continue
                T = res["tables"][ai]
                L += [f"{i3}timing () {{", f'{i4}related_pin : "{arc.inp}";',
                      f'{i4}timing_sense : "{arc.sense}";', f'{i4}timing_type : "combinational";']
                for name, key in (("cell_rise", "d_r"), ("rise_transition", "t_r"),
                                  ("cell_fall", "d_f"), ("fall_transition", "t_f")):
                    L += table(name, TEMPLATE, T, key, i4)
                L.append(f"{i3}}}")
                if ai not in keep:
                    continue
                L += [f"{i3}internal_power () {{", f'{i4}related_pin : "{arc.inp}";']
                L += table("rise_power", PTEMPLATE, T, "e_r", i4)
                L += table("fall_power", PTEMPLATE, T, "e_f", i4)
                L.append(f"{i3}}}")
        L.append(f"{i2}}}")
    L.append(f"{i1}}}")
    return L


def group(c: Cell, res, r) -> list[str]:
    return dynamic_group(c, res, r) if c.kind == "dynamic" else cell_group(c, res, r)


def write(path, corner, cells, results, provenance, r):
    L = header(corner, provenance, r)
    for c in cells:
        L.append("")
        L += group(c, results.get(c.name), r)
    L.append("}")
    path.write_text("\n".join(L) + "\n")
