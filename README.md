# umc + umcheck

`umc` is an open standard-cell library for SKY130 (sky130A), drawn from source with
klayout.db (no PCells, no kit cell copied): rows 3.33 um high (nine 0.37 um met1 pitches) on
our own 0.48 um SITE `umc_site`, `sky130_fd_pr__pfet_01v8` and `sky130_fd_pr__nfet_01v8_lvt`.
`umcheck` is the Python package that checks what DRC decks and netgen miss: the contract
between a cell library and the router. Both read one plain-text rule table, `rules/umc.rules`.

## Set-up: two commands (fresh machine with the tools of `../shared/TOOLS.md` and `$PDK_ROOT`)

```sh
make            # installs the package (pip -e .[test]), builds every cell and signs it off, runs umcheck
make test       # installs the package and runs the test suite (this is what .ci/run calls)
```

No package stood in for another: `klayout`, `pytest` and `pytest-xdist` come from PyPI.

## Where things land

| what | where |
|---|---|
| rule table (every figure) | `rules/umc.rules`, parsed only by `umcheck/rules.py` |
| cell generators | `cells/` (`template.py` shared; `chain.py` inv/buf/clkinv family; `special.py` tap, fill, conb) |
| hand-written schematics (LVS source) | `schematics/<cell>.spice` |
| GDS (never committed) | `build/gds/umc.gds`, `build/gds/<cell>.gds` |
| sign-off reports | `build/signoff/` (Magic/KLayout DRC, LVS, extracted simulation), `build/reports/` |
| our own layout-rule checks | `umcheck/layoutrules.py` -> `build/reports/layout_rules.{txt,lyrdb}` |

## Make targets

`make cells`, `make layout-rules`, `make drc`, `make lvs`, `make sim`, `make signoff`,
`make check` (umcheck on our library), `make lef`, `make lib`, `make test`, `make bench-check`.
