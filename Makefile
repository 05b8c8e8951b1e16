PYTHON ?= python3
CONFIG := signoff/pll.toml
RUNS := build/signoff/pll

.PHONY: setup test gds layout signoff bank loop model spur weights pump_levels crossings plots corners logic flow p_window clean

setup:
	bash .ci/setup

test: setup
	$(PYTHON) -m pytest -q tests

# the oscillator core drawn with the kit's PCells
gds:
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/vco_core.py

# Magic's extraction of the drawn core, and that netlist with its fingers merged, which both configurations
# simulate; signoff extract fails unless the layout matches the schematic
layout: gds
	signoff extract signoff/vco_core.toml vco_core -D extracted= --to build/layout/magic
	$(PYTHON) layout/merge_fingers.py build/layout/magic/vco_core.spice build/layout/vco_core.spice

signoff: setup layout
	signoff run signoff/vco_core.toml
	signoff run $(CONFIG)
	@cat signoff/pending

weights:
	$(PYTHON) benches/weights.py

pump_levels:
	$(PYTHON) benches/pump_levels.py

bank loop model spur:
	signoff sim $(CONFIG) $@ --corner tt --out build/sim/$@

# each block's shortest bench at the crossings of the ranges, outside CI
CROSSINGS := ss_cold ff_hot ff_wcs ss_bcs
READ_BENCHES := import tomllib; print(*(b['name'] for b in tomllib.load(open('signoff/crossings.toml', 'rb'))['bench']))
CROSSING_BENCHES = $(shell $(PYTHON) -c "$(READ_BENCHES)")
# A failed bench fails the target after all the others have run, so every crossing is recorded.
crossings:
	@test -n "$(CROSSING_BENCHES)" || { echo "no bench read from signoff/crossings.toml" >&2; exit 1; }
	status=0; for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do \
	  signoff sim signoff/crossings.toml $$bench --corner $$corner --out build/crossings/$$bench-$$corner || status=1; \
	done; done; exit $$status

logic:
	signoff sim $(CONFIG) logic --out build/sim/logic

# pll_ctrl through the kit's OpenROAD flow, timed at the slow and fast corners
flow:
	signoff sim $(CONFIG) flow --out build/sim/flow

# the divider's sampling window of p, which the flow's constraints read, outside CI
P_WINDOW_RUNS := build/p_window/tt/spec/p_window/tt build/p_window/ss/spec/p_window/ss build/p_window/ff/spec/p_window/ff
p_window:
	for corner in tt ss ff; do \
	  signoff sim signoff/characterise.toml p_window --corner $$corner --out build/p_window/$$corner || exit 1; \
	done
	$(PYTHON) benches/p_window.py --collect $(P_WINDOW_RUNS)

# the logic bench's corners, from the model bench's folders of a whole sign-off run
RUN_NAME ?= $(RUNS)
corners:
	$(PYTHON) benches/save_corners.py "$(RUN_NAME)" $(RUNS)/spec/model/tt $(RUNS)/spec/model/ss $(RUNS)/spec/model/ff

# plots from the run folders of a whole sign-off run
plots:
	$(PYTHON) benches/plot_tuning.py $(RUNS)/spec/bank/tt
	$(PYTHON) benches/plot_lock.py $(RUNS)/spec/loop/tt
	$(PYTHON) benches/plot_model.py $(RUNS)/spec/model/tt $(RUNS)/spec/model/ss $(RUNS)/spec/model/ff
	$(PYTHON) benches/jitter_budget.py $(RUNS)/spec/model/tt $(RUNS)/spec/model/ss $(RUNS)/spec/model/ff
	$(PYTHON) benches/plot_layout.py build/layout/vco_core.gds

clean:
	rm -rf build
