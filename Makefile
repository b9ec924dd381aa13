PYTHON ?= python3
CELLS := th22_1 th23_1 th22m_1 th23m_1
CORNERS := typ_1p20V_25C slow_1p08V_125C
TYPICAL := typ_1p20V_25C
CONFIG := signoff/central.toml

GDS := $(CELLS:%=build/gds/%.gds)
LEF := $(CELLS:%=build/lef/%.lef)
EXTRACTED := $(CELLS:%=build/extracted/%.spice)
RESULTS := $(foreach corner,$(CORNERS),$(CELLS:%=build/characterise/$(corner)/%.json))
LIB := $(CORNERS:%=build/lib/thstudy_%.lib)
VERILOG := $(CELLS:%=build/verilog/%.v)
CHARACTERISER := $(wildcard thstudy/characterise/*.py)

.PHONY: all gds lef extracted characterise models views unit signoff central-block test pending clean

all: gds lef

gds: $(GDS)
lef: $(LEF)

build/gds/%.gds: cells/%/*.plan.toml cells/%/*.cdl template/sg13g2_row.toml thstudy/layout/*.py thstudy/pcells/*.py
	$(PYTHON) -m thstudy.cli gds $*

build/lef/%.lef: build/gds/%.gds thstudy/lef.py
	$(PYTHON) -m thstudy.cli lef $*

# CHARACTERISATION
# extracted netlists come from signoff, so that the Liberty describes the netlist that arcs simulates

extracted: $(EXTRACTED)

build/extracted/%.spice: build/gds/%.gds cells/%/*.cdl
	signoff extract $(CONFIG) $*

# every cell and corner on one pool of nproc ngspice runs
characterise: $(EXTRACTED) $(CHARACTERISER) $(foreach cell,$(CELLS),cells/$(cell)/$(cell).logic.toml)
	$(PYTHON) -m thstudy.cli characterise $(CELLS)

# one cell alone, at both corners
characterise-%: build/extracted/%.spice
	$(PYTHON) -m thstudy.cli characterise $*

$(RESULTS):
	@test -f $@ || { echo "$@ is missing: run make characterise"; exit 1; }

build/lib/thstudy_%.lib: $(foreach cell,$(CELLS),build/characterise/%/$(cell).json) $(LEF) $(CHARACTERISER)
	$(PYTHON) -m thstudy.cli liberty $* $(CELLS)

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

unit:
	$(PYTHON) -m pytest -q

signoff: all models central-block
	signoff run $(CONFIG)

test:
	@start=$$(date +%s); $(MAKE) --no-print-directory unit || exit 1; \
	  echo "step unit tests: $$(( ($$(date +%s) - start) / 60 )) min"
	@start=$$(date +%s); $(MAKE) --no-print-directory -B all || exit 1; \
	  echo "step rebuild of cells and views: $$(( ($$(date +%s) - start) / 60 )) min"
	@start=$$(date +%s); rm -rf build/extracted build/characterise build/lib build/verilog; \
	  $(MAKE) --no-print-directory characterise && $(MAKE) --no-print-directory models || exit 1; \
	  echo "step characterisation, two corners: $$(( ($$(date +%s) - start) / 60 )) min"
	@start=$$(date +%s); $(MAKE) --no-print-directory central-block || exit 1; \
	  echo "step central block through ORFS: $$(( ($$(date +%s) - start) / 60 )) min"
	@start=$$(date +%s); signoff run $(CONFIG) || exit 1; \
	  echo "step central sign-off: $$(( ($$(date +%s) - start) / 60 )) min"
	@$(MAKE) --no-print-directory pending

pending:
	@echo "signoff/pending:"; grep -vE '^[[:space:]]*(#|$$)' signoff/pending

clean:
	rm -rf build
