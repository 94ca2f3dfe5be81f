"""One comparison of a Liberty entry (or a reported figure) with the bench, and the tolerance
rules of the rule table (verify.* rows) that decide it."""
from __future__ import annotations

from dataclasses import dataclass

from umcheck import rules as rules_mod

# entry type -> the rule-table row of its relative tolerance
TOLERANCE = {
    "cell_rise": "verify.tol_delay", "cell_fall": "verify.tol_delay",
    "rise_transition": "verify.tol_transition", "fall_transition": "verify.tol_transition",
    "capacitance": "verify.tol_capacitance", "rise_capacitance": "verify.tol_capacitance",
    "fall_capacitance": "verify.tol_capacitance",
    "rise_power": "verify.tol_power", "fall_power": "verify.tol_power", "clock_power": "verify.tol_power",
    "input_power": "verify.tol_power",
    "leakage_power": "verify.tol_leakage", "cell_leakage_power": "verify.tol_leakage",
    "max_capacitance": "verify.tol_transition",
}


@dataclass
class Check:
    corner: str
    cell: str
    entry: str          # Liberty entry type (or 'datasheet' / 'compare' for reported figures)
    where: str          # pin, related pin, sense, point ...
    liberty: float | None
    bench: float | None
    ok: bool
    note: str = ""
    # what the entry is, for readers that look one up (verify/datasheets.py): the pin it sits on,
    # the related pin, the sense or timing type, and the table point "i,j" ("i" in 1-D)
    pin: str = ""
    related: str = ""
    sense: str = ""
    point: str = ""

    def line(self) -> str:
        def f(x):
            return "-" if x is None else f"{x:.6g}"
        return (f"{'ok  ' if self.ok else 'FAIL'} {self.corner:13s} {self.cell:16s} {self.entry:18s} "
                f"{self.where:40s} lib {f(self.liberty):>12s} bench {f(self.bench):>12s}  {self.note}").rstrip()


def within(entry: str, lib: float, bench: float, r=None) -> tuple[bool, str]:
    """Does the Liberty value agree with the bench for this entry type?  (ok, tolerance text)."""
    r = r or rules_mod.load()
    tol = r[TOLERANCE[entry]]
    if entry in ("leakage_power", "cell_leakage_power"):
        floor = r["verify.leakage_floor"] * 1e-3          # pW -> nW (the Liberty's leakage unit)
        ok = abs(lib - bench) <= max(tol * abs(bench), floor)
        return ok, f"{tol:g} or {r['verify.leakage_floor']:g} pW"
    return abs(lib - bench) <= tol * abs(bench), f"{tol:g}"


def compare(corner, cell, entry, where, lib, bench, r=None, note="", **at) -> Check:
    """A Check of `lib` against `bench`; `at`: pin, related, sense, point."""
    if lib is None or bench is None:
        return Check(corner, cell, entry, where, lib, bench, False, note or "missing", **at)
    ok, tol = within(entry, lib, bench, r)
    return Check(corner, cell, entry, where, lib, bench, ok, note or f"tol {tol}", **at)
