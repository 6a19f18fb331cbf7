# ----------------------------------------------------------------------------
# Makefile    Netlists, tests and sign-off of the sensor
# ----------------------------------------------------------------------------

SHELL      := /bin/bash
PDK_ROOT   ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
XSCHEMRC   := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
NETLIST    := build/netlist
CELLS      := $(basename $(notdir $(wildcard xschem/*.sch)))
JOBS       ?= $(shell nproc)
CONFIGS    := tempsense ptat_core crossings reference

.PHONY: all netlists test signoff main curve clean layout layout-plot

all: netlists

# ---- Leaf netlists ---------------------------------------------------------

netlists: $(CELLS:%=$(NETLIST)/%.spice)

# Run xschem with undo kept in memory, because several runs started in one
# second otherwise collide on their undo files and exit with no netlist.
$(NETLIST)/%.spice: xschem/%.sch
	@mkdir -p $(NETLIST) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(abspath $(NETLIST)) -N $*.spice $<
	@grep -q '^\.ends' $@ || { echo "$@: no subcircuit written"; rm -f $@; exit 1; }

# ---- Checks ----------------------------------------------------------------

test: netlists
	/usr/bin/python3 -m pytest -q tests

# Every configuration runs even when one fails, and the target fails after.
# Run the configurations side by side, so that one's last runs overlap the
# next one's, and print their reports in order.
signoff: netlists layout
	@mkdir -p build; status=0; pids=""; \
	for config in $(CONFIGS); do \
	  signoff run signoff/$$config.toml -j $(JOBS) >build/$$config.signoff.log 2>&1 & \
	  pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do cat build/$$config.signoff.log; done; \
	exit $$status

clean:
	rm -rf build

# ---- Nominal curve ---------------------------------------------------------

# Regenerate only when the typical circuit changes; the result is committed.
curve: netlists
	/usr/bin/python3 model/make_curve.py

main: netlists layout
	signoff sim signoff/tempsense.toml whole --corner tt --samples 0
	signoff sim signoff/tempsense.toml reading --corner tt --samples 0
	signoff sim signoff/tempsense.toml trimmed --corner tt

# ---- Drawn core ------------------------------------------------------------

MAGICRC    := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3
LAYOUT     := build/layout

# Magic exits 0 after a script error, so the GDS is removed first and looked for.
layout:
	@mkdir -p $(LAYOUT)
	rm -f $(LAYOUT)/ptat_core.gds
	cd $(LAYOUT) && magic -dnull -noconsole -rcfile $(MAGICRC) \
	  $(abspath layout/ptat_core.tcl) </dev/null >magic.log 2>&1
	@test -s $(LAYOUT)/ptat_core.gds || { tail -20 $(LAYOUT)/magic.log; exit 1; }
	$(PYTHON_EXE) layout/mark_rhigh.py $(LAYOUT)/ptat_core.gds

# The picture is committed; regenerate it when the layout changes.
layout-plot: layout
	$(PYTHON_EXE) doc/plot_layout.py $(LAYOUT)/ptat_core.gds doc/ptat_core_layout.png

# ---- Studies over temperature ----------------------------------------------

SWEEP_JOBS ?= 2
.PHONY: beta sweep

# Both write committed tables and plots. Rerun them when the core changes.
beta: netlists
	/usr/bin/python3 benches/beta.py
	/usr/bin/python3 doc/plot_beta.py

# The whole bench needs the drawn core, so the layout comes first.
sweep: netlists layout
	/usr/bin/python3 benches/sweep.py run --jobs $(SWEEP_JOBS)
	/usr/bin/python3 doc/plot_sweep.py

# ---- Model population ------------------------------------------------------

POP_CORNERS ?= tt slow fast
POP_SAMPLES ?= 200
.PHONY: population model-plots

# Too long for CI: about 90 s of CPU a sample. The tables are committed.
# Every corner runs even when one has failed samples, and the target fails after.
population: netlists layout
	@status=0; for corner in $(POP_CORNERS); do \
	  /usr/bin/python3 model/population.py run --corner $$corner --samples $(POP_SAMPLES) --jobs $(JOBS) || status=1; \
	done; \
	/usr/bin/python3 model/population.py summary --corners $(POP_CORNERS) || status=1; \
	/usr/bin/python3 doc/plot_model.py population doc doc/model_population.png || status=1; \
	exit $$status

# From the last sign-off run of tempsense.toml; the pictures are committed.
model-plots:
	/usr/bin/python3 doc/plot_model.py errors build/signoff/tempsense/spec/model doc/model_error.png
	/usr/bin/python3 doc/plot_model.py transfer build/signoff/tempsense/spec/model/tt/table.csv doc/trim_transfer.png
