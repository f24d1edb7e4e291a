# ----------------------------------------------------------------------------
# Makefile
# Layouts, netlists and sign-off of the coomcap library
# ----------------------------------------------------------------------------

PYTHON    ?= python3
SPECIMENS := moscap_nvt moscap_lvt diffpair_cc mirror_n mirror_p switch_tg switch_p switch_n
GDS       := $(SPECIMENS:%=build/gds/%.gds)
CONFIGS   := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SOURCES   := $(wildcard coomcap/*.py)

.PHONY: all layouts rings signoff test clean

all: rings signoff

# ----------------------------------------------------------------------------
# Layouts
# ----------------------------------------------------------------------------

layouts: $(GDS)

build/gds/%.gds: schematics/%.spice $(SOURCES)
	$(PYTHON) -m coomcap.build build/gds $*

# ----------------------------------------------------------------------------
# Sign-off
# ----------------------------------------------------------------------------

# Extraction cannot see a guard ring, so the rings are checked on the GDS.
rings: layouts
	$(PYTHON) -m coomcap.ringcheck signoff/guard_rings.txt $(GDS)

# Every configuration runs whole, and any that ends in FAIL or ERROR fails make.
signoff: layouts rings
	@status=0; \
	for config in $(CONFIGS); do \
		signoff run $$config || status=1; \
	done; \
	exit $$status

# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------

test:
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
