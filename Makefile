# Housebias: the two commands of the README.
#   make        the layout, each bench once at the typical corner (no mismatch samples), the table
#   make test   the hbflow tests (pytest), the layout, then the whole sign-off run of every configuration
# PYTHON may name an interpreter with numpy and pytest (.ci/run makes one in build/venv).

CONFIG  := signoff/housebias.toml
CONFIGS := $(CONFIG) signoff/hb_ota.toml signoff/hb_cmfb.toml signoff/hb_cbias.toml
PYTHON  ?= python3
SIGNOFF ?= signoff
BENCHES := settle tail vrefstep loop scref_loop bsw nov ota_ac cmfb cbias
JOBS    ?= $(shell nproc)
DRAWN   := hb_ota hb_cmfb hb_cbias
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_KLAYOUT ?= $(or $(PYTHON_EXE),python3)

.SECONDEXPANSION:
.PHONY: all typical test pytest signoff clean layout layout-png tolerance crossings

all: typical

# Bench ota probes devices by name, which the extracted OTA does not keep: it runs on the schematic.
typical: layout
	$(SIGNOFF) sim $(CONFIG) $(BENCHES) --corner tt --samples 0 -j $(JOBS) --out build/typical
	$(SIGNOFF) sim $(CONFIG) ota --schematic --corner tt -j $(JOBS) --out build/typical_ota
	@cat build/typical/spec/table.md

test: pytest layout signoff

pytest:
	$(PYTHON) -m pytest -q tests

# The tail figures at the typical corner with the integration tightened tenfold in reltol and
# threefold in charge, to set beside the same benches' figures at their own tolerances.
tolerance: layout
	$(SIGNOFF) sim $(CONFIG) settle tail --corner tt --samples 0 -j $(JOBS) --out build/tolerance_own
	$(SIGNOFF) sim $(CONFIG) settle tail --corner tt --samples 0 -j $(JOBS) --at tolrel=3e-4 --at tolchg=1e-15 --out build/tolerance_tight

# Each block's shortest bench at the crossings of the specification's ranges; doc/crossings.md is
# generated from these runs and committed.
crossings: layout
	$(PYTHON) -m hbflow.crossings run build/crossings
	$(PYTHON) -m hbflow.crossings table build/crossings > doc/crossings.md

# Each configuration's verdict is the last line of its log; all of them must be PASS or OPEN.
signoff: layout
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  $(SIGNOFF) run $$config -j $(JOBS) 2>&1 | tee build/signoff_$$name.log; \
	done
	@for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  tail -n 1 build/signoff_$$name.log | grep -q '^SIGNOFF \(PASS\|OPEN\)' || { echo "$$name: $$(tail -n 1 build/signoff_$$name.log)"; exit 1; }; \
	done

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
