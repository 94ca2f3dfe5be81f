"""flow/models.py: the kit's model section trimmed to the devices a deck uses gives the same
numbers as the whole combined library (an inverter pair, tt and ss, every printed digit), is a
fraction of its size, and a deck using a device left out fails in ngspice instead of running."""
import subprocess

import pytest

from flow.common import spiceinit
from flow.models import combined, devices_in, lib_for, trimmed_text

DECK = """* inverter pair
.lib {lib} {section}
.temp 25
X1 a b VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
X2 a b 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.63 l=0.15
X3 y a VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
X4 y a 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.63 l=0.15
C1 y 0 5f
VDD VPWR 0 1.8
VIN b 0 pwl(0 0 100p 0 150p 1.8 1.1n 1.8 1.15n 0)
.control
tran 1p 2n
meas tran tf trig v(b) val=0.9 rise=1 targ v(y) val=0.9 rise=1
meas tran tr trig v(b) val=0.9 fall=1 targ v(y) val=0.9 fall=1
meas tran q integ i(VDD) from=0 to=2n
op
print v(y) i(VDD)
.endc
.end
"""


def _run(tmp, lib, section):
    spiceinit(tmp)
    deck = tmp / f"d_{section}_{lib.name}.sp"
    deck.write_text(DECK.format(lib=lib, section=section))
    r = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp)
    return r.returncode, [l for l in r.stdout.splitlines() if "=" in l and not l.startswith(("Note", "Warning"))]


@pytest.mark.parametrize("section", ["tt", "ss"])
def test_trimmed_equals_combined(tmp_path, section):
    devs = devices_in(DECK)
    assert devs == ["sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8"]
    full = _run(tmp_path, combined(), section)
    trim = _run(tmp_path, lib_for(section, devs, tmp_path / "m"), section)
    assert full[0] == 0 and len(full[1]) >= 4, full
    assert trim == full


def test_trimmed_is_small_and_misses_what_was_not_asked(tmp_path):
    text = trimmed_text("tt", ["sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8"])
    fets = (combined().parent / "continuous" / "models_fet.spice").read_text()
    assert len(text) < len(fets) / 3
    assert ".subckt  sky130_fd_pr__nfet_01v8_lvt " in text and "sky130_fd_pr__nfet_01v8 " not in text.split(".subckt")[0]
    only_n = lib_for("tt", ["sky130_fd_pr__nfet_01v8_lvt"], tmp_path / "m")
    rc, out = _run(tmp_path, only_n, "tt")
    assert not any(l.strip().startswith(("tf", "tr")) for l in out), out     # pfet unknown: nothing measured


def test_unknown_section_and_device(tmp_path):
    with pytest.raises(RuntimeError, match="no section 'nokit'"):
        trimmed_text("nokit", ["sky130_fd_pr__pfet_01v8"])
    with pytest.raises(RuntimeError, match="no .subckt sky130_fd_pr__nokit"):
        trimmed_text("tt", ["sky130_fd_pr__nokit"])
