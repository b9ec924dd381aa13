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

.PHONY: all gds lef extracted characterise models views unit signoff test pending clean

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

unit:
	$(PYTHON) -m pytest -q

signoff: all models
	signoff run $(CONFIG)

test:
	@start=$$(date +%s); $(MAKE) --no-print-directory unit || exit 1; \
	  echo "step unit tests: $$(( ($$(date +%s) - start) / 60 )) min"
	@start=$$(date +%s); $(MAKE) --no-print-directory -B all || exit 1; \
	  echo "step rebuild of cells and views: $$(( ($$(date +%s) - start) / 60 )) min"
	@start=$$(date +%s); rm -rf build/extracted build/characterise build/lib build/verilog; \
	  $(MAKE) --no-print-directory characterise && $(MAKE) --no-print-directory models || exit 1; \
	  echo "step characterisation, two corners: $$(( ($$(date +%s) - start) / 60 )) min"
	@start=$$(date +%s); signoff run $(CONFIG) || exit 1; \
	  echo "step central sign-off: $$(( ($$(date +%s) - start) / 60 )) min"
	@$(MAKE) --no-print-directory pending

pending:
	@echo "signoff/pending:"; grep -vE '^[[:space:]]*(#|$$)' signoff/pending

clean:
	rm -rf build
