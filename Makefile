# lublinkrx: receiver benches, layout, tests and sign-off

PYTHON ?= python3
SIGNOFF ?= signoff
MAGIC ?= magic
PDK_ROOT ?= /opt/pdk
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
MAIN_BENCHES := ac noise tia_loop dfe_delay prbs
CORNER ?= tt

.PHONY: all bench test unit signoff pending layout layout-picture input-range loop-crossings decision-margin datasheet

all: bench

# main benches at one corner, while designing
bench: layout
	@for bench in $(MAIN_BENCHES); do $(SIGNOFF) sim signoff/rx.toml $$bench --corner $(CORNER) --samples 0 || exit 1; done

# the drawn DFE loop, from its script
layout: build/layout/dfe_loop.gds

build/layout/dfe_loop.gds: layout/dfe_loop.tcl
	$(MAGIC) -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/dfe_loop.tcl < /dev/null
	@test -s $@

# the committed picture of the layout
layout-picture: build/layout/dfe_loop.gds
	$(KLAYOUT_PYTHON) layout/plot_layout.py $< doc/dfe_loop_layout.png

# PRBS7 at tt over the input range, each swing with the code that the model picks for it, and the
# decision margin of its worst 1 and 0. A swing with decision errors is a result to record, so the
# sweep goes on; a run that printed no figures stops the table. Each run uses two cores.
SWINGS ?= 1e-6,2e-6,4e-6,8e-6,20e-6,200e-6
input-range: layout
	-$(SIGNOFF) sim signoff/rx.toml decision_margin --corner tt --at swing=$(SWINGS) -j 3
	$(PYTHON) doc/input_range.py build/signoff/rx.sim.decision_margin/spec doc/input_range.csv --name "$(RUN_NAME)"

# DFE loop delay at tt, ss and ff with high and low poly (and tt typical), vdda and vddd each at 1.71
# and 1.89 V, at -40 and 85 C. The corners live in two configurations, so the sweep runs once in each.
# A crossing that misses a case is a result to record, so the sweep goes on and the table gives its
# reason. Each run uses two ngspice processes, so -j 4 keeps to eight. --samples 0 leaves out the
# mismatch row's seeds, and the model's tap code comes from runs at the corner's own vdd.
LOOP_CORNERS := signoff/rx.toml:tt,ss_hot,ff_hot signoff/crossings.toml:tt_high_1v89_cold,ss_low_1v71_hot,ff_high_1v89_hot
LOOP_SUPPLIES := 1.71,1.89
LOOP_TEMPS := -40,85
loop-crossings: layout
	-for runs in $(LOOP_CORNERS); do config=$${runs%%:*}; \
	$(SIGNOFF) sim $$config dfe_delay --corner $${runs#*:} --samples 0 --at vdda=$(LOOP_SUPPLIES) \
	--at vddd=$(LOOP_SUPPLIES) --at temp=$(LOOP_TEMPS) -j 4 --out build/loop_crossings/$$(basename $$config .toml); done
	$(PYTHON) doc/loop_crossings.py build/loop_crossings doc/loop_crossings.csv --runs $(LOOP_CORNERS) \
	--supplies $(LOOP_SUPPLIES) --temps=$(LOOP_TEMPS) --name "$(RUN_NAME)"

# PRBS7 at 20 uA pp with the decision margin of its worst 1 and 0, which CI's prbs bench leaves out
# for time; MARGIN_CORNERS may list more corners, with commas between them
MARGIN_CORNERS ?= tt
decision-margin: layout
	-$(SIGNOFF) sim signoff/rx.toml decision_margin --corner $(MARGIN_CORNERS) -j 3
	$(PYTHON) doc/input_range.py build/signoff/rx.sim.decision_margin/spec doc/decision_margin.csv --name "$(RUN_NAME)"

# the datasheet's plots, from a sign-off run's folder; RUN_NAME says which run it was
RUN ?= build/signoff/rx
datasheet:
	@test -n "$(RUN_NAME)" || { echo "name the run, as in make datasheet RUN_NAME='sign-off run of ...'" >&2; exit 1; }
	$(PYTHON) doc/plot_datasheet.py $(RUN) doc --name "$(RUN_NAME)"

unit:
	$(PYTHON) -m pytest -q tests

# the whole sign-off, as CI runs it; the pending list is printed whatever the verdict
# The configurations run side by side, each into its own log, because the receiver's alone keeps
# fewer than all the cores busy near its end; the logs are printed in turn once all have finished.
signoff: layout
	@mkdir -p build; for config in $(CONFIGS); do name=$$(basename $$config .toml); \
	( start=$$(date +%s); $(SIGNOFF) run $$config > build/$$name.signoff.log 2>&1; \
	echo $$? > build/$$name.signoff.status; \
	echo "$$config: wall time $$(( $$(date +%s) - start )) s" >> build/$$name.signoff.log ) & done; wait; \
	status=0; for config in $(CONFIGS); do name=$$(basename $$config .toml); cat build/$$name.signoff.log; \
	test "$$(cat build/$$name.signoff.status)" = 0 || status=1; done; \
	$(MAKE) --no-print-directory pending; exit $$status

pending:
	@echo "signoff/pending:"; cat signoff/pending

test: unit signoff
