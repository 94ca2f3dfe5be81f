"""Plant one fault into the power of one input pin of a cell, on a copy of a Liberty text, for
tests/test_sta_power.py.

The form these faults are made for (char/liberty.py state_power(), an input whose output edge
follows it in one state of the other inputs and opposes it in another, like A of xor2): on the
output pin, internal_power groups related to the input (no `when`); on the input pin itself,
an internal_power group without related_pin, with a `when` naming the state it is for, whose
rise_power / fall_power (per edge of the input) add that state's energy difference.

Each function returns the text with only the planted change (every other byte kept; numbers it
writes are "%.6g") and raises ValueError when the groups are not there or the change would
leave the text as it was.  The groups are found with the brace scanner of
tests/cases/verify/plant_lib.py.
"""
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "verify"))
import plant_lib  # noqa: E402

_WHEN = re.compile(r'\n[ \t]*when\s*:\s*"[^"]*"\s*;')


def output_groups(text, cell, out_pin, related_pin):
    """The internal_power groups of out_pin with that related_pin, in file order."""
    return plant_lib._related(text, plant_lib._pin(text, cell, out_pin).kids("internal_power"), related_pin)


def own_groups(text, cell, pin):
    """The internal_power groups of pin without a related_pin (the pin's own energy), in file order."""
    return [g for g in plant_lib._pin(text, cell, pin).kids("internal_power") if "related_pin" not in g.attrs(text)]


def state_group(text, cell, pin):
    """The one internal_power group of pin's own with a `when` (the state it adds energy in)."""
    found = [g for g in own_groups(text, cell, pin) if "when" in g.attrs(text)]
    if len(found) != 1:
        raise ValueError(f"{cell}/{pin}: {len(found)} internal_power groups of its own with a `when`, want one "
                         "(the Liberty is not in the form of char/liberty.py state_power())")
    return found[0]


def state_when(text, cell, pin):
    """The `when` of that group."""
    return state_group(text, cell, pin).attrs(text)["when"][0]


def complement_when(text, cell, pin):
    """The `when` of pin's state group replaced by its complement: its energy difference is
    added in the other state."""
    value, s, e = state_group(text, cell, pin).attrs(text)["when"]
    return plant_lib._changed(text, text[:s] + f"!({value})" + text[e:], f"complement_when {cell}/{pin}")


def drop_when(text, cell, pin):
    """The `when` statement of pin's state group removed (a tool then adds the group in every state)."""
    g = state_group(text, cell, pin)
    base, body = g.own(text)
    edits = [(base + m.start(), base + m.end(), "") for m in _WHEN.finditer(body)]
    if len(edits) != 1:
        raise ValueError(f"drop_when {cell}/{pin}: {len(edits)} `when` statements found, want one")
    return plant_lib._changed(text, plant_lib._finish(text, edits), f"drop_when {cell}/{pin}")


def scale_power(text, cell, out_pin, pin, factor):
    """Every value of the rise_power and fall_power tables of the power related to pin times
    factor: out_pin's groups related to pin and pin's own groups (both must be there)."""
    out, own = output_groups(text, cell, out_pin, pin), own_groups(text, cell, pin)
    if not out or not own:
        raise ValueError(f"scale_power {cell}: {len(out)} internal_power groups of {out_pin} from {pin} and "
                         f"{len(own)} of {pin}'s own, want both")
    edits = []
    for g in out + own:
        for kind in ("rise_power", "fall_power"):
            for t in g.kids(kind):
                _, rows = plant_lib._values(text, t)
                edits += [(s, e, "%.6g" % (x * factor)) for row in rows for s, e, x in row]
    if not edits:
        raise ValueError(f"scale_power {cell}/{pin}: no power table")
    return plant_lib._changed(text, plant_lib._finish(text, edits), f"scale_power {cell}/{pin}")
