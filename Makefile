# lublinkrx: receiver benches, tests and sign-off

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
MAIN_BENCHES := ac noise tia_loop dfe_delay prbs
CORNER ?= tt

.PHONY: all bench test unit signoff pending corners

all: bench

# main benches at one corner, while designing
bench:
	@for bench in $(MAIN_BENCHES); do $(SIGNOFF) sim signoff/rx.toml $$bench --corner $(CORNER) || exit 1; done

unit:
	$(PYTHON) -m pytest -q tests

# the whole sign-off, as CI runs it; the pending list is printed whatever the verdict
signoff:
	@status=0; for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done; \
	$(MAKE) --no-print-directory pending; exit $$status

pending:
	@echo "signoff/pending:"; cat signoff/pending

test: unit signoff
