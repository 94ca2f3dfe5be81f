"""Stick compiler pin-access planning (cells/stick.py plan=True), opt-in per cell:
- a pin's gate pad on a li1 track column gets pin.min_access crossings before routing: its own
  and the next track rows through a straight li1 stub that keeps li.3 from the other nets'
  li1; another net's li1 where the stub would run moves it to the other side (planted);
- with resnap, the pins' gates are snapped onto track columns after diffusion breaks (without
  it a break placed after snapping moves them off: umc_pdl_nor8's nfet bank);
- umc_pdl_nor8 and umc_sss_nand8 route with it, each pin with pin.min_access crossings
  that are clear of other nets' met1."""
from __future__ import annotations

import klayout.db as db
import pytest

from cells import dynamic, stick
from cells.stick import C, G, compile_cell
from cells.template import Template, new_layout
from umcheck import rules


PLAN = stick._plan_access     # the real planner (tests wrap it)


@pytest.fixture(scope="module")
def t():
    return Template(rules.load())


def _hit(a, b, sp):
    return a[0] - sp < b[2] and b[0] - sp < a[2] and a[1] - sp < b[3] and b[1] - sp < a[3]


def _planned(t, monkeypatch, name, spec, pins):
    """Run compile_cell up to routing; return (spec, plan result, pre li1 of every net)."""
    got = {}
    real = stick._plan_access

    def spy(t_, spec_, pins_, pre, *a):
        got["pre"] = {k: [(b.left, b.bottom, b.right, b.top) for b in v] for k, v in pre.items()}
        got["out"] = real(t_, spec_, pins_, pre, *a)
        got["sites"] = a[-1]
        raise stick.RouteError("stop", "")
    monkeypatch.setattr(stick, "_plan_access", spy)
    with pytest.raises(stick.RouteError):
        compile_cell(new_layout(), t, name, spec, pins, snap=480, ripup=True, plan=True)
    return got


def _nand3_a():
    return [C("VGND", "VPWR"), G("A", 0.63, 0.84), C("-", "Y"), G("B", 0.63, 0.84), C("-", "VPWR"),
            G("Cc", 0.63, 0.84), C("Y", "Y")]


def test_stub_keeps_spacing_and_lands_on_tracks(t, monkeypatch):
    spec = _nand3_a()
    got = _planned(t, monkeypatch, "plan_nand3", spec, ["A", "B", "Cc"])
    n = t.r.nm
    tracks = {t.col(k) for k in range(got["sites"])}
    assert got["out"], "no pin planned"
    for p, (stubs, keeps) in got["out"].items():
        assert len(keeps) >= t.r["pin.min_access"]
        for m in keeps:
            assert (m[0] + m[2]) // 2 in tracks
        for s in stubs:
            s = (s.left, s.bottom, s.right, s.top)
            for k, boxes in got["pre"].items():
                if k != p:
                    assert not any(_hit(s, b, n("li.3")) for b in boxes), (p, k)


def test_planted_blocker_moves_the_stub(t, monkeypatch):
    """Another net's li1 where pin A's stub went: the plan takes the other side or none."""
    got = _planned(t, monkeypatch, "plan_nand3", _nand3_a(), ["A"])
    stubs, _ = got["out"]["A"]
    assert stubs
    s = stubs[0]
    real = PLAN

    def planted(t_, spec_, pins_, pre, *a):
        pre.setdefault("Z", []).append(db.Box(s.left, s.bottom, s.right, s.bottom + 10))
        return real(t_, spec_, pins_, pre, *a)
    monkeypatch.setattr(stick, "_plan_access", planted)
    got2 = _planned(t, monkeypatch, "plan_nand3", _nand3_a(), ["A"])
    n = t.r.nm
    for s2 in got2["out"].get("A", ([], []))[0]:
        assert not _hit((s2.left, s2.bottom, s2.right, s2.top), (s.left, s.bottom, s.right, s.bottom + 10), n("li.3"))
    assert got2["out"].get("A", ([], []))[0] != stubs


def _pins_on_tracks(t, name, plan):
    """Place (no routing) and tell for each gate of an input pin A* whether its pad is on a
    li1 track column."""
    spec, pins = dynamic.PENDING[name][0](), dynamic.PENDING[name][1]
    got = {}

    class Stop(Exception):
        pass

    def stop(t_, width, *a, **k):
        got["sites"] = width // t.site_w
        raise Stop
    real = stick.Router
    stick.Router = stop
    try:
        with pytest.raises(Stop):
            compile_cell(new_layout(), t, name, spec, pins, snap=480, ripup=True, plan=plan, resnap=plan)
    finally:
        stick.Router = real
    tracks = {t.col(k) for k in range(got["sites"])}
    return [c.pad_xy[0] in tracks for c in spec if isinstance(c, G) and c.net.startswith("A")]


def test_plan_snaps_pins_after_breaks(t):
    assert all(_pins_on_tracks(t, "umc_pdl_nor8", True))


def test_without_plan_a_break_moves_pins_off_tracks(t):
    """The fault the re-snap repairs: the old placement (snap, then shift at the breaks) leaves
    the nfet bank's gates off the track columns."""
    assert not all(_pins_on_tracks(t, "umc_pdl_nor8", False))


@pytest.mark.parametrize("name", ["umc_pdl_nor8", "umc_sss_nand8"])
def test_planned_cells_route_with_access(t, name):
    ly = new_layout()
    cell = dynamic.build(ly, t, only={name})[0]
    r = cell.router
    for p in dynamic.PENDING[name][1]:
        acc = stick._access(r, t, p, stick._rows(t), cell.sites)
        assert len(acc) >= t.r["pin.min_access"], p
