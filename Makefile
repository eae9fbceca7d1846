# dactap make targets
CORNER ?= tt
CONFIG = signoff/dactap.toml
BLOCKS = bias vtoi pfd cp startctl lockdet inbuf phgen tapbuf div4
VENV = build/venv
PYTHON = $(VENV)/bin/python

.PHONY: venv loop model logic sweep test signoff pending plots params bench-loop bench-start \
	$(addprefix block-,$(BLOCKS))

# Project's Python packages, in a virtual environment of its own
venv: $(VENV)/installed

$(VENV)/installed: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# Whole loop on transistors at one corner, after the model bench, through the sign-off netlist
loop: venv
	signoff sim $(CONFIG) loop --corner $(CORNER)

# Block fits and the model with the logic at one corner
model: venv
	signoff sim $(CONFIG) model --corner $(CORNER)

# Logic bench around the committed parameter sets, and the reset test
logic: venv
	$(PYTHON) benches/dactap_bench.py logic --dev tt

# Model from reset, 1.5 to 2.5 GHz in 1% steps, at every committed parameter set
sweep: venv
	$(PYTHON) benches/sweep.py

# Measurement tests
test: venv
	$(PYTHON) -m pytest -q tests

# Full sign-off, every bench at every corner
signoff: venv
	signoff run $(CONFIG)

pending:
	@cat signoff/pending

# Committed parameter sets of the logic bench, from model bench runs at each corner
params: venv
	for corner in tt ss ff; do \
	  signoff sim $(CONFIG) model --corner $$corner --out build/signoff/params-$$corner || exit 1; \
	  $(PYTHON) model/fit.py build/signoff/params-$$corner/spec/model/$$corner/model/fit_inputs.json \
	    --out model/params/$$corner.sv \
	    --source "signoff sim $(CONFIG) model --corner $$corner" || exit 1; \
	done

bench-loop: loop

bench-start: venv
	signoff sim $(CONFIG) start --corner $(CORNER)

# Block benches, design runs outside sign-off
$(addprefix block-,$(BLOCKS)): block-%: venv
	$(PYTHON) tools/simrun.py benches/blocks/$*_tb.sp --dir build/dev/$* --corner $(CORNER) \
	  --cells $$($(PYTHON) tools/bench_cells.py benches/blocks/$*_tb.sp)

# Datasheet plots from a loop bench run folder; matplotlib goes into the same environment
RUN ?= build/signoff/dactap.sim.loop/spec/loop/tt/loop
plots: venv
	$(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib
	$(PYTHON) tools/plots.py $(RUN)
