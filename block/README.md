# umc_block — place and route and sign-off of a block in our `umc` library (issue 6)

`python3 -m block.run [--out build/block] [--cores N] [--util 0.5] [--gds build/gds/umc.gds]`
does everything into `build/block/` and prints the cell count, size, utilisation, the sign-off
results, the worst STA path at tt and ss and a time table per stage; `summary.txt` and
`results.json` keep them.  Exit 0 only if route violations, Magic DRC and KLayout DRC are all
zero, LVS matches, both STA corners report a path and simulation matches; 2 on bad input
(one line `file: what`, nothing written).  `python3 -m pytest tests/test_block.py`.
Every openroad step is bounded by a count of the rule table (`run.*` rows: detailed-route and
global-route iterations, repair passes, placement iterations), never by time; the summary names
them on its `limits:` line, and names `UMC_VIEWS` on an `env:` line when it is set.

## Flow: our own Tcl driving `openroad` (not ORFS make)
ORFS was not needed: `block/flow.tcl` (~100 lines) runs floorplan (die origin 0,0, core on the
0.48 x 3.33 grid, sized from cell area and pin count) -> tracks (`build/block/views/tracks.tcl`,
written from the li1/met1/met2 track rows of rules/umc.rules: the sky130hs grid) -> tapcell
(`umc_tap_1` every `tap.pitch` of the rule table) -> pdngen (`platform/umc/pdn.tcl`: met1
followpins `rail.met1_width` wide, met4 straps = power pins) -> place_pins (met2/met3) ->
global_placement -> buffer_ports (buf_2 in, buf_4 out) -> repair_design + repair_tie_fanout
(umc_conb_1) -> detailed_placement -> repair_timing (tt+ss) -> CTS (only with registers; see
below) -> global_route -> repair_timing on GRT parasitics -> detailed_route (must end at 0) ->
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
  `rtl/umc_block_ref.v` in both clock phases (below); the testbench is generated from the
  reference's port list.
* tests/test_block.py plants a met1 sliver (both DRC decks), swaps two pins of one inverter
  in the schematic (LVS) and swaps an inverter for a buffer in the netlist (simulation).

## The design (`rtl/`): a 32-bit compare unit for parity-protected operands
Ports: `a[31:0], ap, b[31:0], bp` (odd parity bits), `ck`; outputs below.  Inputs change only
while `ck = 0` (precharge); `eq`, `za` are valid while `ck = 1` (evaluate) and read 1 in
precharge; the static outputs are valid in both phases.

| output | function | how it is built |
|---|---|---|
| eq | `{ap,a} == {bp,b}` | dynamic wide detector: 33 clock-gated terms -> 4 + 1 wide ANDs |
| za | `a == 0` | dynamic wide detector, same structure |
| gt, lt | `a > b`, `a < b` | synthesized from `umc_block_cmp32`, a 5-level (greater, less) merge tree (ABC) |
| zb, mb | `b == 0`, `b == ~0` | synthesized: 8-input reductions -> umc_nand8_1 / umc_and8_1 |
| perr_a, perr_b | `~^{ap,a}`, `~^{bp,b}` (odd-parity error) | synthesized (par4, xor3_1) |
| pne | `ap ^ bp` (operands surely differ) | hand port stage umc_xor2_2 |
| pf | odd parity bit of `{gt,lt,zb,mb}` | hand tree 2 x umc_xnor2_1 + umc_xnor2_2 |

**Cells by hand, and why** (everything else is chosen by synthesis or the flow):
* `umc_clkinv_pair` (clock pair CLK = ck, CLKB = !ck): synthesis builds no clocks, and ABC maps
  single-output cells only.
* `umc_inv_2` -> 4 x `umc_inv_4`: clock spine to the 65 gating terms.  `clock_tree_synthesis`
  builds trees to register clock pins only and the block has none (flow.tcl still runs it when
  a design has registers).  Its delay also orders the edges right for the dynamic cell: the
  terms are released after the cell enters evaluate and forced high after it precharges.
* 10 x `umc_and8_1` in `umc_block_and8`: the wide-detector slot, where `umc_pdl_and8` goes.
* `umc_xor2_2`, `umc_xnor2_1` x 2, `umc_xnor2_2` (pne, pf): ABC maps by area and takes the
  smallest cell of a function (never a _2 of a _1 it has), and covers XOR trees with par4 /
  xor3_1; OpenROAD's repair_design/repair_timing did not size these up either (measured).

**Synthesis / flow choose**: inv_1, nand2_1, nor2_1, xor2_1, xor3_1, par4 (ABC); and8_1 /
nand8_1 on 8-input reductions (`umc_wide_map.v`: ABC maps no gate of more than 6 inputs);
conb_1 (hilomap, then repair_tie_fanout); buf_2 / buf_4 (buffer_ports on inputs / outputs,
repair_timing); inv_4 upsizing (repair_timing); tap_1, fill_1/2/4 (tapcell, filler_placement).
`tests/test_block.py::test_every_library_cell_in_routed_netlist` fails if any cell of
`cells/build.py cell_names()` is missing from the routed netlist.

**Synthesis script** (`stage_synth`): `synth -flatten -run :fine`, `techmap umc_wide_map.v`,
`synth -run fine:`, then `abc -liberty lib/umc__tt_025C_1v80.lib -dont_use umc_pdl_* -dont_use
umc_sss_*`, `hilomap`, `insbuf`.  ABC reads the library file itself: its templates have as
many index points as every table (ABC asserts otherwise, `sclLiberty.c` Scl_LibertyScanTable;
tests/test_views_lib.py checks the counts).

**Timing**: tt and ss Liberty both loaded in OpenROAD (`define_corners`); `repair_timing -setup`
after detailed placement and again on global-route parasitics (incremental GRT); the vclk
(5 ns, 0.5 ns I/O delays) worst path and slack per corner are in `summary.txt` (CI prints it);
the compare is `umc_block_cmp32`, a merge tree, because the one Yosys/ABC built from `a > b` was a
20-gate ripple that missed the clock at ss.

### The dynamic step (umc_pdl_and8)
The detector terms are `!(clk & miss)`: high in precharge, as the cascade rule of
umc_pdl_and8 requires ('H' inputs, docs/dynamic.md); the second level takes the four byte
results (precharged high), the parity-bit term and three tied-high inputs.  `umc_block_and8`
holds an `ifdef UMC_PDL_AND8`; `block/run.py` sets the define when `umc_pdl_and8` is in the
LEF, the tt Liberty, the CDL and `verilog/` (`pdl_cells()`), and tells ABC never to use
`umc_pdl_*`/`umc_sss_*`.  With the static stand-in, `umc_and8_1` computes the same function in
both phases (inputs forced high in precharge), so the reference does not change.  Already
checked today: `test_rtl_with_pdl_and8_equals_reference` simulates the RTL with the define and
`verilog/umc_pdl_and8.v` against the reference (0 mismatches), and a PDL cell clocked with
swapped CLK/CLKB fails it.  Still to see when the views land: LVS of the cell, its Liberty
arcs in STA (CLK -> Y), and DRT pin access.

### Simulation (Icarus)
`signoff.simulate(..., clock="ck")`: every vector is applied with ck = 0 (inputs change 1 ns
after the falling edge), outputs compared (precharge), ck raised, outputs compared again
(evaluate): 2000 vectors x 2 phases, 324 of them directed (equal words and one bit off, zero,
all ones, a = b +- 1, valid and invalid parity), the rest walking ones/zeros and random.
Mismatches are counted per phase.  Planted faults: CLK/CLKB of the clock pair swapped in the
routed netlist (fails in both phases), a detector without clock gating (fails in precharge
only), a PDL cell on the wrong clock polarity.

## Development stand-ins
Missing views can be taken from `$UMC_VIEWS` (e.g. LEF/Liberty/CDL stand-ins generated under
build/ — never committed); the real file in lef/, lib/, cdl/ always wins and the summary names
every stand-in used.  tests/test_block.py fails if a stand-in was used.
