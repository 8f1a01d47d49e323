# Housebias: the two commands of the README.
#   make        each bench once at the typical corner (no mismatch samples), then the table of rows
#   make test   the hbflow tests (pytest), then the whole sign-off run
# PYTHON may name an interpreter with numpy and pytest (.ci/run makes one in build/venv).

CONFIG  := signoff/housebias.toml
PYTHON  ?= python3
SIGNOFF ?= signoff
BENCHES := settle tail vrefstep loop scref_loop bsw ota nov
JOBS    ?= $(shell nproc)

.PHONY: all typical test pytest signoff clean

all: typical

typical:
	$(SIGNOFF) sim $(CONFIG) $(BENCHES) --corner tt --samples 0 -j $(JOBS) --out build/typical
	@cat build/typical/spec/table.md

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	$(SIGNOFF) run $(CONFIG) -j $(JOBS) 2>&1 | tee build/signoff.log
	@tail -n 1 build/signoff.log | grep -q '^SIGNOFF \(PASS\|OPEN\)'

clean:
	rm -rf build spec
