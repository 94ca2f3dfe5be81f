"""CPU seconds of a whole process tree, and a run that stops once it has spent a stated figure.

`run_within(cmd, cpu_figure)` runs `cmd` in a session of its own and sums, from /proc, the user
and system CPU of every process of the session, with what each has reaped of its children (an
ngspice that ended is counted in its worker's cutime).  When the sum passes `cpu_figure` the
whole session is stopped: a stated figure in seconds (a characterization corner in 5 minutes on
2 cores = 600 CPU-s) is decided as soon as the run has spent it, without running on to the end.
This is the measurement of a figure, not a limit on a result: a run that is stopped produces no
result and its figure is reported as not met, with the CPU it had spent.
"""
from __future__ import annotations

import os
import signal
import subprocess
import tempfile
import time
from dataclasses import dataclass

TICK = os.sysconf("SC_CLK_TCK")
POLL = 0.5               # s between two readings of /proc


@dataclass
class Spent:
    returncode: int | None     # None: stopped at the figure
    stdout: str
    stderr: str
    cpu: float                 # CPU-s of the session (at the stop, or at the end)
    stopped: bool


def session_cpu(sid: int) -> float:
    """User + system CPU-s of the live processes of session `sid`, with their reaped children."""
    total = 0
    for d in os.listdir("/proc"):
        if not d.isdigit():
            continue
        try:
            with open(f"/proc/{d}/stat") as f:
                s = f.read()
        except OSError:
            continue
        f_ = s[s.rindex(")") + 2:].split()      # fields after the command name, from field 3 (state)
        if int(f_[3]) != sid:                   # field 6: session
            continue
        total += sum(int(x) for x in f_[11:15])  # fields 14-17: utime stime cutime cstime
    return total / TICK


def run_within(cmd: list[str], cpu_figure: float, cwd=None, env=None) -> Spent:
    """Run cmd; stop its whole session once it has used more than cpu_figure CPU-s.  The CPU of
    a run that ends is its rusage (itself and every descendant it waited for)."""
    with tempfile.TemporaryFile("w+") as so, tempfile.TemporaryFile("w+") as se:
        p = subprocess.Popen(cmd, cwd=cwd, env=env, stdout=so, stderr=se, text=True, start_new_session=True)
        cpu, stopped, code = 0.0, False, None
        try:
            while True:
                pid, status, ru = os.wait4(p.pid, os.WNOHANG)
                if pid:
                    code = os.waitstatus_to_exitcode(status)
                    cpu = max(cpu, ru.ru_utime + ru.ru_stime)
                    break
                cpu = max(cpu, session_cpu(p.pid))
                if cpu > cpu_figure:
                    stopped = True
                    os.killpg(p.pid, signal.SIGKILL)
                    os.waitpid(p.pid, 0)
                    break
                time.sleep(POLL)
        except BaseException:
            os.killpg(p.pid, signal.SIGKILL)
            raise
        finally:
            p.returncode = code if code is not None else -signal.SIGKILL
        try:                                       # what is left of the session (orphans)
            os.killpg(p.pid, signal.SIGKILL)
        except ProcessLookupError:
            pass
        so.seek(0)
        se.seek(0)
        return Spent(code, so.read(), se.read(), cpu, stopped)
