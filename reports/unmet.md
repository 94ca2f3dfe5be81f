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
