PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
# Python packages go into a virtual environment, since a distribution's own Python is externally
# managed (PEP 668). It comes first on PATH, so every python3 of the project, signoff's command
# benches and posts included, is the environment's.
BASE_PYTHON ?= python3
VENV := $(CURDIR)/build/venv
export PATH := $(VENV)/bin:$(PATH)
PYTHON := $(VENV)/bin/python3
CONFIG := signoff/megrim_quad.toml
CORNER ?= tt

CELLS := gm_cccg switch_core lo_driver tia bias_tree
NETLISTS := $(CELLS:%=build/netlist/%.spice)
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
BENCHES := rx iip3 blocker nf core loop gm gm_two_tone startup model_if model_gain model_iip2

.PHONY: deps netlist report iip2-check iip2-draws blocker-check nf-check datasheet-plots rx test pytest signoff $(filter-out rx,$(BENCHES)) sweep-rdeg crossings clean

netlist: $(NETLISTS)

# Python packages the benches and tests import
DEPS := build/.deps
$(PYTHON):
	$(BASE_PYTHON) -m venv $(VENV)

$(DEPS): | $(PYTHON)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy scipy pytest klayout
	@touch $@

deps: $(DEPS)

# xschem wants its user folder; CI runs with an empty HOME
build/netlist/%.spice: circuit/%.sch
	@mkdir -p build/netlist "$${HOME:-/tmp}/.xschem"
	cd circuit && xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(CURDIR)/build/netlist -N $*.spice $*.sch >/dev/null
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no subcircuit"; rm -f $@; exit 1; }

# MAIN JOB
rx: netlist layout $(DEPS)
	signoff sim $(CONFIG) rx --corner $(CORNER)

$(filter-out rx,$(BENCHES)): netlist layout $(DEPS)
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# every bench at its corners, timed, for the README's tables (build/report/results.md)
report: netlist layout $(DEPS)
	$(PYTHON) tools/report.py

# plotting, for the sweeps and the datasheet only
PLOTS := build/.plots
$(PLOTS): | $(PYTHON)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib
	@mkdir -p build && touch $@

pytest: $(DEPS)
	$(PYTHON) -m pytest -q tests

# every configuration in signoff/, each judged whole
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
test: netlist layout pytest
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

# outside CI: R_deg from 30 ohm to 1.2 kohm at tt and ss_hot and on to 10 kohm at tt
# (build/sweep-rdeg/results.md); SWEEP="--values 2000,3500 --corners tt" runs chosen points only
sweep-rdeg: netlist $(DEPS) $(PLOTS)
	$(PYTHON) tools/sweep_rdeg.py $(SWEEP)

# the datasheet's curves from the tables in doc/data (tools/datasheet_plots.py collect rewrites
# those from the recorded runs that the datasheet names)
datasheet-plots: $(PLOTS)
	$(PYTHON) tools/datasheet_plots.py plot

# outside CI: IIP2 of the transistors at four known imbalances beside the model's
# (build/iip2-check.md), about 11 CPU hours
iip2-check: netlist layout $(DEPS)
	signoff sim checks/iip2_check.toml iip2_check --corner tt --samples 0 --out build/iip2-check
	signoff sim checks/iip2_check.toml iip2_check_model --corner tt --samples 0 --out build/iip2-check-model
	$(PYTHON) -m megrim.iip2_check table build/iip2-check build/iip2-check-model > build/iip2-check.md

# outside CI: six mismatch draws through the transistors beside the model's (build/iip2-draws.md),
# two draws at a time, about 8 CPU hours
iip2-draws: netlist layout $(DEPS)
	signoff sim checks/iip2_check.toml iip2_draws --corner tt --samples 6 -j 2 --out build/iip2-draws
	$(PYTHON) -m megrim.iip2_draws table build/iip2-draws build/iip2-check > build/iip2-draws.md

# outside CI: the blocker bench at tt beside its blocked run at reltol 1e-5 and its floor
# (build/blocker-check.md); refused where the product moves 1 dB or stands within 15 dB of the floor
blocker-check: netlist layout $(DEPS)
	signoff sim checks/blocker_check.toml blocker_check --corner tt --samples 0 --out build/blocker-check
	$(PYTHON) -m megrim.blocker_check table build/blocker-check > build/blocker-check.md

# outside CI: each block's shortest bench at the crossings of the ranges (build/crossings/results.md)
crossings: netlist $(DEPS)
	$(PYTHON) tools/crossings.py

# outside CI: the nf estimate at tt against seeded pseudo-noise in a transient (build/nf-check/results.md)
nf-check: netlist layout $(DEPS)
	$(PYTHON) tools/nf_check.py

# LAYOUT
# Magic leaves a script error in its log and still exits 0, so the rule checks for the GDS itself.
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
.PHONY: layout
layout: build/gds/switch_core.gds

build/gds/switch_core.gds: layout/switch_core.tcl layout/resistor_marks.py build/netlist/switch_core.spice
	@mkdir -p build/gds && rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/switch_core.tcl < /dev/null > build/gds/switch_core.log 2>&1
	@test -s $@ || { grep -i error build/gds/switch_core.log; echo "magic wrote no $@"; exit 1; }
	$(PYTHON) layout/resistor_marks.py $@

doc/plots/switch_core_layout.png: build/gds/switch_core.gds tools/layout_png.py
	$(PYTHON) tools/layout_png.py $< $@

clean:
	rm -rf build
