# ------------------------------------------------------------------------------
# Makefile           macro at typical, tests and sign-off
# ------------------------------------------------------------------------------

CONFIG  := signoff/artbrownout.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON  ?= python3
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r
LEAVES  := bor_npn bor_res

.PHONY: all typical test pytest signoff cells layout clean

all: typical

# macro at typical, every bench once, no mismatch samples
typical: layout
	signoff sim $(CONFIG) function trip delay iq loop noise --corner tt --samples 0 --out build/signoff/typical

test: layout pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# every configuration, whole; the pending list is printed first
signoff:
	@echo "signoff/pending:"; sed 's/^/  /' signoff/pending
	@for config in $(CONFIGS); do \
	  signoff run $$config || exit $$?; \
	done

# netlists of the drawn arrays
cells:
	$(PYTHON) tools/arrays.py

# drawn leaves, and the npn netlist with self-heating off
layout: $(LEAVES:%=build/gds/%.gds) build/extracted/bor_npn_selft.spice

build/gds/%.gds: layout/%.py
	$(KLAYOUT) $<

build/extracted/bor_npn_selft.spice: build/gds/bor_npn.gds
	signoff extract signoff/bor_npn.toml bor_npn -D npn_netlist= --out build/signoff/bor_npn_extract
	sed 's/ npn13g2 nx=1$$/& selft=0/' build/extracted/bor_npn.spice > $@

clean:
	rm -rf build
