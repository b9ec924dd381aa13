PYTHON ?= python3
CELLS := th22_1 th23_1 th22m_1 th23m_1

.PHONY: all test gds pending

all: gds

gds:
	@for cell in $(CELLS); do \
	  $(PYTHON) -m thstudy.cli gds $$cell || exit 1; \
	done

test:
	$(PYTHON) -m pytest -q
	@$(MAKE) --no-print-directory pending

pending:
	@echo "signoff/pending:"; grep -vE '^[[:space:]]*(#|$$)' signoff/pending
