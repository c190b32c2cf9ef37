# ------------------------------------------------------------------------------
# Makefile           macro at typical, tests and sign-off
# ------------------------------------------------------------------------------

CONFIG  := signoff/artbrownout.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON  ?= python3
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r
LEAVES  := bor_npn bor_res bor_trim bor_coremos

.PHONY: all typical test pytest widespace signoff cells crossings layout clean

all: typical

# macro at typical, every bench once, no mismatch samples
typical: layout
	signoff sim $(CONFIG) function trip bracket delay iq loop noise --corner tt --samples 0 --out build/signoff/typical

test: layout pytest widespace signoff

pytest:
	$(PYTHON) -m pytest -q tests

# space beside wide metal lines of the drawn leaves, unshielded; the kit's
# deck runs these rules shielded (tools/widespace.py)
widespace: layout
	$(PYTHON) tools/widespace.py $(LEAVES:%=build/gds/%.gds)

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

# drawn leaves, and the netlists that are simulated for them; the core MOS
# leaf keeps its matched units apart
EXTRACTED_bor_coremos := --units

layout: $(LEAVES:%=build/gds/%.gds) $(LEAVES:%=build/extracted/own/%.spice)

build/gds/%.gds: layout/%.py
	$(KLAYOUT) $<

# the core MOS script takes its devices and sizes from the schematic
build/gds/bor_coremos.gds: cells/bor_coremos.spice

build/extracted/own/%.spice: build/gds/%.gds tools/extracted.py
	signoff extract signoff/$*.toml $* -D own_netlist= --out build/signoff/$*_extract
	mkdir -p $(@D)
	$(PYTHON) tools/extracted.py $(EXTRACTED_$*) build/extracted/$*.spice $@

clean:
	rm -rf build
