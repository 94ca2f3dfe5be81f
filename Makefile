# umc: build and sign off the library; umcheck: check it.
# `make` = cells + full sign-off + views check + umcheck.   `make test` = the test suite.
# Everything Python runs in the project's own venv (.venv, made by `make install` with the
# machine's python3, never installing into it); `make tools` checks every tool it calls.
PYTHON  ?= python3
VENV    := $(CURDIR)/.venv
PY      := $(VENV)/bin/python
export PATH := $(VENV)/bin:$(PATH)
NPROC   := $(shell nproc)
GDS     := build/gds/umc.gds
REPORTS := build/reports

.PHONY: all install tools cells drc lvs sim layout-rules signoff check lef lib lib-check verify block kitxor compare margins datasheets test bench-check unmet clean

all: install signoff check

cells: install $(GDS)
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

# the independent re-simulation of every Liberty entry (verify/, no code shared with char/)
verify: cells
	$(PY) -m verify.run -j $(NPROC)

block: cells
	$(PY) -m block.run

compare: cells
	$(PY) -m flow.compare -j $(NPROC)

margins: cells
	$(PY) -m flow.margins --sweep --table

datasheets: cells
	$(PY) -m char.datasheet --gds build/gds

kitxor: cells
	$(PY) -m umcheck.kitxor --gds $(GDS)

bench-check:
	$(PY) -m umcheck.bench

install: $(VENV)/.installed
$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install -q --disable-pip-version-check -e '.[test]'
	$(PY) -m pip list --disable-pip-version-check 2>/dev/null | grep -iE '^(klayout|pytest|pytest-xdist|umcheck) '
	touch $@

tools:
	$(PYTHON) -m flow.tools --install --out build/tools.txt

# the test suite, then the unmet list against the figures the tests measured (reports/unmet.md)
test: install tools cells
	rm -rf build/figures
	$(PY) -m pytest -q -n $(NPROC) --dist loadfile tests; rc=$$?; \
	  $(PY) -m umcheck.unmet --check > build/unmet.txt; u=$$?; tail -n 1 build/unmet.txt; \
	  exit $$(( rc != 0 ? rc : u ))

unmet:
	$(PY) -m umcheck.unmet --check

clean:
	rm -rf build $(VENV)
