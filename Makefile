PYTHON ?= python3
comma := ,
DHORA ?= $(PYTHON) -m dhora.cli

# the tree's own sources, also in a copy that signoff plants a fault in
export PYTHONPATH := $(CURDIR)/src
SIGNOFF ?= signoff

CELLS := bias_ref
CLEAN_DIRS := build/gds build/signoff build/lut

LUT_DEVICES := nfet_01v8_lvt pfet_01v8_lvt nfet_03v3_nvt
LUT_CORNERS := tt,ss,ff,sf,fs
LUT_TEMPS := -40,27,85
LUT_TABLES := $(LUT_DEVICES:%=build/lut/%.npz)
LUT_SOURCES := src/dhora/lut.py src/dhora/ngspice.py src/dhora/kit.py src/dhora/layout/devices.py
JOBS ?= $(shell nproc 2>/dev/null || echo 1)

.PHONY: all tables layouts check test signoff clean

all: tables layouts check

tables: $(LUT_TABLES)

$(LUT_TABLES) &: $(LUT_SOURCES)
	$(DHORA) lut build --devices $(subst $(eval) ,$(comma),$(LUT_DEVICES)) \
		--corners $(LUT_CORNERS) --temps=$(LUT_TEMPS) --jobs $(JOBS)

# a cell's block name drops the bias_ prefix (bias_ref is built by 'dhora layout ref')
# and every layout is redrawn, since it follows the generator code rather than one file
layouts: $(CELLS:%=build/gds/%.gds)

build/gds/%.gds: FORCE
	$(DHORA) layout $(patsubst bias_%,%,$*)
	test -s $@

check: layouts
	$(DHORA) check ref

test: tables
	$(PYTHON) -m pytest -q

signoff:
	$(SIGNOFF) run signoff/bias_ldo.toml

clean:
	rm -rf $(CLEAN_DIRS)

.PHONY: FORCE
FORCE:
