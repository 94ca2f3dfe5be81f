"""The independent bench loads the kit's model section without its legacy discrete models
(verify.spice.model_lines): on an extracted cell at every corner the operating point and an
edge come out with the same digits as with the whole section of the kit's combined library."""
import pytest

from conftest import ROOT
from verify.bench import corner as corner_of
from verify.extract import extract, kit_root
from verify.spice import Session, model_lines

CORNERS = ("tt_025C_1v80", "ss_100C_1v60", "ff_n40C_1v95")


def _measure(models, net, c, run):
    V = c.vdd
    deck = ["* model check", *models, f".include {net}", ".option scale=1e-6", f".temp {c.temp:g}",
            f"Vp vp 0 {V}", f"Va a 0 PULSE(0 {V} 0.05n 0.1n 0.1n 1n 0)", "Cy y 0 5f",
            "X1 " + " ".join({"VPWR": "vp", "VPB": "vp", "VGND": "0", "VNB": "0", "A": "a", "B": "vp",
                              "Y": "y"}[p] for p in _ports(net)) + " umc_nand2_1"]
    with Session(deck, run) as s:
        w = s.tran(2, 1.0, ["time", "v(y)", "i(vp)"])
        s.cmd("alter @va[pulse] = [ 0 0 0 1p 1p 1n 2n ]")
        op = s.op(["v(y)", "i(vp)"])
    return op["i(vp)"], w["v(y)"][-1], sum(w["i(vp)"]), len(w["time"])


def _ports(net):
    from verify.extract import ports
    return ports(net, "umc_nand2_1")


@pytest.mark.parametrize("corner", CORNERS)
def test_continuous_models_give_the_same_digits(corner, umc_gds, tmp_path):
    c = corner_of(corner)
    net = extract(umc_gds.parent / "umc_nand2_1.gds", "umc_nand2_1", tmp_path / "pex")
    lib = kit_root() / "libs.tech" / "combined" / "sky130.lib.spice"
    full = _measure([f".lib {lib} {c.process}"], net, c, tmp_path / "full")
    part = _measure(model_lines(c.process), net, c, tmp_path / "part")
    assert full == part


def test_legacy_models_are_left_out_and_a_bad_section_is_one_line():
    lines = model_lines("tt")
    assert any("continuous/models_fet.spice" in s for s in lines)
    assert not any("corners/" in s or "rescap/" in s for s in lines)
    from umcheck.errors import InputError
    with pytest.raises(InputError, match="no section 'nokit'"):
        model_lines("nokit")
