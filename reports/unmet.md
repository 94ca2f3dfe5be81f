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
| `char.corner_2core` | characterization of one corner, the whole library, on 2 cores (CPU-s of the run / 2) | <= 300 s (`figure.char_corner_2core`) | > 300 s: the CI run is stopped once it has spent 600 CPU-s, the corner unfinished; the tt_025C_1v80 run that made lib/ took 7350 CPU-s (3675 s on 2 cores at best): the static cells 3617 (umc_par4 2213: every one of its 32 side vectors simulated at every grid point), umc_pdl_and8 3733 (18 DUTs per grid run: nine clock vectors, eight data pins; setup/hold searches about 1450) | tests/test_figures_char.py | `python3 -m char.run --check --corner tt_025C_1v80 -j 2` |
| `char.ci_corners` | Liberty corners CI regenerates and compares with lib/ | >= 3 (`figure.char_ci_corners`) | 0: the tt run does not finish within its figure (row above). lib/ was regenerated at the three corners from the deterministic extraction (capacitors in one order), so a finished run must equal it to the printed digit | tests/test_figures_char.py | `python3 -m char.run --check --corner tt_025C_1v80` |
| `dyn.umc_pdl_nor8.noise` | noise pulse height the measured limits support (worst of tt/ss/ff, schematic and extraction, less `dyn.guard`) | >= 0.70 V (`dyn.pdl_nor8.noise`) | 0.67 V | tests/test_figures_margins.py | `python3 -m flow.margins --sweep --table --cells umc_pdl_nor8 --gds <laid>/umc_pdl_nor8.gds` |
| `dyn.umc_pdl_nor8.overlap` | CLK/CLKB overlap the measured limits support (same derivation) | >= 0.34 ns (`dyn.pdl_nor8.overlap`) | 0.32 ns | tests/test_figures_margins.py | `python3 -m flow.margins --sweep --table --cells umc_pdl_nor8 --gds <laid>/umc_pdl_nor8.gds` |
| `library.umc_cmp2` | umc_cmp2 in the library (every view, used by the block) | in CELLS | laid and signed off (28 sites); out: with 16 slices under the block's compare tree the detailed router ended at 1-2 met1 violations it could not repair, found at a umc_nand2_1 whose Y met1 strap crosses the row | tests/test_library_pending.py | `python3 -m pytest tests/test_library_pending.py` |
| `library.umc_eq8_1` | umc_eq8_1 in the library | in CELLS | laid and signed off; out: no views, and 78 sites (37.44 um) is wider than the gap between taps `tap.pitch` apart, so a placer cannot use it | tests/test_library_pending.py | `python3 -m pytest tests/test_library_pending.py` |
| `library.umc_xnor3_1` | umc_xnor3_1 in the library | in CELLS | routes, DRC/LVS/sim clean; out: its Liberty A->Y arc was 30 % off a re-simulation of every side vector, and one detailed-route violation at its pin C in the block | tests/test_library_pending.py | `python3 -m pytest tests/test_library_pending.py` |
| `library.umc_pdl_nor8` | umc_pdl_nor8 in the library | in CELLS | laid, margins pass at tt/ss/ff on the extraction; out: no clocked views (Liberty, datasheet), stated noise/overlap above what its limits support (rows above) | tests/test_library_pending.py | `python3 -m pytest tests/test_library_pending.py` |
| `library.umc_sss_nand8` | umc_sss_nand8 in the library | in CELLS | laid, margins pass at tt/ss/ff on the extraction; out: no clocked views (Liberty, datasheet) | tests/test_library_pending.py | `python3 -m pytest tests/test_library_pending.py` |
| `library.umc_pdl_eq8` | umc_pdl_eq8 in the library | in CELLS | not laid: does not route as one chain; composed it routes at 115 sites, wider than a tap gap | tests/test_library_pending.py | `python3 -m pytest tests/test_library_pending.py` |
| `indep.fall_power` | fall_power entries off the bench's edge energy (the switching outputs' tables and the toggled input's own groups, read as OpenSTA reads them) | 0 entries (`verify.tol_power`) | 10 of 888 at tt/ss/ff, each within 3 fJ of zero (a falling output's internal energy, supply energy less 1/2 C VDD^2, crosses zero there): umc_par4 A-D and umc_xor3_1 A, B at (5,5) tt (umc_par4 C lib -0.114 fJ, bench -0.553 fJ), umc_par4 C, D at (5,5) ff, umc_nor8_1 A2, A5 at (3,3) ff (lib 0.0045 fJ, bench -0.029 fJ). The two benches' edge energies differ there by 0.03-0.45 fJ: after an edge an internal node settles by leakage, a supply tail of ~100 nA at 1 ns falling as 1/t to 0.6 nA at 190 ns (umc_par4, tt), so the energy grows with the window (umc_par4 C at (5,5): -0.51 fJ over 3 ns, +0.23 fJ over 190 ns) and char's and verify's windows differ; a relative tolerance on a difference near zero cannot be met by any window. Needs the spec to state an absolute energy floor (not added here: a tolerance is never widened to pass) or one energy window for both benches | tests/test_verify_lib.py | `python3 -m verify.run` |
| `indep.datasheet` | datasheet figures (docs/datasheets/) whose Liberty entry the bench rejects | 0 figures | 18 of 2892: the E fall figures printed at the points of the row above (umc_par4, umc_xor3_1, umc_nor8_1) | tests/test_verify_lib.py | `python3 -m verify.run` |
| `indep.cpu` | CPU of the independent bench, three corners (every job, ngspice and Magic included) | <= 600 s (`figure.verify_cpu`) | 1216 CPU-s in CI (2 cores); tt alone 354 CPU-s on 2 cores with nothing else running. The bench now simulates what the fixed Liberty asks for: every sensitizing side vector at each table point (umc_par4: four per arc, eight arcs), all 255 clock vectors of umc_pdl_and8 at two points and 21 elsewhere, each data pin's own arc and charge | tests/test_verify_lib.py | `python3 -m verify.run` |
