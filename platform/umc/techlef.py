"""Write the umc tech LEF at run time (output under build/ only): the kit's sky130 metal
stack, read from $PDK_ROOT (sky130_fd_sc_hd nom tlef: layers, vias, via rules), minus the
kit's SITEs, plus our SITE from lef/umc_site.lef.  Track grid: tracks.tcl (from the rules)."""
from __future__ import annotations

import re
from pathlib import Path


def write(kit_tlef: Path, site_lef: Path, out: Path) -> Path:
    text = Path(kit_tlef).read_text()
    text = re.sub(r"^SITE\s+(\S+).*?^END\s+\1\s*$\n?", "", text, flags=re.S | re.M)
    site = Path(site_lef).read_text()
    m = re.search(r"^SITE\s+(\S+).*?^END\s+\1\s*$", site, flags=re.S | re.M)
    if not m:
        raise ValueError(f"{site_lef}:1: no SITE ... END block")
    body = text.rstrip()
    if not body.endswith("END LIBRARY"):
        raise ValueError(f"{kit_tlef}: no END LIBRARY")
    body = body[: -len("END LIBRARY")] + "\n" + m.group(0) + "\n\nEND LIBRARY\n"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(body)
    return out


def tracks_tcl(rules: dict, out: Path) -> Path:
    """make_tracks for li1/met1/met2 on the rule table's grid; met3+ take the tech LEF's."""
    li = (rules["li1.track_pitch"], rules["li1.track_offset"])
    m1 = (rules["met1.track_pitch"], rules["met1.track_offset"])
    m2 = (rules["met2.track_pitch"], rules["met2.track_offset"])
    lines = [
        "# generated from rules/umc.rules by platform/umc/techlef.py",
        f"make_tracks li1 -x_offset {li[1]} -x_pitch {li[0]} -y_offset {m1[1]} -y_pitch {m1[0]}",
        f"make_tracks met1 -x_offset {m1[1]} -x_pitch {m1[0]} -y_offset {m1[1]} -y_pitch {m1[0]}",
        f"make_tracks met2 -x_offset {m2[1]} -x_pitch {m2[0]} -y_offset {m2[1]} -y_pitch {m2[0]}",
        "make_tracks met3", "make_tracks met4", "make_tracks met5",
    ]
    out.write_text("\n".join(lines) + "\n")
    return out
