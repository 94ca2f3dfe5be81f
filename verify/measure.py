"""Measurements on sampled waveforms (time and value lists from one transient).

Crossings are found on the samples and placed by linear interpolation between the two
samples around them; energies are trapezoid integrals of a supply current.  Every function
looks only inside a window [t0, t1] so each edge of a transient is measured on its own.
"""
from __future__ import annotations

import bisect


def crossing(t: list[float], v: list[float], level: float, rising: bool, t0: float, t1: float) -> float | None:
    """First time in [t0, t1] at which v crosses `level` in the given direction, else None."""
    k = max(bisect.bisect_left(t, t0), 1)
    end = bisect.bisect_right(t, t1)
    for i in range(k, min(end + 1, len(t))):
        a, b = v[i - 1], v[i]
        if (rising and a < level <= b) or (not rising and a > level >= b):
            x = t[i - 1] + (level - a) * (t[i] - t[i - 1]) / (b - a)
            if t0 <= x <= t1:
                return x
    return None


def last_crossing(t, v, level, rising, t0, t1) -> float | None:
    """Last crossing in [t0, t1] (the edge that stays)."""
    found = None
    x = crossing(t, v, level, rising, t0, t1)
    while x is not None:
        found = x
        x = crossing(t, v, level, rising, x + 1e-18, t1)
    return found


def value_at(t, v, x) -> float:
    i = bisect.bisect_left(t, x)
    if i <= 0:
        return v[0]
    if i >= len(t):
        return v[-1]
    return v[i - 1] + (v[i] - v[i - 1]) * (x - t[i - 1]) / (t[i] - t[i - 1])


def extreme(t, v, t0, t1, low: bool) -> float:
    """Smallest (low) or largest value of v in [t0, t1], samples and window ends."""
    i, j = bisect.bisect_left(t, t0), bisect.bisect_right(t, t1)
    vals = v[i:j] + [value_at(t, v, t0), value_at(t, v, t1)]
    return min(vals) if low else max(vals)


def integral(t, v, t0, t1) -> float:
    """Trapezoid integral of v over [t0, t1]."""
    i, j = bisect.bisect_right(t, t0), bisect.bisect_left(t, t1)
    xs = [t0] + t[i:j] + [t1]
    ys = [value_at(t, v, t0)] + v[i:j] + [value_at(t, v, t1)]
    return sum((xs[k] - xs[k - 1]) * (ys[k] + ys[k - 1]) / 2 for k in range(1, len(xs)))


def largest_step(t, t0, t1) -> float:
    """Largest sample interval that overlaps [t0, t1]."""
    i = max(bisect.bisect_left(t, t0) - 1, 0)
    j = min(bisect.bisect_right(t, t1) + 1, len(t))
    return max((t[k] - t[k - 1] for k in range(i + 1, j)), default=0.0)
