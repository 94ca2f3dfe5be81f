"""The umc OpenROAD platform: where the library views are, and the platform settings.

Nothing of $FLOW_HOME or of the kit is copied into the repo: the tech LEF is produced at
run time from $PDK_ROOT (platform/umc/techlef.py), the RC table is sourced from the
installed sky130hs platform, tracks are written from rules/umc.rules.
A view missing from the repo is taken from $UMC_VIEWS/<name> if that is set (development
stand-ins under build/ only, never committed); the real view wins as soon as it exists, and
the flow reports every stand-in it used (and names $UMC_VIEWS in its summary when it is set).
$PDK_ROOT and $FLOW_HOME have no fallback: a missing one is an InputError naming it."""
from __future__ import annotations

import os
from pathlib import Path

from umcheck.errors import InputError

REPO = Path(__file__).resolve().parent.parent.parent
HERE = Path(__file__).resolve().parent

PLATFORM = "umc"
SITE = "umc_site"
TAP_CELL = "umc_tap_1"
FILL_CELLS = ["umc_fill_4", "umc_fill_2", "umc_fill_1"]
TIEHI = ("umc_conb_1", "HI")
TIELO = ("umc_conb_1", "LO")
MIN_BUF = ("umc_buf_2", "A", "X")
# port buffers of a block (flow.tcl buffer_ports): small on inputs, strong on outputs
IN_BUF, OUT_BUF = "umc_buf_2", "umc_buf_4"
# clocked (dynamic) cells: instantiated by hand in the RTL, never chosen by synthesis
DYNAMIC_GLOBS = ["umc_pdl_*", "umc_sss_*"]
CORNERS = {"tt": "tt_025C_1v80", "ss": "ss_100C_1v60", "ff": "ff_n40C_1v95"}
POWER_NET, GROUND_NET = "VPWR", "VGND"
# routing layers of the signal router (li1 is used inside cells and for pin access)
MIN_ROUTE_LAYER, MAX_ROUTE_LAYER = "met1", "met3"
PIN_HOR_LAYER, PIN_VER_LAYER = "met3", "met2"
# met4 power straps joining the met1 followpins (um; multiples of the 0.48 column grid)
STRAP_PITCH, STRAP_OFFSET = 27.84, 6.72
# floorplan margin between core and die: sites left/right, rows top/bottom
MARGIN_SITES, MARGIN_ROWS = 10, 2


# environment variables read here that change a flow's result (the flow's summary names them)
RESULT_ENV = ("UMC_VIEWS",)


def views_dir() -> Path | None:
    v = os.environ.get("UMC_VIEWS")
    return Path(v).resolve() if v else None


STANDINS: list[str] = []


def _view(rel: str, alt: str) -> Path:
    real = REPO / rel
    d = views_dir()
    if real.is_file() or not d:
        return real
    STANDINS.append(str(d / alt))
    return d / alt


def cell_lef() -> Path:
    return _view("lef/umc.lef", "umc.lef")


def site_lef() -> Path:
    return _view("lef/umc_site.lef", "umc_site.lef")


def liberty(corner: str) -> Path:
    name = CORNERS.get(corner, corner)
    return _view(f"lib/umc__{name}.lib", f"umc__{name}.lib")


def cdl() -> Path:
    return _view("cdl/umc.cdl", "umc.cdl")


def gds() -> Path:
    return REPO / "build" / "gds" / "umc.gds"


def verilog_models() -> list[Path]:
    return sorted((REPO / "verilog").glob("umc_*.v"))


def _env_dir(name: str) -> Path:
    """The folder $name names; no fallback: unset or empty is one InputError naming it."""
    v = os.environ.get(name)
    if not v:
        raise InputError(f"${name}", 0, f"{name} is not set (no default: set it to the installed location)")
    return Path(v)


def pdk() -> Path:
    return _env_dir("PDK_ROOT") / "sky130A"


def flow_home() -> Path:
    return _env_dir("FLOW_HOME")


def kit_tlef() -> Path:
    return pdk() / "libs.ref" / "sky130_fd_sc_hd" / "techlef" / "sky130_fd_sc_hd__nom.tlef"


def set_rc_tcl() -> Path:
    """Layer RC of the installed sky130hs platform (same metal stack), sourced at run time."""
    return flow_home() / "platforms" / "sky130hs" / "setRC.tcl"


def layer_map() -> Path:
    return HERE / "umc.map"


def pdn_tcl() -> Path:
    return HERE / "pdn.tcl"
