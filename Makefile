# ----------------------------------------------------------------------------
# Makefile
# Layouts, netlists and sign-off of the coomcap library
# ----------------------------------------------------------------------------

PYTHON    ?= python3
SPECIMENS := moscap_nvt moscap_lvt diffpair_cc mirror_n mirror_p switch_tg switch_p switch_n moscap_stack_nvt cap_array mimcap_array residue_amp comparator_pair
GDS       := $(SPECIMENS:%=build/gds/%.gds)
CONFIGS   := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SOURCES   := $(wildcard coomcap/*.py coomcap/*/*.py)

.PHONY: all layouts rings capm signoff study study-figures test clean

all: rings capm signoff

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
	$(PYTHON) -m coomcap.checks.ringcheck signoff/guard_rings.txt $(GDS)

# The kit's rule capm.10 is not in the deck that signoff runs, so MiM cells
# are checked for it here. moscap_stack_nvt breaks it and is listed in
# signoff/pending rather than here.
MIM_CELLS := mimcap_array residue_amp

capm: layouts
	$(PYTHON) -m coomcap.checks.capmcheck $(MIM_CELLS:%=build/gds/%.gds)

# Every configuration runs whole, and any that ends in FAIL or ERROR fails make.
signoff: layouts rings capm
	@status=0; \
	for config in $(CONFIGS); do \
		signoff run $$config || status=1; \
	done; \
	exit $$status

# ----------------------------------------------------------------------------
# Studies
# ----------------------------------------------------------------------------

# The studies run on the extracted specimens outside CI. VX and the body
# connection chosen by the C-V study are passed to the later steps.
STUDY       := build/study
STUDY_VX    ?= 1.30
STUDY_BODY  ?= nvt_gnd
STUDY_CELLS := moscap_nvt moscap_lvt switch_tg switch_p
FITS        := $(STUDY)/cv/fits.csv
LAWS         = --fits $(FITS) --vx $(STUDY_VX) --variant $(STUDY_BODY)

study: $(STUDY_CELLS:%=build/gds/%.gds)
	signoff extract signoff/primitives.toml $(STUDY_CELLS) --out $(STUDY)/extract --to $(STUDY)/extracted
	$(PYTHON) -m coomcap.study.cvstudy $(STUDY)/cv $(STUDY)/extracted > $(STUDY)/cv.txt
	$(PYTHON) -m coomcap.study.aphase $(STUDY)/aphase --vx $(STUDY_VX) --cells $(STUDY)/extracted > $(STUDY)/aphase.txt
	$(PYTHON) -m coomcap.study.equation3 --fits $(FITS) --residues $(STUDY)/aphase/residues.csv \
		--vx $(STUDY_VX) --variant $(STUDY_BODY) > $(STUDY)/equation3.txt
	$(PYTHON) -m coomcap.study.rampstudy ramp $(LAWS) --out $(STUDY)/ramp > $(STUDY)/ramp.txt
	$(PYTHON) -m coomcap.study.rampstudy edges $(LAWS) > $(STUDY)/edges.txt
	$(PYTHON) -m coomcap.study.rampstudy montecarlo $(LAWS) > $(STUDY)/montecarlo.txt

# The figures need matplotlib, which nothing else in the project uses.
study-figures:
	$(PYTHON) -m coomcap.study.plots $(STUDY)/ramp/dnl.csv doc/figures

# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------

test:
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
