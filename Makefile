# umc: build and sign off the library; umcheck: check it.
# `make` = cells + full sign-off + views check + umcheck.   `make test` = the test suite.
PY      ?= python3
NPROC   := $(shell nproc)
GDS     := build/gds/umc.gds
REPORTS := build/reports

.PHONY: all install cells drc lvs sim layout-rules signoff check lef lib lib-check block kitxor compare margins test bench-check clean

all: install signoff check

cells: $(GDS)
$(GDS): $(wildcard cells/*.py) rules/umc.rules
	$(PY) cells/build.py --out build/gds

layout-rules: cells
	$(PY) -m umcheck.layoutrules --gds $(GDS) --out $(REPORTS)

drc: cells
	$(PY) -m flow.signoff --steps drc,kdrc -j $(NPROC)

lvs: cells
	$(PY) -m flow.signoff --steps lvs -j $(NPROC)

sim: cells
	$(PY) -m flow.signoff --steps sim -j $(NPROC)

signoff: cells layout-rules
	$(PY) -m flow.signoff -j $(NPROC)

check: cells
	umcheck check --lef lef/umc.lef --tlef lef/umc_site.lef --gds $(GDS) --lib lib/umc__tt_025C_1v80.lib --out $(REPORTS)/umcheck

lef: cells
	umcheck lef --gds $(GDS) --out lef/umc.lef --site-lef lef/umc_site.lef

lib: cells
	$(PY) -m char.run --corner tt_025C_1v80 -j $(NPROC)
	$(PY) -m char.run --corner ss_100C_1v60 -j $(NPROC)
	$(PY) -m char.run --corner ff_n40C_1v95 -j $(NPROC)

block: cells
	$(PY) -m block.run

compare: cells
	$(PY) -m flow.compare -j $(NPROC)

margins: cells
	$(PY) -m flow.margins

kitxor: cells
	$(PY) -m umcheck.kitxor --gds $(GDS)

bench-check:
	$(PY) -m umcheck.bench

install:
	$(PY) -m pip install -q -e '.[test]'

test: install cells
	$(PY) -m pytest -q -n $(NPROC) --dist loadfile tests

clean:
	rm -rf build
