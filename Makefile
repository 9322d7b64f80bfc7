# sevmir: benches, tests, layout and sign-off

CONFIG = signoff/sevmir.toml
# the system's Python, used only to make the project's own environment
BASE_PYTHON ?= python3
VENV = build/venv
PYTHON = $(VENV)/bin/python
SETUP = $(VENV)/setup.stamp
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
# a Python with KLayout's module, for the layout plot
PYTHON_EXE ?= python3
LAYOUT = $(foreach cell,sevmir_startup sevmir_core sevmir_biasgen sevmir_bank sevmir,build/layout/$(cell).gds)
MODEL = build/model/sevmir.osdi
# The scripts in build/venv/bin name this folder in their first line, and signoff runs faults
# in a copy of the project. We call modules with python -m, which works in the copy too.
PIP = $(PYTHON) -m pip install --no-cache-dir --quiet --disable-pip-version-check --root-user-action=ignore

.PHONY: setup test layout layout-plot model cosim plots function bench signoff lock ci crossings fingers trim-codes flow rejection

# Python packages of the measurement scripts, in a virtual environment of the build folder
# A distribution's own python3 refuses pip installs (PEP 668), which is why we make build/venv.
$(SETUP): requirements.txt
	mkdir -p build
	test -x $(PYTHON) || $(BASE_PYTHON) -m venv $(VENV)
	$(PIP) -r requirements.txt
	touch $@

setup: $(SETUP)

test: $(SETUP)
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

# the drawn cells, one GDS each
# Magic exits 0 even when its script stops, so the GDS files are checked.
$(LAYOUT): layout/sevmir_layout.tcl layout/sevmir_macro.tcl
	mkdir -p build/layout
	rm -f $(LAYOUT)
	for part in leaves top; do \
		SEVMIR_WRITE=$$part magic -dnull -noconsole -rcfile $(MAGICRC) layout/sevmir_layout.tcl </dev/null; \
	done
	for gds in $(LAYOUT); do test -s $$gds || exit 1; done

layout: $(LAYOUT)

# the Verilog-A model, compiled by OpenVAF
$(MODEL): model/sevmir.va
	mkdir -p build/model
	openvaf model/sevmir.va -o $@

model: $(MODEL)

# the trim register for the mixed-signal bench, loaded by d_cosim from build/logic
build/logic/trimreg_cosim.vvp: benches/trimreg_cosim.sv rtl/sevmir_trimreg.sv
	mkdir -p build/logic
	iverilog -g2012 -s trimreg_cosim -o $@ benches/trimreg_cosim.sv rtl/sevmir_trimreg.sv

cosim: build/logic/trimreg_cosim.vvp

layout-plot: $(LAYOUT)
	$(PYTHON_EXE) layout/plot_layout.py

function: $(SETUP) $(LAYOUT)
	signoff sim $(CONFIG) function --corner tt --samples 0

# one bench at one corner, for example: make bench BENCH=ratio CORNER=ss_hot
BENCH ?= function
CORNER ?= tt
bench: $(SETUP) $(LAYOUT) $(MODEL)
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples 0

# every configuration in signoff/, as CI runs them
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
signoff: $(SETUP) $(LAYOUT) $(MODEL)
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

lock:
	signoff lock

ci:
	bash .ci/run

# the datasheet's plots and table, from the last 'make signoff'
# matplotlib is needed here only, so it is not in requirements.txt.
plots: $(SETUP) $(MODEL)
	$(PIP) -r doc/requirements.txt
	$(PYTHON) doc/plots.py

# longer runs outside CI, recorded in doc/
crossings: $(SETUP)
	$(PYTHON) sweeps/crossings.py

trim-codes: $(SETUP) $(LAYOUT)
	$(PYTHON) sweeps/trimcodes.py

rejection: $(SETUP) $(LAYOUT)
	$(PYTHON) sweeps/rejection.py

# the trim register through the OpenROAD flow on sky130hd, into build/flow/
flow: $(SETUP)
	$(PYTHON) flow/run_flow.py

fingers:
	signoff sim sweeps/fingers.toml fingers --corner tt --samples 200 --at vdd=1.62 --at temp=-40
