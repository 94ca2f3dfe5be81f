"""The independent bench's decisions on their limits: each tolerance of the rule table
(verify.* rows) passes a Liberty value just inside it and fails one just past it, above and
below; the leakage floor likewise; and the waveform measurements on waveforms whose answers
are known."""
import math

import pytest

from umcheck import rules as rules_mod
from verify import measure
from verify.checks import TOLERANCE, compare, within

R = rules_mod.load()
EPS = 1e-6


@pytest.mark.parametrize("entry", sorted(TOLERANCE))
@pytest.mark.parametrize("bench", [0.25, -0.08])
def test_tolerance_edges(entry, bench):
    tol = R[TOLERANCE[entry]]
    floor = R["verify.leakage_floor"] * 1e-3 if "leakage" in entry else 0.0
    d = max(tol * abs(bench), floor)
    for sign in (1, -1):
        assert within(entry, bench + sign * d * (1 - EPS), bench, R)[0], (entry, sign)
        assert not within(entry, bench + sign * d * (1 + EPS), bench, R)[0], (entry, sign)
    # a factor of 2 either way, and the opposite sign, always fail
    for bad in (2 * bench, bench / 2, -bench):
        assert not within(entry, bad, bench, R)[0]


def test_leakage_floor_edges():
    floor = R["verify.leakage_floor"] * 1e-3          # nW
    bench = 0.1 * floor
    for entry in ("leakage_power", "cell_leakage_power"):
        assert within(entry, bench + floor * (1 - EPS), bench, R)[0]
        assert not within(entry, bench + floor * (1 + EPS), bench, R)[0]
        assert not within(entry, bench - floor * (1 + EPS), bench, R)[0]


def test_missing_values_fail():
    assert not compare("tt", "c", "cell_rise", "-", None, 0.1, R).ok
    assert not compare("tt", "c", "cell_rise", "-", 0.1, None, R).ok


def test_crossings_and_integral_of_known_waveforms():
    t = [i * 1e-12 for i in range(1001)]                  # 1 ns in 1 ps steps
    ramp = [min(max((x - 100e-12) / 500e-12, 0.0), 1.0) * 1.8 for x in t]       # 0 -> 1.8 V over 100..600 ps
    assert math.isclose(measure.crossing(t, ramp, 0.9, True, 0, 1e-9), 350e-12, rel_tol=1e-9)
    assert measure.crossing(t, ramp, 0.9, False, 0, 1e-9) is None
    assert measure.crossing(t, ramp, 0.9, True, 400e-12, 1e-9) is None          # outside the window
    fall = [1.8 - v for v in ramp]
    assert math.isclose(measure.last_crossing(t, fall, 1.44, False, 0, 1e-9), 200e-12, rel_tol=1e-9)
    # the 20-80 % time of the ramp is 0.6 of it
    a = measure.crossing(t, ramp, 0.36, True, 0, 1e-9)
    b = measure.crossing(t, ramp, 1.44, True, 0, 1e-9)
    assert math.isclose(b - a, 300e-12, rel_tol=1e-9)
    # charge of a constant 1 mA over 0.5 ns, and of the ramp's area
    assert math.isclose(measure.integral(t, [1e-3] * len(t), 0.25e-9, 0.75e-9), 0.5e-12, rel_tol=1e-9)
    assert math.isclose(measure.integral(t, ramp, 0, 1e-9), 1.8 * (0.25e-9 + 0.4e-9), rel_tol=1e-6)
    assert measure.extreme(t, ramp, 0, 1e-9, low=True) == 0.0
    assert measure.largest_step([0, 1, 3, 4, 10], 1.5, 3.5) == 2
