"""Check every tool the project calls, and the two folders it reads: one version line each.

  python3 -m flow.tools [--install] [--out build/tools.txt]

A tool missing from PATH is installed with apt-get when Debian packages it under the same
command name (--install; `apt-get update` once first); a tool still missing, or $PDK_ROOT /
$FLOW_HOME unset or not a folder, is one line naming it and exit 1.  Standard library only:
it runs before the project's venv exists.
"""
from __future__ import annotations

import argparse
import os
import shutil
import subprocess
import sys
from pathlib import Path

# command -> (arguments that print its version, Debian package that provides the same command)
TOOLS = {
    "magic": (["--version"], None),
    "netgen": (["-batch", "quit"], None),       # Debian's netgen-lvs installs another command name
    "ngspice": (["--version"], "ngspice"),
    "klayout": (["-v"], "klayout"),
    "openroad": (["-version"], None),
    "sta": (["-version"], None),
    "yosys": (["-V"], "yosys"),
    "iverilog": (["-V"], "iverilog"),
    "vvp": (["-V"], "iverilog"),
}
FOLDERS = {"PDK_ROOT": "sky130A", "FLOW_HOME": "platforms"}


def version(name: str, path: str) -> str:
    args = TOOLS[name][0]
    r = subprocess.run([path] + args, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                       text=True, cwd="/")
    for line in r.stdout.splitlines():
        line = line.strip(" *\t")
        if line and any(ch.isdigit() for ch in line) and not line.lower().startswith("warning"):
            return line
    return f"(no version line; exit {r.returncode})"


def apt_install(pkgs: list[str], log) -> None:
    log(f"tools: apt-get install {' '.join(pkgs)}")
    env = dict(os.environ, DEBIAN_FRONTEND="noninteractive")
    subprocess.run(["apt-get", "update", "-qq"], check=False, env=env, stdin=subprocess.DEVNULL)
    subprocess.run(["apt-get", "install", "-y", "-qq", *pkgs], check=False, env=env, stdin=subprocess.DEVNULL)


def check(install: bool, log=print) -> tuple[list[str], list[str]]:
    """(report lines, errors)."""
    errors = []
    missing = [t for t in TOOLS if not shutil.which(t)]
    pkgs = sorted({TOOLS[t][1] for t in missing if TOOLS[t][1]})
    if missing and install and pkgs and shutil.which("apt-get"):
        apt_install(pkgs, log)
    lines = []
    for name in TOOLS:
        p = shutil.which(name)
        if not p:
            pkg = TOOLS[name][1]
            errors.append(f"{name}: not found on PATH" + (f" (Debian package {pkg} did not provide it)" if pkg and install
                                                          else f" (install it; Debian package: {pkg})" if pkg
                                                          else " (no Debian package: install it from its project)"))
            continue
        lines.append(f"{name:9s} {p:28s} {version(name, p)}")
    errors += folder_errors()
    lines += [f"${var:8s} {os.environ[var]}" for var in FOLDERS if os.environ.get(var)
              and (Path(os.environ[var]) / FOLDERS[var]).is_dir()]
    return lines, errors


def folder_errors() -> list[str]:
    """One line per folder variable ($PDK_ROOT, $FLOW_HOME) that is unset or lacks its subfolder."""
    errors = []
    for var, sub in FOLDERS.items():
        v = os.environ.get(var)
        if not v:
            errors.append(f"${var}: not set (README: the kit and the flow are required)")
        elif not (Path(v) / sub).is_dir():
            errors.append(f"${var}: {v} has no {sub}/")
    return errors


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m flow.tools", description=__doc__.splitlines()[0])
    ap.add_argument("--install", action="store_true", help="apt-get install what Debian provides and is missing")
    ap.add_argument("--out", default=None, help="also write the version lines here")
    a = ap.parse_args(argv)
    lines, errors = check(a.install)
    for e in errors:
        print(f"tools: {e}", file=sys.stderr)
    if errors:
        return 1
    print("\n".join(lines))
    if a.out:
        Path(a.out).parent.mkdir(parents=True, exist_ok=True)
        Path(a.out).write_text("\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
