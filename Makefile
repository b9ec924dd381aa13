CENTRAL_CELLS := th22_1 th23_1 th22m_1 th23m_1
CELLS := $(CENTRAL_CELLS) th44_1 th44m_1 th24comp_1 th24compm_1 thxor0_1 thxor0m_1
# test cases of the generator, drawn before their own step: GDS and LEF only, no models or views
DRAWN_CELLS := thand0_1 thand0m_1
CORNERS := typ_1p20V_25C slow_1p08V_125C
TYPICAL := typ_1p20V_25C
CONFIG := signoff/central.toml
LIBRARY_CONFIG := signoff/library.toml
DRAWN_CONFIG := signoff/drawn.toml

GDS := $(CELLS:%=build/gds/%.gds)
LEF := $(CELLS:%=build/lef/%.lef)
# their LEF stays out of build/lef, which [[rebuilt]] compares with the committed views
DRAWN := $(DRAWN_CELLS:%=build/gds/%.gds) $(DRAWN_CELLS:%=build/drawn/lef/%.lef)
EXTRACTED := $(CELLS:%=build/extracted/%.spice)
RESULTS := $(foreach corner,$(CORNERS),$(CELLS:%=build/characterise/$(corner)/%.json))
LIMIT_CORNER := slow_1p08V_125C
LIB := $(CORNERS:%=build/lib/central_%.lib) $(CORNERS:%=build/lib/thstudy_%.lib)
VERILOG := $(CELLS:%=build/verilog/%.v)
CHARACTERISER := $(wildcard thstudy/characterise/*.py)

# PYTHON ENVIRONMENT
# The environment's bin goes first on PATH for every rule, so the python3 that signoff's benches and
# fault builds call is this one, in fault copies too. It lives outside build/, which signoff copies.

VENV := $(CURDIR)/.venv
HOST_PYTHON := $(shell PATH='$(subst $(VENV)/bin:,,$(PATH))' command -v python3)
export PATH := $(VENV)/bin:$(PATH)
PYTHON := $(VENV)/bin/python3
ENVIRONMENT := $(VENV)/installed

.DEFAULT_GOAL := all

$(ENVIRONMENT): pyproject.toml setup.cfg
	@test -n "$(HOST_PYTHON)" || { echo "python3 is not on PATH"; exit 1; }
	$(HOST_PYTHON) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e '.[test]'
	@touch $@

environment: $(ENVIRONMENT)

.PHONY: all environment gds lef drawn extracted characterise models views unit signoff central-block library-block sweep test junctions pending clean

all: gds lef drawn

gds: $(GDS)
lef: $(LEF)
drawn: $(DRAWN)

build/gds/%.gds: cells/%/*.plan.toml cells/%/*.cdl template/sg13g2_row.toml thstudy/rules.py thstudy/layout/*.py thstudy/pcells/*.py | $(ENVIRONMENT)
	$(PYTHON) -m thstudy.cli gds $*

build/lef/%.lef: build/gds/%.gds thstudy/lef.py | $(ENVIRONMENT)
	$(PYTHON) -m thstudy.cli lef $*

build/drawn/lef/%.lef: build/gds/%.gds thstudy/lef.py | $(ENVIRONMENT)
	$(PYTHON) -m thstudy.cli lef $* --out $@

# CHARACTERISATION
# extracted netlists come from signoff, so that the Liberty describes the netlist that arcs simulates;
# each cell is extracted under the configuration that signs it off

extracted: $(EXTRACTED)

build/extracted/%.spice: build/gds/%.gds cells/%/*.cdl | $(ENVIRONMENT)
	signoff extract $(if $(filter $*,$(CENTRAL_CELLS)),$(CONFIG),$(LIBRARY_CONFIG)) $*

# every cell and corner on one pool of nproc ngspice runs
characterise: $(EXTRACTED) $(CHARACTERISER) $(foreach cell,$(CELLS),cells/$(cell)/$(cell).logic.toml) | $(ENVIRONMENT)
	$(PYTHON) -m thstudy.cli characterise $(CELLS)

# one cell alone, at both corners
characterise-%: build/extracted/%.spice | $(ENVIRONMENT)
	$(PYTHON) -m thstudy.cli characterise $*

$(RESULTS):
	@test -f $@ || { echo "$@ is missing: run make characterise"; exit 1; }

# one Liberty a configuration, from the same runs; max_capacitance comes from the slow corner
build/lib/central_%.lib: $(foreach cell,$(CENTRAL_CELLS),build/characterise/%/$(cell).json \
                           build/characterise/$(LIMIT_CORNER)/$(cell).json) $(LEF) $(CHARACTERISER)
	$(PYTHON) -m thstudy.cli liberty $* $(CENTRAL_CELLS) --name central

build/lib/thstudy_%.lib: $(foreach cell,$(CELLS),build/characterise/%/$(cell).json \
                           build/characterise/$(LIMIT_CORNER)/$(cell).json) $(LEF) $(CHARACTERISER)
	$(PYTHON) -m thstudy.cli liberty $* $(CELLS) --name thstudy

build/verilog/%.v: build/lib/thstudy_$(TYPICAL).lib cells/%/*.logic.toml $(CHARACTERISER)
	$(PYTHON) -m thstudy.cli verilog $*

models: $(LIB) $(VERILOG)

# committed views, compared with fresh builds by [[rebuilt]]
views: lef models
	@mkdir -p views/lef views/lib views/verilog
	cp $(LEF) views/lef/
	cp $(LIB) views/lib/
	cp $(VERILOG) views/verilog/

# CENTRAL BLOCK
# the flow starts afresh on every run, so the block always holds the cells as drawn now
# OpenMP threads that spin at barriers made global placement of this tiny block take 20 s
# instead of 0.1 s whenever other jobs held the cores, so they are told to sleep instead

CENTRAL := build/blocks/central
CENTRAL_RESULTS := $(CENTRAL)/flow/results/ihp-sg13g2/central/base
NUM_CORES ?= $(shell nproc)

central-block: $(GDS) $(LEF) $(LIB)
	@rm -rf $(CENTRAL) && mkdir -p $(CENTRAL)
	@echo "central block: ORFS on $(NUM_CORES) cores, log in $(CENTRAL)/flow.log"
	@TMPDIR=/tmp OMP_WAIT_POLICY=PASSIVE $(MAKE) --no-print-directory -f $(FLOW_HOME)/Makefile \
	  DESIGN_CONFIG=$(CURDIR)/blocks/central/config.mk WORK_HOME=$(CURDIR)/$(CENTRAL)/flow \
	  NUM_CORES=$(NUM_CORES) > $(CENTRAL)/flow.log 2>&1 \
	  || { tail -n 30 $(CENTRAL)/flow.log; echo "central block: the flow failed"; exit 1; }
	cp $(CENTRAL_RESULTS)/6_final.odb $(CENTRAL_RESULTS)/6_final.gds $(CENTRAL_RESULTS)/6_final.spef \
	  $(CENTRAL_RESULTS)/6_final.v $(CENTRAL)/

# LIBRARY BLOCK
# the central block's flow on every cell, with the library configuration's Liberty

LIBRARY := build/blocks/library
LIBRARY_RESULTS := $(LIBRARY)/flow/results/ihp-sg13g2/library/base

library-block: $(GDS) $(LEF) $(CORNERS:%=build/lib/thstudy_%.lib)
	@rm -rf $(LIBRARY) && mkdir -p $(LIBRARY)
	@echo "library block: ORFS on $(NUM_CORES) cores, log in $(LIBRARY)/flow.log"
	@TMPDIR=/tmp OMP_WAIT_POLICY=PASSIVE $(MAKE) --no-print-directory -f $(FLOW_HOME)/Makefile \
	  DESIGN_CONFIG=$(CURDIR)/blocks/library/config.mk WORK_HOME=$(CURDIR)/$(LIBRARY)/flow \
	  NUM_CORES=$(NUM_CORES) > $(LIBRARY)/flow.log 2>&1 \
	  || { tail -n 30 $(LIBRARY)/flow.log; echo "library block: the flow failed"; exit 1; }
	cp $(LIBRARY_RESULTS)/6_final.odb $(LIBRARY_RESULTS)/6_final.gds $(LIBRARY_RESULTS)/6_final.spef \
	  $(LIBRARY_RESULTS)/6_final.v $(LIBRARY)/

# HEADER SWEEP
# not part of CI, which runs its unit tests; the signed-off netlists in build/extracted are only read

sweep: $(EXTRACTED) | $(ENVIRONMENT)
	$(PYTHON) -m thstudy.sweep

unit: | $(ENVIRONMENT)
	$(PYTHON) -m pytest -q

signoff: all models central-block
	signoff run $(CONFIG)

test:
	@start=$$(date +%s); $(MAKE) --no-print-directory unit || exit 1; \
	  echo "step unit tests: $$(( $$(date +%s) - start )) s"
	@start=$$(date +%s); rm -rf build/gds build/lef build/drawn; $(MAKE) --no-print-directory all || exit 1; \
	  echo "step rebuild of cells and views: $$(( $$(date +%s) - start )) s"
	@start=$$(date +%s); rm -rf build/extracted build/characterise build/lib build/verilog; \
	  $(MAKE) --no-print-directory characterise && $(MAKE) --no-print-directory models || exit 1; \
	  echo "step characterisation, two corners: $$(( $$(date +%s) - start )) s"
	@start=$$(date +%s); $(MAKE) --no-print-directory central-block || exit 1; \
	  echo "step central block through ORFS: $$(( $$(date +%s) - start )) s"
	@start=$$(date +%s); signoff run $(CONFIG) || exit 1; \
	  echo "step central sign-off: $$(( $$(date +%s) - start )) s"
	@start=$$(date +%s); $(MAKE) --no-print-directory library-block || exit 1; \
	  echo "step library block through ORFS: $$(( $$(date +%s) - start )) s"
	@start=$$(date +%s); signoff run $(LIBRARY_CONFIG) || exit 1; \
	  echo "step library sign-off: $$(( $$(date +%s) - start )) s"
	@$(MAKE) --no-print-directory junctions
	@start=$$(date +%s); signoff run $(DRAWN_CONFIG) --only drc,lvs || exit 1; \
	  echo "step drawn test cases, drc and lvs: $$(( $$(date +%s) - start )) s"
	@$(MAKE) --no-print-directory pending

# abutment junctions that the library sign-off laid
junctions:
	@$(PYTHON) -c 'import json, sys; items = json.load(open("build/signoff/library/report.json"))["checks"]["abutment"]["items"]; \
	  [print("library abutment:", item["name"], item["text"]) for item in items] or sys.exit("library abutment: no items in the report")'

pending:
	@echo "signoff/pending:"; grep -vE '^[[:space:]]*(#|$$)' signoff/pending

clean:
	rm -rf build
