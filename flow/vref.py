"""Expected outputs from the Verilog model: iverilog runs a testbench enumerating
every input vector of verilog/<cell>.v."""
from __future__ import annotations

import itertools
import subprocess
from pathlib import Path

from umcheck.errors import InputError

from .common import VERILOG_DIR, need_file, tool, verilog_ports


def vectors(n_inputs: int) -> list[tuple[int, ...]]:
    """Every input combination in binary order, then the first again: the walk is a closed
    cycle, so every output that changes at all both rises and falls (as many times each),
    and the first vector is also reached from the last (not only from the DC start)."""
    combos = list(itertools.product((0, 1), repeat=n_inputs))
    return combos + combos[:1] if n_inputs else [()]


def expected(cell: str, work: Path, vdir: Path | None = None) -> tuple[list[str], list[str], list[tuple], list[tuple]]:
    """(inputs, outputs, vectors, expected output tuples) from simulating the model."""
    vdir = Path(vdir or VERILOG_DIR)
    model = need_file(vdir / f"{cell}.v", "Verilog model").resolve()
    ins, outs = verilog_ports(cell, vdir)
    vecs = vectors(len(ins))
    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    tb = work / f"tb_{cell}.v"
    lines = ["`timescale 1ns / 1ps", "module tb;"]
    lines += [f"  reg {i};" for i in ins] + [f"  wire {o};" for o in outs]
    conn = ", ".join(f".{p}({p})" for p in ins + outs)
    lines.append(f"  {cell} dut ({conn});")
    lines.append("  initial begin")
    for v in vecs:
        lines += [f"    {i} = 1'b{b};" for i, b in zip(ins, v)]
        fmt = " ".join("%b" for _ in outs)
        args = "".join(f", {o}" for o in outs)
        lines.append(f'    #1 $display("VEC {"".join(map(str, v)) or "-"} {fmt}"{args});')
    lines += ["    $finish;", "  end", "endmodule"]
    tb.write_text("\n".join(lines) + "\n")
    exe = work / f"tb_{cell}.vvp"
    r = subprocess.run([tool("iverilog"), "-o", str(exe), str(tb), str(model)],
                       capture_output=True, text=True)
    if r.returncode:
        raise InputError(model, 0, f"iverilog failed: {(r.stderr or r.stdout).strip().splitlines()[0]}")
    r = subprocess.run([tool("vvp"), "-n", str(exe)], capture_output=True, text=True)
    got = [l.split()[2:] for l in r.stdout.splitlines() if l.startswith("VEC ")]
    if len(got) != len(vecs):
        raise InputError(model, 0, f"testbench printed {len(got)} of {len(vecs)} vectors")
    exp = []
    for v, g in zip(vecs, got):
        if any(x not in ("0", "1") for x in g):
            raise InputError(model, 0, f"model gives {g} for inputs {v} (not 0/1)")
        exp.append(tuple(int(x) for x in g))
    return ins, outs, vecs, exp


def expected_clocked(cell: str, work: Path, clocks: list[str], pre: dict, vdir: Path | None = None):
    """A dynamic cell's model walked one clock cycle per data vector: precharge (CLK = 0,
    CLKB = 1) with the data inputs at their precharge values `pre`, then evaluate with the
    vector. Returns (data inputs, outputs, vectors, expected in precharge, expected in evaluate)."""
    vdir = Path(vdir or VERILOG_DIR)
    model = need_file(vdir / f"{cell}.v", "Verilog model").resolve()
    ports, outs = verilog_ports(cell, vdir)
    ins = [p for p in ports if p not in clocks]
    if set(clocks) - set(ports) or set(pre) != set(ins):
        raise InputError(model, 0, f"clocked walk: model inputs {ports}, clocks {clocks}, precharge values for {sorted(pre)}")
    vecs = vectors(len(ins))
    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    tb = work / f"tbc_{cell}.v"
    lines = ["`timescale 1ns / 1ps", "module tb;"]
    lines += [f"  reg {i};" for i in ins + clocks] + [f"  wire {o};" for o in outs]
    lines.append(f"  {cell} dut ({', '.join(f'.{p}({p})' for p in ins + clocks + outs)});")
    fmt, args = " ".join("%b" for _ in outs), "".join(f", {o}" for o in outs)
    lines.append("  initial begin")
    for v in vecs:
        lines += [f"    {c} = 1'b{int(c == 'CLKB')};" for c in clocks]
        lines += ["    #0.5;"] + [f"    {i} = 1'b{pre[i]};" for i in ins]
        lines.append(f'    #1 $display("PRE {fmt}"{args});')
        lines += [f"    {c} = 1'b{int(c == 'CLK')};" for c in clocks]
        lines += ["    #0.5;"] + [f"    {i} = 1'b{b};" for i, b in zip(ins, v)]
        lines.append(f'    #1 $display("EVAL {fmt}"{args});')
    lines += ["    $finish;", "  end", "endmodule"]
    tb.write_text("\n".join(lines) + "\n")
    exe = work / f"tbc_{cell}.vvp"
    r = subprocess.run([tool("iverilog"), "-o", str(exe), str(tb), str(model)], capture_output=True, text=True)
    if r.returncode:
        raise InputError(model, 0, f"iverilog failed: {(r.stderr or r.stdout).strip().splitlines()[0]}")
    r = subprocess.run([tool("vvp"), "-n", str(exe)], capture_output=True, text=True)
    res = {"PRE": [], "EVAL": []}
    for line in r.stdout.splitlines():
        f = line.split()
        if f and f[0] in res:
            if any(x not in ("0", "1") for x in f[1:]):
                raise InputError(model, 0, f"model gives {f[1:]} in {f[0]} (not 0/1)")
            res[f[0]].append(tuple(int(x) for x in f[1:]))
    if len(res["PRE"]) != len(vecs) or len(res["EVAL"]) != len(vecs):
        raise InputError(model, 0, f"clocked testbench printed {len(res['EVAL'])} of {len(vecs)} cycles")
    return ins, outs, vecs, res["PRE"], res["EVAL"]
