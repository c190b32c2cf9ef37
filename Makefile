# ------------------------------------------------------------------------------
# Makefile           macro at typical, tests and sign-off
# ------------------------------------------------------------------------------

CONFIG  := signoff/artbrownout.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON  ?= python3

.PHONY: all typical test pytest signoff cells crossings clean

all: typical

# macro at typical, every bench once, no mismatch samples
typical:
	signoff sim $(CONFIG) function trip delay iq loop noise --corner tt --samples 0 --out build/signoff/typical

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# every configuration, whole; the pending list is printed first
signoff:
	@echo "signoff/pending:"; sed 's/^/  /' signoff/pending
	@for config in $(CONFIGS); do \
	  signoff run $$config || exit $$?; \
	done

# shortest benches at crossings of the ranges, outside CI
JOBS ?= 6
crossings:
	$(PYTHON) tools/crossings.py --jobs $(JOBS)

# netlists of the drawn arrays
cells:
	$(PYTHON) tools/arrays.py

clean:
	rm -rf build
