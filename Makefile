PYTHON ?= python3
CELLS := th22_1 th23_1 th22m_1 th23m_1

GDS := $(CELLS:%=build/gds/%.gds)
LEF := $(CELLS:%=build/lef/%.lef)

.PHONY: all gds lef views unit signoff test pending clean

all: gds lef

gds: $(GDS)
lef: $(LEF)

build/gds/%.gds: cells/%/*.plan.toml cells/%/*.cdl template/sg13g2_row.toml thstudy/layout/*.py thstudy/pcells/*.py
	$(PYTHON) -m thstudy.cli gds $*

build/lef/%.lef: build/gds/%.gds thstudy/lef.py
	$(PYTHON) -m thstudy.cli lef $*

# committed abstracts, compared with fresh builds by [[rebuilt]]
views: lef
	@mkdir -p views/lef
	cp $(LEF) views/lef/

unit:
	$(PYTHON) -m pytest -q

signoff: all
	signoff run signoff/central.toml

test:
	@start=$$(date +%s); $(MAKE) --no-print-directory unit || exit 1; \
	  echo "step unit tests: $$(( ($$(date +%s) - start) / 60 )) min"
	@start=$$(date +%s); $(MAKE) --no-print-directory -B all || exit 1; \
	  echo "step rebuild of cells and views: $$(( ($$(date +%s) - start) / 60 )) min"
	@start=$$(date +%s); signoff run signoff/central.toml || exit 1; \
	  echo "step central sign-off: $$(( ($$(date +%s) - start) / 60 )) min"
	@$(MAKE) --no-print-directory pending

pending:
	@echo "signoff/pending:"; grep -vE '^[[:space:]]*(#|$$)' signoff/pending

clean:
	rm -rf build
