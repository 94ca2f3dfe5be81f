"""LVS: Magic extraction of the cell GDS, netgen against schematics/<cell>.spice."""
from __future__ import annotations

from pathlib import Path

from . import netlist
from .extnet import ExtNets
from .common import magic, need_file, pdk, run, template, tool


def extract(gds: Path, top: str, work: Path) -> Path:
    gds, work = Path(gds).resolve(), Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    out = work / f"{top}.lvs.spice"
    out.unlink(missing_ok=True)
    tcl = work / "extract_lvs.tcl"
    tcl.write_text(template("extract_lvs.tcl", GDS=gds, TOP=top, OUT=out, WORK=work))
    log = magic(tcl, work, work / "extract_lvs.log")
    if not out.is_file():
        raise RuntimeError(f"{tcl}: Magic wrote no netlist\n{log[-800:]}")
    return out


def lvs(gds: Path, top: str, schematic: Path, work: Path) -> tuple[bool, str]:
    """Returns (clean, one-line reason). Clean = `Circuits match uniquely.`, no property
    errors, and the extracted subckt has exactly the schematic's ports."""
    schematic = need_file(Path(schematic).resolve(), "schematic")
    work = Path(work).resolve()
    ext = extract(gds, top, work)
    comp = work / "comp.out"
    comp.unlink(missing_ok=True)
    setup = pdk() / "libs.tech" / "netgen" / "sky130A_setup.tcl"
    run([tool("netgen"), "-batch", "lvs", f"{ext} {top}", f"{schematic} {top}", str(setup),
         str(comp), "-json"], work, work / "netgen.log")
    if not comp.is_file():
        return False, f"netgen wrote no {comp}"
    text = comp.read_text()
    ex = netlist.subckt(ext, top)
    ext_ports = ExtNets(ext.parent / f"{top}.ext").ports
    sc = netlist.subckt(schematic, top)
    reasons = []
    nets = ExtNets(ext.parent / f"{top}.ext")
    if not ex["devices"] and not sc["devices"] and "has no elements" in text:
        # netgen does not compare cells without devices ("Not checked"): compare here —
        # no devices either side, same ports, VPWR and VGND apart.
        if sorted(set(ext_ports)) != sorted(set(sc["ports"])):
            reasons.append(f"layout ports {sorted(set(ext_ports))} != schematic {sorted(set(sc['ports']))}")
        if nets.same("VPWR", "VGND"):
            reasons.append("VPWR shorted to VGND")
        if reasons:
            return False, "; ".join(reasons)
        return True, "no devices either side, ports equal (netgen cannot compare empty cells)"
    if "Circuits match uniquely." not in text:
        reasons.append("circuits do not match")
    if "Property errors were found" in text:
        reasons.append("property errors")
    if sorted(set(ext_ports)) != sorted(set(sc["ports"])):
        reasons.append(f"layout ports {sorted(set(ext_ports))} != schematic {sorted(set(sc['ports']))}")
    devs = ", ".join(sorted({d[1] for d in ex["devices"]})) or "no devices"
    if reasons:
        return False, "; ".join(reasons) + f" (extracted {len(ex['devices'])} dev: {devs}; {comp})"
    return True, f"match, {len(ex['devices'])} devices ({devs})"
