CENTRAL_CELLS := th22_1 th23_1 th22m_1 th23m_1
CELLS := $(CENTRAL_CELLS)
CORNERS := typ_1p20V_25C slow_1p08V_125C
TYPICAL := typ_1p20V_25C
CONFIG := signoff/central.toml

GDS := $(CELLS:%=build/gds/%.gds)
LEF := $(CELLS:%=build/lef/%.lef)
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

.PHONY: all environment gds lef extracted characterise models views unit signoff central-block sweep test pending clean

all: gds lef

gds: $(GDS)
lef: $(LEF)

build/gds/%.gds: cells/%/*.plan.toml cells/%/*.cdl template/sg13g2_row.toml thstudy/layout/*.py thstudy/pcells/*.py | $(ENVIRONMENT)
	$(PYTHON) -m thstudy.cli gds $*

build/lef/%.lef: build/gds/%.gds thstudy/lef.py | $(ENVIRONMENT)
	$(PYTHON) -m thstudy.cli lef $*

# CHARACTERISATION
# extracted netlists come from signoff, so that the Liberty describes the netlist that arcs simulates

extracted: $(EXTRACTED)

build/extracted/%.spice: build/gds/%.gds cells/%/*.cdl | $(ENVIRONMENT)
	signoff extract $(CONFIG) $*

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
	@start=$$(date +%s); rm -rf build/gds build/lef; $(MAKE) --no-print-directory all || exit 1; \
	  echo "step rebuild of cells and views: $$(( $$(date +%s) - start )) s"
	@start=$$(date +%s); rm -rf build/extracted build/characterise build/lib build/verilog; \
	  $(MAKE) --no-print-directory characterise && $(MAKE) --no-print-directory models || exit 1; \
	  echo "step characterisation, two corners: $$(( $$(date +%s) - start )) s"
	@start=$$(date +%s); $(MAKE) --no-print-directory central-block || exit 1; \
	  echo "step central block through ORFS: $$(( $$(date +%s) - start )) s"
	@start=$$(date +%s); signoff run $(CONFIG) || exit 1; \
	  echo "step central sign-off: $$(( $$(date +%s) - start )) s"
	@$(MAKE) --no-print-directory pending

pending:
	@echo "signoff/pending:"; grep -vE '^[[:space:]]*(#|$$)' signoff/pending

clean:
	rm -rf build
