"""The stated noise and overlap figures of every dynamic cell with a margin spec (rules
dyn.<cell>.noise and .overlap) against what their measured limits support (`python3 -m
flow.margins --sweep`): the worst limit over tt/ss/ff, over the schematic and, for a laid cell,
the Magic R+C extraction of the layout built from source, less dyn.guard (flow/margins.py
supported()).  A stated figure above the
supported one is a shortfall: figure dyn.<cell>.noise / .overlap, a row of reports/unmet.md
until met."""
import pytest

from cells import dynamic
from flow import margins
from flow.sim import pex
from umcheck import rules as rules_mod
from umcheck.unmet import judge

RULES = rules_mod.load()
LAID = dynamic.LAID
JOBS = 2


@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    """Magic R+C netlists of the LAID cells, each built from source."""
    from cells.template import Template, new_layout
    d = tmp_path_factory.mktemp("dynpex")
    t = Template(RULES)
    nets = {}
    for name in LAID:
        ly = new_layout()
        dynamic.build(ly, t, only={name})
        ly.write(str(d / f"{name}.gds"))
        nets[name], _ = pex(d / f"{name}.gds", name, d / "pex" / name)
    return nets


@pytest.mark.parametrize("name", list(margins.SPECS))
def test_stated_figures_supported(name, extracted, tmp_path):
    sup = {}
    netlists = [("schematic", None)] + ([("extracted", {name: extracted[name]})] if name in LAID else [])
    for kind, nets in netlists:
        res, _ = margins.run([name], nets, margins.CORNERS, tmp_path / kind, jobs=JOBS, sweep=True)
        sup[kind] = margins.supported(res, RULES)[name]
        print(kind, margins.limits_table(res, RULES), sep="\n")
    key = margins.SPECS[name].key
    for fig, unit in (("noise", "V"), ("overlap", "ns")):
        vals = [sup[k][fig] for k in sup]
        assert all(v is not None for v in vals), (name, fig, sup)
        judge(f"dyn.{name}.{fig}", f"{name} stated {fig} figure within what its measured limits support",
              min(vals), ">=", RULES[f"dyn.{key}.{fig}"], unit, "tests/test_figures_margins.py",
              "supported: " + ", ".join(f"{k} {sup[k][fig]:.2f}" for k in sup))
