"""Liberty text pieces shared by the writers of char/liberty.py (static cells, header) and
char/dynamic_lib.py (clocked cells): template names, numbers, tables, pg_pin groups."""
from __future__ import annotations

TEMPLATE = "umc_nldm_grid"
PTEMPLATE = "umc_energy_grid"
CTEMPLATE = "umc_constraint"        # setup/hold of the dynamic cells' data pins
STEMPLATE = "umc_energy_slew"       # clock pin energy of the dynamic cells


def num(v: float) -> str:
    s = f"{v:.6g}"
    return "0" if s in ("-0", "0") else s


def lst(xs) -> str:
    return '"' + ", ".join(num(x) for x in xs) + '"'


def table(name, tmpl, T, key, ind):
    lines = [f"{ind}{name} (\"{tmpl}\") {{",
             f"{ind}    index_1({lst(T['slews'])});",
             f"{ind}    index_2({lst(T['loads'])});"]
    rows = [lst(row) for row in T[key]]
    lines.append(f"{ind}    values(" + ", \\\n{0}           ".format(ind).join(rows) + ");")
    lines.append(f"{ind}}}")
    return lines


def pg_pins(ind) -> list[str]:
    L = []
    for name, typ, extra in (("VGND", "primary_ground", 'related_bias_pin : "VNB";'),
                             ("VNB", "pwell", 'physical_connection : "device_layer";'),
                             ("VPB", "nwell", 'physical_connection : "device_layer";'),
                             ("VPWR", "primary_power", 'related_bias_pin : "VPB";')):
        L += [f'{ind}pg_pin ("{name}") {{', f'{ind}    pg_type : "{typ}";',
              f'{ind}    voltage_name : "{name}";', f"{ind}    {extra}", f"{ind}}}"]
    return L


def table1(name, tmpl, xs, vals, ind):
    return [f"{ind}{name} (\"{tmpl}\") {{", f"{ind}    index_1({lst(xs)});",
            f"{ind}    values({lst(vals)});", f"{ind}}}"]


def ctable(name, xs, ys, rows, ind):
    return table(name, CTEMPLATE, {"slews": xs, "loads": ys, "v": rows}, "v", ind)
