# dactap make targets
CORNER ?= tt
CONFIG = signoff/dactap.toml
BLOCKS = bias vtoi vtoi_start pfd cp startctl lockdet inbuf phgen tapbuf div4
VENV = build/venv
PYTHON = $(VENV)/bin/python

.PHONY: venv loop model line jitter balance mismatch mismatch-seeds logic flow crossings sweep drift classes elements wire test signoff pending \
	plots params bench-loop bench-start \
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

# Every band over the control range, search margins and supply step at one corner
line: venv
	signoff sim $(CONFIG) line --corner $(CORNER)

# Estimated random jitter at 2.4 GHz at one corner
jitter: venv
	signoff sim $(CONFIG) jitter --corner $(CORNER)

# Static phase error of the detector and pump over the control range, nominal and ten dies,
# at one corner
balance: venv
	signoff sim $(CONFIG) balance --corner $(CORNER)

# Spacing and duty over ten seeds at one corner
mismatch: venv
	signoff sim $(CONFIG) mismatch --corner $(CORNER)

# The mismatch bench on a second set of ten seeds (11 to 20) at one corner, outside sign-off
mismatch-seeds: venv
	$(PYTHON) benches/dactap_bench.py mismatch --dev $(CORNER) --seeds 11-20 --tag=-seeds

# Drift of the line with supply and temperature at every corner, for the check levels' guard
drift: venv
	$(PYTHON) benches/drift.py

# One device class randomised at a time over ten seeds, at one corner
classes: venv
	$(PYTHON) benches/dactap_bench.py mismatch --dev $(CORNER) --classes 10 --tag=-classes

# Rising and falling delay spread of one element over ten seeds, at one corner
elements: venv
	$(PYTHON) benches/dactap_bench.py mismatch --dev $(CORNER) --elements 10 --tag=-elements

# Every wire load doubled: line, mismatch and loop benches at one corner
wire: venv
	failed=0; for bench in line mismatch loop; do \
	  signoff sim $(CONFIG) $$bench --corner $(CORNER) --at cwire=3e-16 \
	    --out build/signoff/wire-$$bench-$(CORNER) || failed=1; \
	done; exit $$failed

# Logic bench around the committed parameter sets, and the reset test
logic: venv
	$(PYTHON) benches/dactap_bench.py logic --dev tt

# The logic through the stock OpenROAD flow and its timing at the slow and fast libraries
flow: venv
	$(PYTHON) benches/dactap_bench.py flow

# Corner crossings outside CI: block benches, start, line, model and loop benches at slow and
# cold, fast and hot at low supply, and the passives against the transistors (build/crossings)
JOBS ?= 4
crossings: venv
	$(PYTHON) tools/crossings.py --jobs $(JOBS)

# Model from reset, 1.5 to 2.5 GHz in 1% steps, at every committed parameter set, with the
# loop's bandwidth and missing-pulse guard at each lock point
SWEEP_JOBS ?= 3
sweep: venv
	$(PYTHON) benches/sweep.py --jobs $(SWEEP_JOBS)

# Measurement tests
test: venv
	$(PYTHON) -m pytest -q tests

# Full sign-off, every bench at every corner
signoff: venv
	signoff run $(CONFIG)

pending:
	@cat signoff/pending

# Committed parameter sets of the logic, mismatch, jitter and loop benches, each with the block
# figures it was fitted from, from model bench runs at each corner. The sim's
# verdict is not the point here (rows such as random jitter stay open); the fit reads its inputs.
params: venv
	for corner in tt ss ff; do \
	  signoff sim $(CONFIG) model --corner $$corner --out build/signoff/params-$$corner; \
	  $(PYTHON) model/fit.py build/signoff/params-$$corner/spec/model/$$corner/model/fit_inputs.json \
	    --out model/params/$$corner.sv --keep model/params/$$corner.inputs.json \
	    --source "signoff sim $(CONFIG) model --corner $$corner" || exit 1; \
	done

bench-loop: loop

bench-start: venv
	signoff sim $(CONFIG) start --corner $(CORNER)

# Block benches, design runs outside sign-off
$(addprefix block-,$(BLOCKS)): block-%: venv
	$(PYTHON) tools/simrun.py benches/blocks/$*_tb.sp --dir build/dev/$*-$(CORNER) --corner $(CORNER) \
	  --cells $$($(PYTHON) tools/bench_cells.py benches/blocks/$*_tb.sp)

# Datasheet plots from a loop bench run folder; matplotlib goes into the same environment
RUN ?= build/signoff/dactap.sim.loop/spec/loop/tt/loop
plots: venv
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements-plots.txt
	$(PYTHON) tools/plots.py $(RUN)
