"""Sign-off of the merged block: Magic DRC, KLayout deck, netgen LVS, OpenSTA, Icarus."""
from __future__ import annotations

import os
import random
import re
import shutil
import subprocess
from pathlib import Path

from umcheck.errors import InputError


def _pdk() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise InputError("$PDK_ROOT", 0, "PDK_ROOT is not set")
    return Path(root) / "sky130A"


def _tool(name: str) -> str:
    p = shutil.which(name)
    if not p:
        raise InputError(name, 0, f"tool '{name}' not found on PATH")
    return p


def _run(cmd, cwd: Path, log: Path, check=True) -> str:
    """A sign-off tool run; no wall-clock limit (each tool's work is bounded by its input:
    the merged GDS, the netlist, the stated vector count)."""
    r = subprocess.run([str(x) for x in cmd], cwd=cwd, stdout=subprocess.PIPE,
                       stderr=subprocess.STDOUT, text=True)
    log.write_text(r.stdout)
    if check and r.returncode != 0:
        raise RuntimeError(f"{log}: {Path(str(cmd[0])).name} exited {r.returncode}\n{r.stdout[-1200:]}")
    return r.stdout


def _magic(script: str, work: Path, name: str) -> str:
    tcl = work / f"{name}.tcl"
    tcl.write_text(script)
    rc = _pdk() / "libs.tech" / "magic" / "sky130A.magicrc"
    return _run([_tool("magic"), "-dnull", "-noconsole", "-rcfile", rc, tcl], work, work / f"{name}.log")


# ---------------------------------------------------------------- DRC
def magic_drc(gds: Path, top: str, work: Path) -> tuple[int, str]:
    """drc(full) of the flattened block; returns (error count, report)."""
    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    rpt = work / f"{top}.magic_drc.rpt"
    rpt.unlink(missing_ok=True)
    _magic(f"""gds read {Path(gds).resolve()}
load {top}
flatten {top}_flat
load {top}_flat
select top cell
drc style drc(full)
drc check
drc catchup
set total [drc list count total]
if {{$total eq ""}} {{ set total 0 }}
set f [open {rpt} w]
puts $f "DRC_TOTAL $total"
foreach {{msg boxes}} [drc listall why] {{
    puts $f "RULE [llength $boxes] $msg"
    foreach b [lrange $boxes 0 20] {{ puts $f "  BOX $b" }}
}}
close $f
quit -noprompt
""", work, "magic_drc")
    if not rpt.is_file():
        raise RuntimeError(f"{work}/magic_drc.log: Magic wrote no DRC report")
    m = re.match(r"DRC_TOTAL (\d+)", rpt.read_text())
    if not m:
        raise RuntimeError(f"{rpt}:1: no DRC_TOTAL line")
    return int(m.group(1)), str(rpt)


def klayout_drc(gds: Path, top: str, work: Path, threads: int) -> tuple[int, str, dict]:
    import klayout.rdb as rdb
    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    deck = _pdk() / "libs.tech" / "klayout" / "drc" / "sky130A_mr.drc"
    report = work / f"{top}.lyrdb"
    report.unlink(missing_ok=True)
    _run([_tool("klayout"), "-b", "-r", deck, "-rd", f"input={Path(gds).resolve()}",
          "-rd", f"top_cell={top}", "-rd", f"report={report}", "-rd", "feol=1", "-rd", "beol=1",
          "-rd", "offgrid=1", "-rd", f"thr={threads}"], work, work / "klayout_drc.log")
    if not report.is_file():
        raise RuntimeError(f"{work}/klayout_drc.log: KLayout wrote no report {report}")
    db = rdb.ReportDatabase("")
    db.load(str(report))
    cats = {}
    for item in db.each_item():
        name = db.category_by_id(item.category_id()).name()
        cats[name] = cats.get(name, 0) + 1
    n = db.num_items()
    raw = report.read_text().count("<item>")
    if raw != n:
        raise RuntimeError(f"{report}: rdb counts {n} items, file has {raw}")
    return n, str(report), cats


# ---------------------------------------------------------------- LVS
def _subckts(path: Path) -> dict:
    """name -> port list of a SPICE/CDL file."""
    res, text = {}, Path(path).read_text()
    text = re.sub(r"\n\+", " ", text)
    for n, line in enumerate(text.splitlines(), 1):
        f = line.split()
        if f and f[0].lower() == ".subckt":
            if len(f) < 2:
                raise InputError(path, n, ".subckt without a name")
            res[f[1]] = [p for p in f[2:] if "=" not in p]
    return res


_MOD = re.compile(r"\bmodule\s+(\w+)\s*\((.*?)\)\s*;(.*?)\bendmodule", re.S)
_INST = re.compile(r"^\s*(\w+)\s+(\\?\S+)\s*\((.*?)\)\s*;", re.S | re.M)
_CONN = re.compile(r"\.(\w+)\s*\(\s*([^()]*?)\s*\)")
_DECL = re.compile(r"^\s*(input|output|inout|wire)\s+(\[\s*(\d+)\s*:\s*(\d+)\s*\])?\s*([^;]+);", re.M)


def _net(n: str) -> str:
    n = n.strip()
    if n.startswith("\\"):
        n = n[1:].strip()
    return n


def parse_netlist(path: Path, top: str):
    """Structural Verilog from openroad write_verilog: (ports in order, {port: dir},
    [(cell, inst, {pin: net})])."""
    text = re.sub(r"//[^\n]*", "", Path(path).read_text())
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.S)
    mods = {m.group(1): m for m in _MOD.finditer(text)}
    if top not in mods:
        raise InputError(path, 0, f"no module {top}")
    m = mods[top]
    body = m.group(3)
    if re.search(r"^\s*assign\b", body, re.M):
        raise InputError(path, 0, "netlist has assign statements (ports shorted or renamed)")
    dirs, order = {}, []
    for kind, _, msb, lsb, names in _DECL.findall(body):
        if kind == "wire":
            continue
        for nm in (x.strip() for x in names.split(",")):
            nm = _net(nm)
            if msb:
                hi, lo = int(msb), int(lsb)
                step = -1 if hi >= lo else 1
                bits = [f"{nm}[{i}]" for i in range(hi, lo + step, step)]
            else:
                bits = [nm]
            for b in bits:
                dirs[b] = kind
                order.append(b)
    insts = []
    for im in _INST.finditer(body):
        cell, inst, conns = im.group(1), _net(im.group(2)), im.group(3)
        if cell in ("input", "output", "inout", "wire", "assign"):
            continue
        pins = {p: _net(nt) for p, nt in _CONN.findall(conns)}
        insts.append((cell, inst, pins))
    return order, dirs, insts


def spice_name(n: str) -> str:
    return n.replace("\\", "")


def verilog_to_spice(netlist: Path, top: str, cdl: Path, out: Path, power: str, ground: str) -> Path:
    """Routed Verilog (with power pins) -> SPICE top subckt that instantiates the CDL cells;
    the CDL is included so netgen reads one file."""
    order, dirs, insts = parse_netlist(netlist, top)
    subs = _subckts(cdl)
    ports = [p for p in order if p not in (power, ground)] + [power, ground]
    # the CDL names devices as the kit's CDL does (M lines, short model names); netgen's
    # sky130 setup matches the full sky130_fd_pr__ names that Magic extracts
    cells_sp = out.with_name(Path(cdl).stem + ".cells.spice")
    conv = []
    for line in Path(cdl).read_text().splitlines():
        m = re.match(r"^M(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(.*)$", line)
        if m and not m.group(6).startswith("sky130_fd_pr__"):
            line = f"XM{m.group(1)} {m.group(2)} {m.group(3)} {m.group(4)} {m.group(5)} " \
                   f"sky130_fd_pr__{m.group(6)} {m.group(7)}"
        conv.append(line)
    cells_sp.write_text("\n".join(conv) + "\n")
    lines = [f"* {top}: from {netlist} with cells of {cdl}", f".include {cells_sp.resolve()}", "",
             f".subckt {top} " + " ".join(spice_name(p) for p in ports)]
    for cell, inst, pins in insts:
        if cell not in subs:
            raise InputError(cdl, 0, f"no .subckt {cell} (used by {inst} in {netlist})")
        nodes = []
        for p in subs[cell]:
            if p in pins and pins[p]:
                nodes.append(spice_name(pins[p]))
            elif p in ("VPWR", "VPB"):
                nodes.append(power)
            elif p in ("VGND", "VNB"):
                nodes.append(ground)
            else:  # an unused output (e.g. LO of a conb used as tie-high): its own node
                nodes.append(f"nc_{spice_name(inst)}_{p}")
        lines.append(f"X{spice_name(inst)} " + " ".join(nodes) + f" {cell}")
    lines += [".ends", ""]
    out.write_text("\n".join(lines))
    return out


def extract(gds: Path, top: str, work: Path) -> Path:
    out = work / f"{top}.ext.spice"
    out.unlink(missing_ok=True)
    _magic(f"""gds read {Path(gds).resolve()}
load {top}
flatten {top}_flat
load {top}_flat
select top cell
cd {work}
extract path {work}
extract do local
extract all
ext2spice lvs
ext2spice -o {out}
quit -noprompt
""", work, "extract")
    if not out.is_file():
        raise RuntimeError(f"{work}/extract.log: Magic wrote no netlist")
    return out


def lvs(gds: Path, top: str, schematic: Path, work: Path) -> tuple[bool, str]:
    """Clean = `Circuits match uniquely.`, no property errors, same top ports."""
    work = Path(work).resolve()
    ext = extract(gds, top, work)
    comp = work / "comp.out"
    comp.unlink(missing_ok=True)
    setup = _pdk() / "libs.tech" / "netgen" / "sky130A_setup.tcl"
    _run([_tool("netgen"), "-batch", "lvs", f"{ext} {top}_flat", f"{schematic} {top}", setup,
          comp, "-json"], work, work / "netgen.log")
    if not comp.is_file():
        return False, f"netgen wrote no {comp}"
    text = comp.read_text()
    reasons = []
    if "Circuits match uniquely." not in text:
        reasons.append("circuits do not match")
    if "Property errors were found" in text:
        reasons.append("property errors")
    lay = set(_subckts(ext).get(f"{top}_flat", []))
    sch = set(_subckts(schematic).get(top, []))
    if lay != sch:
        reasons.append(f"ports differ: layout-only {sorted(lay - sch)}, schematic-only {sorted(sch - lay)}")
    ndev = len(re.findall(r"^X\S*\s.*sky130_fd_pr__", ext.read_text(), re.M))
    if reasons:
        return False, "; ".join(reasons) + f" ({comp})"
    return True, f"match, {ndev} devices, {len(lay)} ports"


# ---------------------------------------------------------------- STA
def sta(lib: Path, netlist: Path, top: str, sdc: Path, spef: Path | None, work: Path, corner: str) -> dict:
    rpt = work / f"sta_{corner}.rpt"
    tcl = work / f"sta_{corner}.tcl"
    tcl.write_text(f"""read_liberty {lib}
read_verilog {netlist}
link_design {top}
read_sdc {sdc}
{f'read_spef {spef}' if spef else ''}
report_checks -path_delay max -format full_clock_expanded -fields {{slew cap input_pins}} -digits 3 > {rpt}
report_checks -path_delay min -digits 3 >> {rpt}
report_check_types -max_slew -max_capacitance -violators >> {rpt}
set u [llength [get_pins -quiet -hierarchical *]]
puts "WNS [sta::worst_slack_cmd max]"
report_checks -unconstrained -path_delay max -digits 3 >> {rpt}.unconstrained
exit
""")
    text = _run([_tool("sta"), "-no_splash", "-exit", tcl], work, work / f"sta_{corner}.log")
    body = rpt.read_text() if rpt.is_file() else ""
    m = re.search(r"^\s*(-?[\d.]+)\s+slack", body, re.M)
    arr = re.search(r"^\s*(-?[\d.]+)\s+data arrival time", body, re.M)
    sp = re.search(r"Startpoint:\s*(\S+).*?Endpoint:\s*(\S+)", body, re.S)
    return {"slack": float(m.group(1)) if m else None,
            "arrival": float(arr.group(1)) if arr else None,
            "path": f"{sp.group(1)} -> {sp.group(2)}" if sp else None,
            "report": str(rpt), "unconstrained": None,
            "text": body.split("\n\n\n")[0][:4000]}


# ---------------------------------------------------------------- simulation
def _ports(path: Path, top: str):
    """[(input|output, name, width)] of an ANSI-style module header."""
    text = re.sub(r"//[^\n]*", "", Path(path).read_text())
    m = re.search(rf"\bmodule\s+{top}\b\s*(#\s*\((.*?)\)\s*)?\((.*?)\)\s*;", text, re.S)
    if not m:
        raise InputError(path, 0, f"no module {top} with an ANSI port list")
    params = {k: int(v) for k, v in re.findall(r"(\w+)\s*=\s*(\d+)", m.group(2) or "")}
    res, kind, w = [], None, 1
    for item in m.group(3).split(","):
        item = item.strip()
        d = re.match(r"(input|output)\b\s*(?:wire\b|reg\b)?\s*(?:\[(.+?):(.+?)\])?\s*(\w+)$", item)
        if d:
            kind = d.group(1)
            w = 1
            if d.group(2):
                hi = eval(d.group(2), {}, dict(params))  # noqa: S307 (our own RTL header)
                lo = eval(d.group(3), {}, dict(params))  # noqa: S307
                w = abs(hi - lo) + 1
            res.append((kind, d.group(4), w))
        elif re.fullmatch(r"\w+", item) and kind:
            res.append((kind, item, w))
        else:
            raise InputError(path, 0, f"cannot read port {item!r} of {top}")
    return res


def simulate(netlist: Path, top: str, ref: Path, ref_top: str, models: list[Path], work: Path,
             vectors: int = 2000, seed: int = 6, clock: str | None = None,
             extra: list[dict] | None = None, defines: list[str] | None = None) -> dict:
    """Icarus: the routed netlist (cell models) against the behavioural reference.

    Every vector is applied with `clock` low (precharge of the dynamic cells: inputs may only
    change then), the outputs compared, then `clock` raised (evaluate) and the outputs compared
    again before the next vector; without a clock each vector is compared once.  `extra`:
    vectors given as {port: value} (ports left out are 0), applied first.  `defines`: Verilog
    macros for the netlist (e.g. the RTL itself with UMC_PDL_AND8)."""
    ports = _ports(ref, ref_top)
    if clock is not None and not any(k == "input" and n == clock and w == 1 for k, n, w in ports):
        raise InputError(ref, 0, f"{ref_top} has no 1-bit input {clock}")
    ins = [(n, w) for k, n, w in ports if k == "input" and n != clock]
    outs = [(n, w) for k, n, w in ports if k == "output"]
    if not ins or not outs:
        raise InputError(ref, 0, "reference has no inputs or no outputs")
    nin = sum(w for _, w in ins)
    nout = sum(w for _, w in outs)
    decl = [f"  reg  [{nin-1}:0] vin;", f"  wire [{nout-1}:0] got, exp;"]
    conn_dut, conn_ref = [], []
    lo = 0
    offset = {}
    for n, w in ins:
        conn_dut.append(f".{n}(vin[{lo + w - 1}:{lo}])")
        offset[n] = (lo, w)
        lo += w
    if clock is not None:
        decl.append(f"  reg  {clock};")
        conn_dut.append(f".{clock}({clock})")
    conn_ref = list(conn_dut)
    lo = 0
    for n, w in outs:
        conn_dut.append(f".{n}(got[{lo + w - 1}:{lo}])")
        conn_ref.append(f".{n}(exp[{lo + w - 1}:{lo}])")
        lo += w
    vecs = []
    for e in extra or []:
        v = 0
        for n, val in e.items():
            if n not in offset:
                raise InputError(ref, 0, f"vector names {n!r}, not a data input of {ref_top}")
            o, w = offset[n]
            v |= (val & ((1 << w) - 1)) << o
        vecs.append(v)
    rng = random.Random(seed)
    vecs += [0, (1 << nin) - 1] + [1 << i for i in range(nin)] + [((1 << nin) - 1) ^ (1 << i) for i in range(nin)]
    vecs += [rng.getrandbits(nin) for _ in range(max(0, vectors - len(vecs)))]
    vfile = work / "vectors.hex"
    vfile.write_text("\n".join(f"{v:x}" for v in vecs) + "\n")
    check = """      if (got !== exp) begin
        bad = bad + 1;
        if (phase) bad1 = bad1 + 1;
        if (bad <= 10) $display("MISMATCH phase=%0d vin=%h got=%h exp=%h", phase, vin, got, exp);
      end"""
    if clock is None:
        body = f"      vin = mem[i]; phase = 0;\n      #5;\n{check}"
    else:
        body = (f"      {clock} = 1'b0; phase = 0;\n      #1 vin = mem[i];\n      #4;\n{check}\n"
                f"      {clock} = 1'b1; phase = 1;\n      #5;\n{check}")
    tb = work / "tb.v"
    tb.write_text(f"""`timescale 1ns/1ps
module tb;
{chr(10).join(decl)}
  reg [{nin-1}:0] mem [0:{len(vecs)-1}];
  integer i, bad, bad1, phase;
  {top} dut ({', '.join(conn_dut)});
  {ref_top} ref ({', '.join(conn_ref)});
  initial begin
    $readmemh("{vfile}", mem);
    bad = 0; bad1 = 0;
    for (i = 0; i < {len(vecs)}; i = i + 1) begin
{body}
    end
    $display("SIM_VECTORS %0d", i);
    $display("SIM_MISMATCHES %0d", bad);
    $display("SIM_MISMATCHES_EVALUATE %0d", bad1);
    $finish;
  end
endmodule
""")
    vvp = work / "tb.vvp"
    _run([_tool("iverilog"), "-g2005", "-o", vvp, "-s", "tb"] + [f"-D{d}" for d in defines or []]
         + [tb, netlist, ref] + list(models),
         work, work / "iverilog.log")
    text = _run([_tool("vvp"), "-n", vvp], work, work / "sim.log")
    v = re.search(r"SIM_VECTORS (\d+)", text)
    b = re.search(r"SIM_MISMATCHES (\d+)", text)
    if not v or not b:
        raise RuntimeError(f"{work}/sim.log: no SIM_VECTORS/SIM_MISMATCHES line")
    e = re.search(r"SIM_MISMATCHES_EVALUATE (\d+)", text)
    res = {"vectors": int(v.group(1)), "mismatches": int(b.group(1)), "log": str(work / "sim.log"),
           "phases": 1 if clock is None else 2}
    if clock is not None:
        # mismatches with the clock high (evaluate) and low (precharge; inputs just changed)
        res["evaluate_mismatches"] = int(e.group(1))
        res["precharge_mismatches"] = res["mismatches"] - res["evaluate_mismatches"]
    return res
