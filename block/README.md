# umc_block — place and route and sign-off of a block in our `umc` library (issue 6)

`python3 -m block.run [--out build/block] [--cores N] [--util 0.5] [--gds build/gds/umc.gds]`
does everything into `build/block/` and prints the cell count, size, utilisation, the sign-off
results, the worst STA path at tt and ss and a time table per stage; `summary.txt` and
`results.json` keep them.  Exit 0 only if route violations, Magic DRC and KLayout DRC are all
zero, LVS matches, both STA corners report a path and simulation matches; 2 on bad input
(one line `file: what`, nothing written).  `python3 -m pytest tests/test_block.py`.

## Flow: our own Tcl driving `openroad` (not ORFS make)
ORFS was not needed: `block/flow.tcl` (~100 lines) runs floorplan (die origin 0,0, core on the
0.48 x 3.33 grid, sized from cell area and pin count) -> tracks (`build/block/views/tracks.tcl`,
written from the li1/met1/met2 track rows of rules/umc.rules: the sky130hs grid) -> tapcell
(`umc_tap_1` every `tap.pitch` of the rule table) -> pdngen (`platform/umc/pdn.tcl`: met1
followpins `rail.met1_width` wide, met4 straps = power pins) -> place_pins (met2/met3) ->
global_placement -> repair_design + repair_tie_fanout (umc_conb_1) -> detailed_placement ->
CTS (skipped: the block has no flip-flops; the PDL cells take clk/clkb from umc_clkinv_pair,
a virtual clock times the I/O paths) -> global_route -> detailed_route (must end at 0) ->
filler_placement (umc_fill_4/2/1) -> RC extraction (sky130hs rcx rules, read at run time) ->
DEF, routed Verilog (with and without power), SPEF.

* Signal routing met1..met3: met4 is the power straps (met2->met3->met4 via stacks left
  sub-0.24 um2 met3 islands, m3.6, on a 905-cell run).
* `OMP_WAIT_POLICY=PASSIVE`: with 8 threads on a loaded machine global placement took 42 s
  instead of 0.1 s (spinning OpenMP threads). Threads = nproc.

## Platform (`platform/umc/`)
`config.py` (cell roles, layers, straps, view paths), `techlef.py` (tech LEF produced at run
time from `$PDK_ROOT` sky130_fd_sc_hd nom tlef, its SITEs replaced by lef/umc_site.lef; track
Tcl from the rule table), `pdn.tcl`, `umc.map` (KLayout LEF/DEF layer map).
The layer RC table is `$FLOW_HOME/platforms/sky130hs/setRC.tcl`, sourced at run time.

## GDS merge and sign-off (`block/merge.py`, `block/signoff.py`)
* merge: klayout.db reads the DEF with the LEFs, macros as empty cells filled from
  build/gds/umc.gds (fails if a macro has no GDS or a cell is left empty); DEF pin shapes are
  also drawn on the metal (x/16 -> x/20) so the deck sees the full pin.
* Magic `drc(full)` on the flattened block; kit deck `sky130A_mr.drc feol=1 beol=1 offgrid=1`.
* LVS: Magic flat extraction vs a SPICE netlist written from the routed Verilog (with power)
  instantiating `cdl/umc.cdl` subcircuits (VPB->VPWR, VNB->VGND); clean = "Circuits match
  uniquely", no property errors, same port set.
* OpenSTA with our Liberty at tt and ss and the routed SPEF: worst path printed.
* Icarus: routed netlist + verilog/umc_*.v against the behavioural reference
  `rtl/umc_block_ref.v` on 2000 vectors (all-0/1, walking ones/zeros, random); the testbench
  is generated from the reference's port list.
* tests/test_block.py plants a met1 sliver (both DRC decks), swaps two pins of one inverter
  in the schematic (LVS) and swaps an inverter for a buffer in the netlist (simulation).

## The design (`rtl/`)
Today: a structural netlist of the cells that exist (16 bits of inv_1->inv_2->inv_4,
buf_2->buf_4, inv_1->inv_1, one clkinv_pair, constants mapped by Yosys `hilomap` to
umc_conb_1).  Yosys reads the RTL against the tt Liberty (`-lib`), flattens, and runs
`abc -liberty` only if generic logic is left (ABC needs >= 3 function classes: the flow says so
if the Liberty cannot map the RTL).  Adding cells needs only RTL changes: the flow takes the
cell list from the LEF, the CDL and the Verilog models, and prints library cells the block
does not use.  Target: a 32-bit zero/equality detector and comparator with parity — static
path on xor/xnor/par4/cmp2/nand8/nor8/and8/eq8 through Yosys (or instantiated), wide
detectors on PDL cells instantiated in the RTL, clocked from umc_clkinv_pair; update
`rtl/umc_block_ref.v` to the same function.

## Development stand-ins
Missing views can be taken from `$UMC_VIEWS` (e.g. LEF/Liberty/CDL stand-ins generated under
build/ — never committed); the real file in lef/, lib/, cdl/ always wins and the summary names
every stand-in used.  tests/test_block.py fails if a stand-in was used.
