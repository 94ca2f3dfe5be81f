"""flow/cpu.py: the CPU of a whole process tree (a pool of workers) is measured, and a run that
spends more than its figure is stopped, with every process of its session."""
import subprocess
import sys

from flow.cpu import run_within

BURN = """import multiprocessing as m, time
def f(n):
    t = time.process_time()
    while time.process_time() - t < n:
        pass
if __name__ == '__main__':
    with m.Pool(2) as p:
        p.map(f, [1.0, 1.0])
    print('done')
"""


def test_tree_cpu_counted_when_the_run_ends():
    r = run_within([sys.executable, "-c", BURN], 30)
    assert not r.stopped and r.returncode == 0 and r.stdout.strip() == "done"
    assert 2.0 <= r.cpu < 10, r.cpu            # both workers' CPU, not only the parent's


def test_run_past_its_figure_is_stopped_whole():
    r = run_within([sys.executable, "-c", BURN], 0.8)
    assert r.stopped and r.returncode is None and r.cpu > 0.8 and "done" not in r.stdout
    left = subprocess.run(["pgrep", "-f", "while time.process_time"], capture_output=True, text=True).stdout
    assert left == "", left
