"""One run folder per worker: every ngspice run that runs at the same time as another runs in a
folder of its own, where it alone writes its deck, log, waveform and `.spiceinit`.

Each test runs real workers at once, as the code does, with `ngspice` on PATH replaced by a
wrapper that records, for every run, its start and end time, its working folder, its deck and
the folder's listing when it starts and when it ends; then checks (folder_problems()):

* the workers really ran at once (at least two runs overlap in time), else nothing is shown;
* the set of run folders is exactly the expected layout (one per worker, all distinct);
* two runs that overlap never share a folder, and neither folder is inside the other;
* every deck lies in the folder its run works in (ngspice reads `.spiceinit` from there);
* a worker's folder holds only `.spiceinit` and files of the decks run there (deck, log,
  waveform), at the start and at the end of every run and after the whole job;
* every run folder has its own `.spiceinit` with one thread (`set num_threads=1`);
* the shared folder above the workers (PEX, model vectors, margins.json) holds no
  `.spiceinit` and no deck or log.

What the old shared-folder code does and what this catches (checked by running these tests
against it before the change, see test_checker_catches_the_old_shared_layout for the same
records kept as a fixed case):
* flow/sim.py wrote both corners' decks into `work/` and each corner thread rewrote
  `work/.spiceinit`: the tt and ss runs overlap in one folder, the folder set is {work}, not
  {work/tt, work/ss}, and the shared folder holds `.spiceinit` and decks.
* flow/margins.py ran the decks of one corner at once in `work/<corner>/`: overlapping runs
  in one folder holding another deck's files.
* char/run.py ran the probe parts (and then the grid parts) of a cell at once in
  `run/<corner>/<cell>/`: the same.
"""
from __future__ import annotations

import json
import os
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from char import run as char_run  # noqa: E402
from flow import margins, sim  # noqa: E402

WRAPPER = """#!{python}
import json, os, subprocess, sys, time
cwd = os.getcwd()
# rendezvous: a run waits (at most MEET_POLLS polls) until a second run has started, so workers
# that run at once overlap even when each deck takes a fraction of a second; runs made one
# after the other never meet, and the overlap check reports it
start = os.path.join({rec!r}, "started")
os.makedirs(start, exist_ok=True)
open(os.path.join(start, str(os.getpid())), "w").close()
for _ in range({polls}):
    if len(os.listdir(start)) >= 2:
        break
    time.sleep(0.05)
t0 = time.time()
before = sorted(os.listdir(cwd))
rc = subprocess.call([{real!r}] + sys.argv[1:])
after = sorted(os.listdir(cwd))
rec = dict(pid=os.getpid(), t0=t0, t1=time.time(), cwd=cwd, args=sys.argv[1:], before=before, after=after)
with open(os.path.join({rec!r}, "%d.json" % os.getpid()), "w") as f:
    json.dump(rec, f)
sys.exit(rc)
"""


MEET_POLLS = 200          # 50 ms each: how long a first run waits for a second before it goes alone


@pytest.fixture
def traced(tmp_path, monkeypatch):
    """`ngspice` on PATH is a recording wrapper around the real one; returns the record folder."""
    real = shutil.which("ngspice")
    assert real, "ngspice not on PATH"
    rec, bindir = tmp_path / "ngspice_runs", tmp_path / "bin"
    rec.mkdir()
    bindir.mkdir()
    w = bindir / "ngspice"
    w.write_text(WRAPPER.format(python=sys.executable, real=real, rec=str(rec), polls=MEET_POLLS))
    w.chmod(0o755)
    monkeypatch.setenv("PATH", f"{bindir}{os.pathsep}{os.environ['PATH']}")
    assert shutil.which("ngspice") == str(w)
    return rec


def runs(rec: Path) -> list[dict]:
    """The recorded simulations (runs with a deck; `ngspice -v` is left out)."""
    out = []
    for p in sorted(rec.glob("*.json")):
        r = json.loads(p.read_text())
        decks = [a for a in r["args"] if a.endswith(".sp")]
        if decks:
            r["deck"] = str((Path(r["cwd"]) / decks[-1]).resolve())
            out.append(r)
    return out


def _stem(name: str) -> str:
    return name.rsplit(".", 1)[0] if "." in name.lstrip(".") else name


def folder_problems(rs: list[dict], expected, shared=(), extra=()) -> list[str]:
    """Everything in the records `rs` that breaks one run folder per worker (see the module
    docstring); `expected`: the run folders there must be; `shared`: folders above the workers;
    `extra`: names a worker folder may hold besides its decks' files (char: meta)."""
    bad = []
    if not rs:
        return ["no ngspice run recorded"]
    folders = {r["cwd"] for r in rs}
    want = {str(Path(e).resolve()) for e in expected}
    if folders != want:
        bad.append(f"run folders {sorted(folders)}, expected {sorted(want)}")

    def overlap(a, b):
        return a["t0"] < b["t1"] and b["t0"] < a["t1"]
    pairs = [(a, b) for i, a in enumerate(rs) for b in rs[i + 1:] if overlap(a, b)]
    if not pairs:
        bad.append("no two runs overlapped in time: the workers did not run at once")
    for a, b in pairs:
        x, y = Path(a["cwd"]), Path(b["cwd"])
        if x == y or x in y.parents or y in x.parents:
            bad.append(f"{Path(a['deck']).name} and {Path(b['deck']).name} ran at once in {x} / {y}")
    stems = {}
    for r in rs:
        if Path(r["deck"]).parent != Path(r["cwd"]):
            bad.append(f"{r['deck']}: deck outside its run folder {r['cwd']}")
        stems.setdefault(r["cwd"], set()).add(Path(r["deck"]).stem)
    for r in rs:
        # the worker's own decks: this one and those run in its folder before or after it
        # (one worker runs its decks one after the other), never one running at the same time
        mine = {Path(q["deck"]).stem for q in rs if q["cwd"] == r["cwd"] and (q is r or not overlap(q, r))}
        for when in ("before", "after"):
            alien = [n for n in r[when] if n != ".spiceinit" and n not in extra and _stem(n) not in mine]
            if alien:
                bad.append(f"{r['cwd']}: {Path(r['deck']).name} {when} its run saw files of another "
                           f"worker: {alien[:4]}")
    for f in folders:
        d = Path(f)
        si = d / ".spiceinit"
        if not si.is_file() or "set num_threads=1" not in si.read_text():
            bad.append(f"{si}: missing, or without 'set num_threads=1'")
        if d.is_dir():
            alien = [p.name for p in d.iterdir() if p.name != ".spiceinit" and p.name not in extra
                     and _stem(p.name) not in stems[f]]
            if alien:
                bad.append(f"{d}: holds files of no deck run there: {alien[:4]}")
    for s in shared:
        s = Path(s)
        if str(s.resolve()) in folders:
            continue          # reported above as a wrong folder set
        found = [p.name for p in s.iterdir() if p.name == ".spiceinit" or p.suffix == ".sp"
                 or any(_stem(p.name) in st for st in stems.values())]
        if found:
            bad.append(f"{s}: shared folder holds run files {found[:4]}")
    return bad


def test_signoff_sim_corners_in_own_folders(traced, tmp_path, umc_gds):
    """The sign-off sim of umc_inv_1: tt and ss threads at once, in work/tt and work/ss."""
    work = tmp_path / "w"
    ok, msg, _ = sim.check_cell("umc_inv_1", umc_gds.parent / "umc_inv_1.gds", work)
    assert ok, msg
    rs = runs(traced)
    assert sorted(Path(r["deck"]).name for r in rs) == ["umc_inv_1.ss.sp", "umc_inv_1.tt.sp"]
    assert folder_problems(rs, [work / c for c in sim.CORNERS], [work]) == []


def test_margin_decks_in_own_folders(traced, tmp_path):
    """flow.margins at one corner: the function deck and the held-evaluate deck at once."""
    work = tmp_path / "w"
    res, ok = margins.run(["umc_pdl_and8"], None, ["tt"], work, only=("function", "hold"), jobs=2)
    assert ok, margins.report(res)
    rs = runs(traced)
    assert len(rs) == 2
    assert folder_problems(rs, [work / "tt" / "main.base", work / "tt" / "main.hold"],
                           [work, work / "tt"]) == []
    assert (work / "margins.json").is_file()


def test_char_parts_in_own_folders(traced, tmp_path, umc_gds):
    """char.run of umc_xor2_1 (4 arcs: the leakage and two probe parts, then max_capacitance of Y,
    then two grid parts, at once as they come with -j 2), in run/<corner>/<cell>/<part>/; the
    Liberty group is the committed one."""
    corner, cell = char_run.CORNERS[0], "umc_xor2_1"
    work, out = tmp_path / "char", tmp_path / "lib"
    written = char_run.characterize([corner], [cell], 2, out, umc_gds.parent, log=lambda *a: None, work=work)
    rs = runs(traced)
    base = work / "run" / corner / cell
    assert folder_problems(rs, [base / p for p in ("leak", "probe0", "probe1", "cmax_Y", "grid0", "grid1")],
                           [base, work, work / "pex" / cell], extra=("meta",)) == []
    # the folder change moves files, not numbers: bit-identical to lib/
    assert char_run.compare(written[0], ROOT / "lib" / written[0].name, [cell]) == []


def _rec(cwd, deck, t0, t1, before=(), after=()):
    return {"cwd": str(cwd), "deck": str(Path(cwd) / deck), "t0": t0, "t1": t1,
            "before": sorted(before), "after": sorted(after), "args": ["-b", deck]}


def test_checker_catches_the_old_shared_layout(tmp_path):
    """folder_problems() on the records of the old flow/sim.py layout (both corners in work/,
    one shared .spiceinit, PEX beside them) and on planted faults one at a time."""
    w = tmp_path / "w"
    w.mkdir()
    for n in (".spiceinit", "umc_inv_1.tt.sp", "umc_inv_1.ss.sp", "umc_inv_1.pex.spice"):
        (w / n).write_text("set num_threads=1\n")
    old = [_rec(w, "umc_inv_1.tt.sp", 0, 5, [".spiceinit", "umc_inv_1.tt.sp", "umc_inv_1.ss.sp", "umc_inv_1.pex.spice"]),
           _rec(w, "umc_inv_1.ss.sp", 1, 6, [".spiceinit", "umc_inv_1.tt.sp", "umc_inv_1.ss.sp", "umc_inv_1.pex.spice"])]
    bad = folder_problems(old, [w / "tt", w / "ss"], [w])
    assert any("run folders" in b for b in bad), bad
    assert any("ran at once in" in b for b in bad), bad
    assert any("files of another worker" in b and "pex" in b for b in bad), bad
    assert any("umc_inv_1.tt.sp before its run saw files of another worker" in b and "umc_inv_1.ss.sp" in b
               for b in bad), bad
    # the new layout, good; then each fault planted into it is reported
    for c in ("tt", "ss"):
        (w / c).mkdir()
        (w / c / ".spiceinit").write_text("set num_threads=1\n")
        (w / c / f"umc_inv_1.{c}.sp").write_text("")
    for n in (".spiceinit", "umc_inv_1.tt.sp", "umc_inv_1.ss.sp"):
        (w / n).unlink()
    good = [_rec(w / "tt", "umc_inv_1.tt.sp", 0, 5, [".spiceinit", "umc_inv_1.tt.sp"]),
            _rec(w / "ss", "umc_inv_1.ss.sp", 1, 6, [".spiceinit", "umc_inv_1.ss.sp"])]
    assert folder_problems(good, [w / "tt", w / "ss"], [w]) == []
    seq = [dict(good[0]), dict(good[1], t0=5.5, t1=9)]
    assert any("did not run at once" in b for b in folder_problems(seq, [w / "tt", w / "ss"], [w]))
    seen = [good[0], dict(good[1], after=[".spiceinit", "umc_inv_1.ss.sp", "umc_inv_1.tt.log"])]
    assert any("files of another worker" in b for b in folder_problems(seen, [w / "tt", w / "ss"], [w]))
    nested = [good[0], dict(good[1], cwd=str(w / "tt" / "ss"), deck=str(w / "tt" / "ss" / "umc_inv_1.ss.sp"))]
    assert any("ran at once in" in b for b in folder_problems(nested, [w / "tt", w / "tt" / "ss"], [w]))
    away = [good[0], dict(good[1], deck=str(w / "umc_inv_1.ss.sp"))]
    assert any("outside its run folder" in b for b in folder_problems(away, [w / "tt", w / "ss"], [w]))
    (w / "ss" / ".spiceinit").write_text("* the kit's spinit only\n")
    assert any("num_threads" in b for b in folder_problems(good, [w / "tt", w / "ss"], [w]))
    (w / "ss" / ".spiceinit").write_text("set num_threads=1\n")
    (w / ".spiceinit").write_text("")
    assert any("shared folder holds" in b for b in folder_problems(good, [w / "tt", w / "ss"], [w]))
    (w / ".spiceinit").unlink()
    (w / "tt" / "stray.txt").write_text("")
    assert any("files of no deck" in b for b in folder_problems(good, [w / "tt", w / "ss"], [w]))
    assert folder_problems([], [w / "tt"], [w]) == ["no ngspice run recorded"]
