PYTHON ?= python3
DHORA ?= $(PYTHON) -m dhora.cli

# the tree's own sources, also in a copy that signoff plants a fault in
export PYTHONPATH := $(CURDIR)/src
SIGNOFF ?= signoff

CELLS := bias_ref
CLEAN_DIRS := build/gds build/signoff build/lut

.PHONY: all layouts check test signoff clean

all: layouts check

# a cell's block name drops the bias_ prefix (bias_ref is built by 'dhora layout ref')
# and every layout is redrawn, since it follows the generator code rather than one file
layouts: $(CELLS:%=build/gds/%.gds)

build/gds/%.gds: FORCE
	$(DHORA) layout $(patsubst bias_%,%,$*)
	test -s $@

check: layouts
	$(DHORA) check ref

test:
	$(PYTHON) -m pytest -q

signoff:
	$(SIGNOFF) run signoff/bias_ldo.toml

clean:
	rm -rf $(CLEAN_DIRS)

.PHONY: FORCE
FORCE:
