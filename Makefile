PYTHON ?= python3
CONFIG := signoff/pll.toml
RUNS := build/signoff/pll

.PHONY: setup test signoff steps bank loop model spur weights crossings plots clean

setup:
	bash .ci/setup

test: setup
	$(PYTHON) -m pytest -q tests

signoff: setup
	signoff run $(CONFIG)
	@cat signoff/pending

steps:
	$(PYTHON) benches/steps/run.py

weights:
	$(PYTHON) benches/weights.py

bank loop model spur:
	signoff sim $(CONFIG) $@ --corner tt --out build/sim/$@

# each block's shortest bench at the crossings of the ranges, outside CI
CROSSINGS := ss_cold ff_hot ff_wcs ss_bcs
crossings:
	for corner in $(CROSSINGS); do for bench in amploop hold lockflag mmd; do \
	  signoff sim signoff/crossings.toml $$bench --corner $$corner --out build/crossings/$$bench-$$corner || exit 1; \
	done; done

# plots from the run folders of a whole sign-off run
plots:
	$(PYTHON) benches/plot_tuning.py $(RUNS)/spec/bank/tt
	$(PYTHON) benches/plot_lock.py $(RUNS)/spec/loop/tt
	$(PYTHON) benches/plot_model.py $(RUNS)/spec/model/tt $(RUNS)/spec/model/ss $(RUNS)/spec/model/ff

clean:
	rm -rf build
