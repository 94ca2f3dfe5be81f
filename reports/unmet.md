# Figures not yet met

The one list of stated figures the project does not meet yet. No release is cut while it holds
a row. It is live: the test named in "where measured" measures each figure in every CI run and
records it (`umcheck/unmet.py`, `build/figures/<key>.json`); a shortfall that is not a row fails
that test, a row whose figure is now met fails it too until the row is removed, and at the end
of the run `python3 -m umcheck.unmet --check` (called by `.ci/run`, which prints this table with
the run's own measured values) fails when a row was measured by no check. "Measured" below is the
value of the last run that edited this file; the value of each run is what `.ci/run` prints.
Targets are rows of `rules/umc.rules`.

| key | figure | target | measured | where measured | command |
|---|---|---|---|---|---|
| `char.corner_2core` | characterization of one corner, the whole library, on 2 cores (CPU-s of the run / 2) | <= 300 s (`figure.char_corner_2core`) | > 300 s: the CI run is stopped once it has spent 600 CPU-s, the corner unfinished; the whole tt_025C_1v80 run that made lib/ took 3961 CPU-s (1981 s on 2 cores at best; umc_pdl_and8's serial setup/hold searches, the 8-input cells' leakage probes and umc_par4 dominate) | tests/test_figures_char.py | `python3 -m char.run --check --corner tt_025C_1v80 -j 2` |
| `char.ci_corners` | Liberty corners CI regenerates and compares with lib/ | >= 3 (`figure.char_ci_corners`) | 0: the tt run does not finish within its figure (row above). lib/ was regenerated at the three corners from the deterministic extraction (capacitors in one order), so a finished run must equal it to the printed digit | tests/test_figures_char.py | `python3 -m char.run --check --corner tt_025C_1v80` |
| `dyn.umc_pdl_nor8.noise` | noise pulse height the measured limits support (worst of tt/ss/ff, schematic and extraction, less `dyn.guard`) | >= 0.70 V (`dyn.pdl_nor8.noise`) | 0.67 V | tests/test_figures_margins.py | `python3 -m flow.margins --sweep --table --cells umc_pdl_nor8 --gds <laid>/umc_pdl_nor8.gds` |
| `dyn.umc_pdl_nor8.overlap` | CLK/CLKB overlap the measured limits support (same derivation) | >= 0.34 ns (`dyn.pdl_nor8.overlap`) | 0.32 ns | tests/test_figures_margins.py | `python3 -m flow.margins --sweep --table --cells umc_pdl_nor8 --gds <laid>/umc_pdl_nor8.gds` |
| `library.umc_cmp2` | umc_cmp2 in the library (every view, used by the block) | in CELLS | laid and signed off (28 sites); out: with 16 slices under the block's compare tree the detailed router ended at 1-2 met1 violations it could not repair, found at a umc_nand2_1 whose Y met1 strap crosses the row | tests/test_library_pending.py | `python3 -m pytest tests/test_library_pending.py` |
| `library.umc_eq8_1` | umc_eq8_1 in the library | in CELLS | laid and signed off; out: no views, and 78 sites (37.44 um) is wider than the gap between taps `tap.pitch` apart, so a placer cannot use it | tests/test_library_pending.py | `python3 -m pytest tests/test_library_pending.py` |
| `library.umc_xnor3_1` | umc_xnor3_1 in the library | in CELLS | routes, DRC/LVS/sim clean; out: its Liberty A->Y arc was 30 % off a re-simulation of every side vector, and one detailed-route violation at its pin C in the block | tests/test_library_pending.py | `python3 -m pytest tests/test_library_pending.py` |
| `library.umc_pdl_nor8` | umc_pdl_nor8 in the library | in CELLS | laid, margins pass at tt/ss/ff on the extraction; out: no clocked views (Liberty, datasheet), stated noise/overlap above what its limits support (rows above) | tests/test_library_pending.py | `python3 -m pytest tests/test_library_pending.py` |
| `library.umc_sss_nand8` | umc_sss_nand8 in the library | in CELLS | laid, margins pass at tt/ss/ff on the extraction; out: no clocked views (Liberty, datasheet) | tests/test_library_pending.py | `python3 -m pytest tests/test_library_pending.py` |
| `library.umc_pdl_eq8` | umc_pdl_eq8 in the library | in CELLS | not laid: does not route as one chain; composed it routes at 115 sites, wider than a tap gap | tests/test_library_pending.py | `python3 -m pytest tests/test_library_pending.py` |
| `indep.leakage_power` | leakage_power entries (per `when`) of lib/ off the independent bench (DC operating point, settled) | 0 entries (`verify.tol_leakage` or `verify.leakage_floor`) | 2253 of 2493 at tt/ss/ff: lib/ averaged the last quarter of a 20 ns transient before the cells settle (e.g. umc_nand2_1 `!A&B` tt 1.823 nW, bench 0.011 nW; umc_pdl_and8 evaluate with A0 low tt 1.756 nW, bench 0.606 nW after a 2 us hold); every logic cell but the inverter chain | tests/test_verify_lib.py | `python3 -m verify.run` |
| `indep.cell_leakage_power` | cell_leakage_power of lib/ off the mean of the bench's states | 0 entries (same tolerance) | 38 of 57 cells x corners (same cause; umc_conb_1 9.83 nW where its DC leakage is below 1 pW) | tests/test_verify_lib.py | `python3 -m verify.run` |
| `indep.cell_rise` | cell_rise entries (interior and max-load points) off the worst side vector | 0 entries (`verify.tol_delay`) | 28: umc_par4 A, D negative (a non-worst side vector, 9-13 % fast), umc_xor3_1 A negative at (1,1) (8.8 % fast), umc_pdl_and8 precharge edge CLK/CLKB -> Y rise at (3,3) (7.7-8.5 % fast: all inputs low is the worst vector, lib/ took one low) | tests/test_verify_lib.py | `python3 -m verify.run` |
| `indep.cell_fall` | cell_fall entries off the worst side vector | 0 entries (`verify.tol_delay`) | 7: umc_par4 C positive (7 % fast at tt) | tests/test_verify_lib.py | `python3 -m verify.run` |
| `indep.rise_transition` | rise_transition entries off the worst side vector | 0 entries (`verify.tol_transition`) | 12: umc_par4 D negative (10-25 % fast) | tests/test_verify_lib.py | `python3 -m verify.run` |
| `indep.fall_transition` | fall_transition entries off the worst side vector | 0 entries (`verify.tol_transition`) | 27: umc_par4 C, D positive (up to 36 % fast) | tests/test_verify_lib.py | `python3 -m verify.run` |
| `indep.rise_power` | rise_power entries off the bench's edge energy (sum of the switching outputs' tables; groups without `when` averaged as OpenSTA reads them) | 0 entries (`verify.tol_power`) | 113: xor2/xnor2/par4/xor3 state-less groups of both senses averaged; umc_clkinv_pair each output holds the whole cell's energy; nand2 A, and8, nand8 rise/fall split off | tests/test_verify_lib.py | `python3 -m verify.run` |
| `indep.fall_power` | fall_power entries off the bench's edge energy (same rules) | 0 entries (`verify.tol_power`) | 256 (same causes) | tests/test_verify_lib.py | `python3 -m verify.run` |
| `indep.capacitance` | pin `capacitance` off the largest input charge / VDD over the side vectors | 0 entries (`verify.tol_capacitance`) | 18: umc_par4 D (3.94 fF, bench 4.95 fF); umc_pdl_and8 A0..A6 each carry A7's value (A0 1.529 fF, bench 1.376 fF) | tests/test_verify_lib.py | `python3 -m verify.run` |
| `indep.rise_capacitance` | rise_capacitance off the bench (same rule) | 0 entries (`verify.tol_capacitance`) | 18 (same pins) | tests/test_verify_lib.py | `python3 -m verify.run` |
| `indep.fall_capacitance` | fall_capacitance off the bench (same rule) | 0 entries (`verify.tol_capacitance`) | 6: umc_par4 D, umc_pdl_and8 A0 | tests/test_verify_lib.py | `python3 -m verify.run` |
| `indep.max_capacitance` | outputs whose worst transition at max_capacitance (middle slew) is not default_max_transition, or with no max_capacitance | 0 entries (`verify.tol_transition`) | 7: umc_conb_1 HI and LO have none (3 corners); umc_inv_4 at ff 1.604 ns at its max_capacitance (a linear fit extrapolated 7x) | tests/test_verify_lib.py | `python3 -m verify.run` |
| `indep.function` | outputs without a `function`, or whose function is not the circuit's | 0 entries | 3: umc_pdl_and8 Y has no function (tt/ss/ff) | tests/test_verify_lib.py | `python3 -m verify.run` |
| `indep.side_vectors` | clocked arcs whose worst of every sensitizing vector at the middle point is not among the vectors the other points simulate | 0 arcs | 8: umc_pdl_and8 precharge arcs (all eight inputs low is 7.7 % slower than any one low) and at ss/ff one evaluate arc | tests/test_verify_lib.py | `python3 -m verify.run` |
| `indep.datasheet` | datasheet figures (docs/datasheets/) whose Liberty entry the bench rejects | 0 figures | 580 of 2892 (they print the entries of the rows above) | tests/test_verify_lib.py | `python3 -m verify.run` |
