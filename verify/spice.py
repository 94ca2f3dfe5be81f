"""One ngspice process per cell and corner, driven through its pipe mode (`ngspice -p`).

The deck holds the device under test, its supply and input sources and its loads, and the
models of the corner (model_lines(): the kit's `libs.tech/combined/sky130.lib.spice` section
of the corner as the kit ships it, with its parameter and continuous model files and without
its legacy discrete models), read once per process.  Each measurement then changes sources and loads with
`alter`, runs one transient and writes the saved vectors to a binary raw file in the run
folder, which `Session.tran` reads back as {vector: [values]}.  The run folder holds the
deck, its `.spiceinit` (one thread, the kit's settings) and the raw file of the last run; no
other process writes there.
"""
from __future__ import annotations

import resource
import shutil
import struct
import subprocess
from pathlib import Path

from umcheck import rules as rules_mod
from umcheck.errors import InputError

from .extract import kit_root

SPICEINIT = """* the independent bench's ngspice settings
set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
set filetype=binary
"""


def cpu_seconds() -> float:
    """CPU seconds of this process and of its finished children (the ngspice and Magic runs)."""
    a, b = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return a.ru_utime + a.ru_stime + b.ru_utime + b.ru_stime


def model_lines(process: str) -> list[str]:
    """The deck lines of the kit's model section `process` (tt, ss, ff, ...) of
    libs.tech/combined/sky130.lib.spice: its `.param` lines and its includes of `continuous/`
    (parameters, global, fet, bjt, diode, resistor and capacitor models), every path absolute.
    The section's other includes are the legacy discrete models (`corners/`, `rescap/`: RF
    devices, vpp capacitors, SONOS, SRAM cells), which no standard cell instantiates and which
    take 4 of the 4.2 CPU-s of loading the section; a deck that needed one fails in ngspice
    (unknown subcircuit), and tests/test_verify_models.py shows the same digits as the whole
    section on a cell at every corner."""
    lib = kit_root() / "libs.tech" / "combined" / "sky130.lib.spice"
    try:
        text = lib.read_text()
    except OSError as e:
        raise InputError(lib, 0, f"cannot read the kit's model library ({e.strerror})")
    lines = text.splitlines()
    try:
        a = next(i for i, s in enumerate(lines) if s.split()[:2] == [".lib", process])
        b = next(i for i in range(a, len(lines)) if lines[i].split()[:2] == [".endl", process])
    except StopIteration:
        raise InputError(lib, 0, f"no section '{process}'")
    out = [f"* {lib} section {process}: parameters and continuous models"]
    for n in range(a + 1, b):
        words = lines[n].split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".param":
            out.append(lines[n])
        elif words[0].lower() == ".include":
            path = words[1].strip('"')
            if path.startswith("continuous/"):
                out.append(f".include {lib.parent / path}")
        else:
            raise InputError(lib, n + 1, f"section {process}: line not understood: {lines[n]!r}")
    if not any(s.startswith(".include") for s in out):
        raise InputError(lib, a + 1, f"section {process} includes no continuous models")
    return out


def read_raw(path: Path) -> dict[str, list[float]]:
    """A binary ngspice raw file of one real plot -> {vector name (lower case): values}."""
    data = Path(path).read_bytes()
    head_end = data.find(b"Binary:\n")
    if head_end < 0:
        raise InputError(path, 0, "not a binary raw file")
    head = data[:head_end].decode(errors="replace").splitlines()
    nvar = npts = None
    names: list[str] = []
    for k, line in enumerate(head):
        if line.startswith("No. Variables:"):
            nvar = int(line.split(":")[1])
        elif line.startswith("No. Points:"):
            npts = int(line.split(":")[1])
        elif line.startswith("Flags:") and "complex" in line:
            raise InputError(path, k + 1, "complex plot: a transient was expected")
        elif line.startswith("Variables:"):
            names = [head[k + 1 + i].split()[1].lower() for i in range(nvar or 0)]
    if not nvar or npts is None or len(names) != nvar:
        raise InputError(path, 0, "raw header without variables")
    body = data[head_end + len(b"Binary:\n"):]
    npts = min(npts, len(body) // (8 * nvar))
    flat = struct.unpack(f"<{npts * nvar}d", body[:npts * nvar * 8])
    return {n: list(flat[i::nvar]) for i, n in enumerate(names)}


class Session:
    """ngspice on `deck_lines` in the folder `run`; commands in, tagged output back."""

    def __init__(self, deck_lines: list[str], run: Path):
        exe = shutil.which("ngspice")
        if not exe:
            raise InputError("ngspice", 0, "tool 'ngspice' not found on PATH")
        r = rules_mod.load()
        self.run = Path(run).resolve()
        self.run.mkdir(parents=True, exist_ok=True)
        (self.run / ".spiceinit").write_text(SPICEINIT)
        limits = (f".option itl1={int(r['run.spice_itl1'])} itl2={int(r['run.spice_itl2'])} "
                  f"itl4={int(r['run.spice_itl4'])}")
        self.deck = self.run / "bench.sp"
        self.deck.write_text("\n".join(deck_lines[:1] + [limits] + deck_lines[1:] + [".end"]) + "\n")
        self.log = open(self.run / "bench.out", "w")
        self.p = subprocess.Popen([exe, "-p", self.deck.name], cwd=self.run, stdin=subprocess.PIPE,
                                  stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.n = 0
        out = self.cmd("echo loaded")
        if any("error" in line.lower() and "warning" not in line.lower() for line in out):
            bad = [line for line in out if "error" in line.lower()][:3]
            self.close()
            raise InputError(self.deck, 0, "ngspice: " + " | ".join(s.strip() for s in bad))

    def cmd(self, text: str) -> list[str]:
        """Send control lines; the output lines up to a unique end mark."""
        self.n += 1
        mark = f"END_OF_COMMAND_{self.n}"
        self.p.stdin.write(text.rstrip("\n") + f"\necho {mark}\n")
        self.p.stdin.flush()
        out = []
        for line in self.p.stdout:
            self.log.write(line)
            if line.strip() == mark:
                return out
            out.append(line)
        raise RuntimeError(f"{self.deck}: ngspice ended (see {self.run / 'bench.out'})")

    def tran(self, step_ps: float, stop_ns: float, vectors: list[str]) -> dict[str, list[float]]:
        """One transient (largest internal step `step_ps`) -> {'time': [...], vector: [...]}."""
        raw = self.run / "last.raw"
        raw.unlink(missing_ok=True)
        out = self.cmd(f"save {' '.join(vectors)}\n"
                       f"tran {step_ps:.6g}p {stop_ns:.9g}n 0 {step_ps:.6g}p\n"
                       f"write {raw.name}\ndestroy all")
        if not raw.is_file():
            tail = " | ".join(s.strip() for s in out[-4:])
            raise RuntimeError(f"{self.deck}: transient to {stop_ns:g} ns failed: {tail}")
        return read_raw(raw)

    def op(self, vectors: list[str]) -> dict[str, float]:
        """The DC operating point of the present sources -> {vector: value}."""
        out = self.cmd("op\n" + "\n".join(f"print {v}" for v in vectors) + "\ndestroy all")
        vals = {}
        for line in out:
            parts = line.split("=")
            if len(parts) == 2 and parts[0].strip().lower() in vectors:
                vals[parts[0].strip().lower()] = float(parts[1])
        miss = [v for v in vectors if v not in vals]
        if miss:
            raise RuntimeError(f"{self.deck}: operating point without {miss}: {' | '.join(out[-4:])}")
        return vals

    def close(self):
        if self.p.poll() is None:
            try:
                self.p.stdin.write("quit\n")
                self.p.stdin.flush()
            except BrokenPipeError:
                pass
            self.p.wait()
        self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()
