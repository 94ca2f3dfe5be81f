# umc + umcheck

`umc` is an open standard-cell library for SKY130 (sky130A), drawn from source with
klayout.db (no PCells, no kit cell copied, traced or renamed): rows 3.33 um high (nine
0.37 um met1 pitches) on our own 0.48 um SITE `umc_site`, devices
`sky130_fd_pr__pfet_01v8` and `sky130_fd_pr__nfet_01v8_lvt` only.
`umcheck` is the Python package that checks what DRC decks and netgen miss: the contract
between a cell library and the router (abutment, grid, sites, pin access, wells and taps,
LEF against GDS). Both read one plain-text rule table, `rules/umc.rules`.

## Set-up: two commands

Required: the tools magic, netgen, ngspice, klayout, openroad, sta, yosys, iverilog/vvp on
PATH (`../shared/TOOLS.md`), `$PDK_ROOT` (with `sky130A/`) and `$FLOW_HOME` (ORFS's `flow/`,
with `platforms/`). Nothing falls back to a default path: a missing one is one error line.

```sh
make            # venv, builds every cell, signs it off, runs umcheck
make test       # venv, tool check, cells, the whole test suite, then the unmet list (.ci/run calls this)
```

`make install` makes the project's own venv `.venv/` in the clone with the machine's `python3`
and installs the package there (`pip install -e .[test]`); nothing is installed into the
machine's Python, and an empty `HOME` is enough. `make tools` (`python3 -m flow.tools
--install`) prints a version line for every tool and folder above, installs with apt-get what
Debian packages under the same command name (ngspice, klayout, yosys, iverilog) when it is
missing, and stops with one line naming whatever is still missing. Python packages come from
PyPI only: `klayout` (imported as `klayout.db`), `pytest`, `pytest-xdist`.

## Figures not yet met

`reports/unmet.md` is the one list of stated figures the project does not meet yet (no release
while it holds a row). Each row is measured by a test in every CI run; a shortfall without a row,
a row whose figure is met, and a row no test measured all fail CI (`umcheck/unmet.py`). `.ci/run`
prints the list with the run's measured values at the end. Figures are not typed here: each
command that measures one writes it to a file (below), and CI prints those files.

## The library today

| family | cells | generator |
|---|---|---|
| inverter chain | umc_inv_1, umc_inv_2, umc_inv_4, umc_buf_2, umc_buf_4, umc_clkinv_pair | `cells/chain.py` |
| physical | umc_tap_1 (WELLTAP), umc_fill_1/2/4 (SPACER) | `cells/special.py` |
| static (stick compiler + in-cell router) | umc_conb_1, umc_nand2_1, umc_nor2_1, umc_xor2_1, umc_xor2_2, umc_xnor2_1, umc_xnor2_2, umc_xor3_1, umc_par4, umc_and8_1, umc_nand8_1, umc_nor8_1 | `cells/static.py`, `cells/stick.py`, `cells/route.py` |
| dynamic (PDL, clocked views: `docs/dynamic_liberty.md`) | umc_pdl_and8 | `cells/dynamic.py` |
| not yet in the library | static (`static.PENDING`): umc_cmp2, umc_eq8_1, umc_xnor3_1; dynamic (`dynamic.PENDING`): umc_pdl_nor8, umc_sss_nand8, umc_pdl_eq8. What keeps each out is its `library.<cell>` row of `reports/unmet.md` | |

Every cell is rebuilt from source by `cells/build.py` (GDS is never committed) and passes,
in CI: Magic DRC `drc(full)` and the kit's KLayout deck (feol, beol, offgrid) with zero
errors on the cell between tap cells and on an abutment array of every ordered pair with
flipped rows sharing rails; our own layout rules (`umcheck/layoutrules.py`, the rows the
decks miss: licon.5a/5c/7/11/14/15, npc.4, poly.8, nsd/psd.5a/5b, lvtn.4b, device policy);
netgen LVS against a hand-written schematic (`schematics/`); and ngspice on the
Magic-extracted R+C netlist at tt and ss reproducing the Verilog model over all input
vectors with full swing (a cell of more than `sim.exhaustive_max` inputs: the stated set of
`flow/vref.py` stated(), per input-bit group every value plus seeded random vectors).
The abutment array and the tap sandwich are refused unless every diffusion lies within
tap.max_distance of a contacted tap (`flow/arrays.py` latchup(), the cells' own taps count).

## Where things land

| what | where |
|---|---|
| rule table (every figure) | `rules/umc.rules`, parsed only by `umcheck/rules.py` |
| cell template | `cells/template.py` (rails, wells, implants, markers, devices, pins) |
| hand-written schematics (LVS source) | `schematics/<cell>.spice` |
| GDS (never committed) | `build/gds/umc.gds`, `build/gds/<cell>.gds` |
| sign-off (Magic/KLayout DRC, LVS, extracted sim) | `flow/`, reports in `build/signoff/` (summary.txt, *.rpt, .lyrdb) |
| device models for ngspice | `flow/models.py`: the kit's section trimmed to each netlist's devices, written to `build/models/` (same digits) |
| run folders | every parallel run in a folder of its own (`<work>/<corner>/`, `<work>/<corner>/<deck>/`, `run/<corner>/<cell>/<part>/`), each with its own `.spiceinit` |
| the unmet list | `reports/unmet.md`, parsed only by `umcheck/unmet.py`; figures measured in a run: `build/figures/` |
| our own layout-rule checks | `umcheck/layoutrules.py` -> `build/reports/layout_rules.{txt,lyrdb}` |
| umcheck (checker) | `umcheck/` (`umcheck check`, `umcheck lef`), reports in `build/reports/umcheck/` |
| views | `lef/umc.lef`, `lef/umc_site.lef`, `lib/umc__<corner>.lib`, `verilog/`, `cdl/umc.cdl`, `docs/datasheets/` |
| characterization | `char/` (`python3 -m char.run --corner ...`) |
| independent re-simulation of every Liberty entry (no code shared with `char/`) | `verify/` (`python3 -m verify.run`, `make verify`) -> `build/verify/report/` (summary.txt, checks.txt, checks.json) |
| P&R platform and block | `platform/umc/`, `block/` (`python3 -m block.run`, our own openroad Tcl, not ORFS) |
| comparison with sky130_fd_sc_hd (same extraction, same bench) | `flow/compare.py` (`make compare`) -> `reports/compare.md` |
| damage table (CI proves itself) | `flow/damage.py` -> `build/damage/damage.txt` |
| no kit copy | `umcheck/kitxor.py` (XOR against hd and hs, read at run time) |

## Make targets

`make cells`, `make layout-rules`, `make drc`, `make lvs`, `make sim`, `make signoff`,
`make check` (umcheck on our library), `make lef`, `make lib`, `make verify`, `make block`, `make kitxor`,
`make compare`, `make margins`, `make test`, `make bench-check`.

## Characterization (char/)

`python3 -m char.run --corner C [--cells ...] [--merge] [-j N]` (`make lib`: the three corners)
extracts every cell with Magic R+C and simulates it with ngspice, one process per part of a cell
in a run folder of its own. What lib/ holds, and how (the file header states it too):
- every sensitizing side-input vector of an arc is simulated at every table point, and a group
  without `when` holds their worst (pessimism);
- leakage per input vector at the DC operating point (settled by definition); a clocked cell's
  held states: `docs/dynamic_liberty.md`;
- max_capacitance: the load where the worst transition over every arc and side vector at the
  middle slew is `char.max_transition`, found by simulated secant steps (a tie cell: its output
  pulled to the other rail and let go);
- internal energy: VPWR+VPB energy of the edge less 1/2 C VDD^2 of each switching output; side
  inputs are held from their own source; outputs that switch together (umc_clkinv_pair) each
  carry their share, so their tables add up to the cell's energy;
- an input that drives an output with both senses (the XOR family) in the form OpenSTA reads
  per state: OpenSTA ignores `when` on an output's internal_power group whose related pin is in
  the function (power/Power.cc, findInputDuty), so the output has one group per related pin, with
  the worse state's tables, and the input pin a group of its own with the `when` of the other
  state holding the difference by slew (`char/liberty.py` state_power(); tests/test_sta_power.py
  holds OpenSTA's power of umc_xor2_1 in both states against a simulation).

## Independent re-simulation of the Liberty (verify/)

`python3 -m verify.run [--corner C ...] [--lib FILE] [--cells a,b] [-j N]` checks every entry
of every cell of `lib/umc__<corner>.lib` against a bench that shares no code with `char/`: its
own Magic R+C extraction (`verify/extract.py`), one ngspice process per cell and corner in pipe
mode on the kit's full model library (`verify/spice.py`, `verify/bench.py`), its own stimulus,
its own measurements on the waveforms (`verify/measure.py`) and its own Liberty reader
(`verify/liberty.py`). Combinational cells: `verify/static.py`; cells with clock pins (their bench `verify/clocked.py`):
`verify/dynamic.py`. Per table it simulates the interior points (1,1), (mid,mid), (n-2,m-2)
and the max_capacitance point; a group without `when` must hold the worst over every
sensitizing side vector (found from the cell's DC truth table, not from the Liberty);
timing_sense, timing types and table kinds are checked by the measured directions; leakage at
the DC operating point (settled), per `when` and as the mean; pin capacitance over the side
vectors; internal energy against the sum of the switching outputs' tables and the toggled input's
own groups, read as OpenSTA reads them (an output's groups of one related pin averaged whatever
their `when`; an input pin's group added where its `when` holds); setup and hold to one search step, the
largest over the data pins. Tolerances are `verify.*` rows of the rule table. An entry the
bench does not compare fails as `coverage`. The datasheets' and `reports/compare.md`'s
figures are checked against the same bench (`verify/datasheets.py`, `verify/comparison.py`). What disagrees today is
counted per entry type in `reports/unmet.md` (`indep.*`: today near-zero falling-edge energies only).

## umcheck

```sh
umcheck check --lef lef/umc.lef --tlef lef/umc_site.lef --gds build/gds/umc.gds \
        [--lib lib/umc__tt_025C_1v80.lib] [--verilog v1.v,v2.v] [--only abut,pins] [--out DIR]
umcheck lef --gds build/gds/umc.gds --out lef/umc.lef --site-lef lef/umc_site.lef [--lib L]
```

Output: a text table per check, a summary line, `findings.txt`, `umcheck.json` and
`umcheck.lyrdb` (open over the GDS in KLayout). Exit 0 only when nothing is found.

Benchmark (`make bench-check`): the kit's whole sky130_fd_sc_hd (430 cells, every ordered
pair in N and FN, flipped rows sharing rails). It writes its wall time, seams/s, peak RSS and
finding count to `build/figures/bench_check.txt` (target: its CPU time, `figure.bench_check_cpu`;
tests/test_figures_bench.py measures it in CI, `.ci/run` prints it).

## Measured figures

Each is written by the command that measures it, and CI prints it; none is typed here.

| figure | command | file |
|---|---|---|
| sign-off of every cell (Magic/KLayout DRC, LVS, extracted sim): PASS count, time | `make signoff` | `build/signoff/summary.txt` |
| characterization CPU and wall per cell and corner | `make lib` (`char.run` log) | the figure `char.corner_2core` in `build/figures/` |
| Liberty entries against the independent bench, per corner and entry type; its CPU | `make verify` | `build/verify/report/summary.txt` (CI prints it; figures `indep.*`) |
| block: size, cells, utilisation, route, DRC, LVS, STA slack per corner, stage times | `make block` | `build/block/summary.txt` (CI: `build/block_summary.txt`) |
| no kit copy: closest kit cell and XOR/area per cell | `make kitxor` | `build/kitxor.txt` (CI) |
| damage table (CI proves itself) | `python3 -m flow.damage` | `build/damage/damage.txt` |
| bench-check on hd | `make bench-check` | `build/figures/bench_check.txt` |
| comparison with sky130_fd_sc_hd | `make compare` | `reports/compare.md` (regenerated and compared in CI) |
| datasheets | `make datasheets` | `docs/datasheets/` (regenerated and compared in CI) |
| dynamic margins and the figures their limits support | `make margins` | printed; CI: tests/test_figures_margins.py |
| every stated figure measured in a run | `make test` | `build/figures/*.json`, `build/unmet.txt` |

Environment variables that change results (`UMC_ROUTE_TRIES`, `UMC_VIEWS`, `UMC_RULES`) are
printed in the report of any run that uses them.

## CI

`.ci/run` runs the stages `make install`, `make tools`, `make cells` and `make test`, each timed,
and prints the stage table, the summed test time per test file, the damage, kit-XOR, block and
bench-check tables, and the unmet list. Nothing is skipped, expected to fail or deselected
(tests/test_house_rules.py checks every test file); no run is limited by wall-clock time, only
by counts (iterations, steps, vectors, tries).
