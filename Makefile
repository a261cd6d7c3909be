# lublinkrx: receiver benches, layout, tests and sign-off

PYTHON ?= python3
SIGNOFF ?= signoff
MAGIC ?= magic
PDK_ROOT ?= /opt/pdk
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
MAIN_BENCHES := ac noise tia_loop dfe_delay prbs
CORNER ?= tt

.PHONY: all bench test unit signoff pending layout layout-picture

all: bench

# main benches at one corner, while designing
bench: layout
	@for bench in $(MAIN_BENCHES); do $(SIGNOFF) sim signoff/rx.toml $$bench --corner $(CORNER) || exit 1; done

# the drawn DFE loop, from its script
layout: build/layout/dfe_loop.gds

build/layout/dfe_loop.gds: layout/dfe_loop.tcl
	$(MAGIC) -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/dfe_loop.tcl < /dev/null
	@test -s $@

# the committed picture of the layout
layout-picture: build/layout/dfe_loop.gds
	$(KLAYOUT_PYTHON) layout/plot_layout.py $< doc/dfe_loop_layout.png

unit:
	$(PYTHON) -m pytest -q tests

# the whole sign-off, as CI runs it; the pending list is printed whatever the verdict
signoff: layout
	@status=0; for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done; \
	$(MAKE) --no-print-directory pending; exit $$status

pending:
	@echo "signoff/pending:"; cat signoff/pending

test: unit signoff
