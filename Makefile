# dactap make targets
CORNER ?= tt
PYTHON ?= python3
CONFIG = signoff/dactap.toml
BLOCKS = bias vtoi pfd cp startctl lockdet inbuf phgen tapbuf div4

.PHONY: loop test signoff pending plots bench-loop bench-start bench-behavioural $(addprefix block-,$(BLOCKS))

# Whole loop on transistors at one corner, through the sign-off netlist
loop:
	signoff sim $(CONFIG) loop --corner $(CORNER)

# Measurement tests
test:
	$(PYTHON) -m pytest -q tests

# Full sign-off, every bench at every corner
signoff:
	signoff run $(CONFIG)

pending:
	@cat signoff/pending

bench-loop: loop

bench-start:
	signoff sim $(CONFIG) start --corner $(CORNER)

# Behavioural stand-ins for every leaf, the loop's first closing
bench-behavioural:
	$(PYTHON) benches/dactap_bench.py loop --dev $(CORNER) --behavioural all --tag=-behavioural

# Block benches, design runs outside sign-off
block-%:
	$(PYTHON) tools/simrun.py benches/blocks/$*_tb.sp --dir build/dev/$* --corner $(CORNER) \
	  --cells $$($(PYTHON) tools/bench_cells.py benches/blocks/$*_tb.sp)

# Datasheet plots from a loop bench run folder (needs matplotlib)
RUN ?= build/signoff/dactap.sim.loop/spec/loop/tt/loop
plots:
	$(PYTHON) tools/plots.py $(RUN)
