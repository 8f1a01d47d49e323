# Housebias: the two commands of the README.
#   make        each bench once at the typical corner (no mismatch samples), then the table of rows
#   make test   the hbflow tests (pytest), then the whole sign-off run
# PYTHON may name an interpreter with numpy and pytest (.ci/run makes one in build/venv).

CONFIG  := signoff/housebias.toml
PYTHON  ?= python3
SIGNOFF ?= signoff
BENCHES := settle tail vrefstep loop scref_loop bsw ota nov
JOBS    ?= $(shell nproc)
DRAWN   := hb_ota hb_cmfb hb_cbias
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_KLAYOUT ?= $(or $(PYTHON_EXE),python3)

.SECONDEXPANSION:
.PHONY: all typical test pytest signoff clean layout layout-png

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

layout: $(foreach cell,$(DRAWN),build/layout/$(cell)/$(cell).gds)

# Each script runs in a folder of its own, where it leaves its subcells, and writes NAME.gds there.
build/layout/%.gds: layout/$$(notdir $$*).tcl
	rm -rf $(dir $@) && mkdir -p $(dir $@)
	cd $(dir $@) && magic -dnull -noconsole -rcfile $(MAGICRC) ../../../layout/$(notdir $*).tcl < /dev/null > magic.log 2>&1 || { tail -n 20 magic.log; exit 1; }
	@test -s $@ || { echo "$@ was not written"; tail -n 20 $(dir $@)magic.log; exit 1; }

# The layout pictures of doc/ are generated: make layout-png, then commit them.
layout-png: layout
	for cell in $(DRAWN); do $(PYTHON_KLAYOUT) layout/snapshot.py build/layout/$$cell/$$cell.gds doc/layout_$$cell.png $(PDK_ROOT) || exit 1; done

clean:
	rm -rf build spec
