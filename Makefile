PYTHON ?= python3
CONFIG := signoff/pll.toml

.PHONY: setup test signoff steps bank loop plots clean

setup:
	bash .ci/setup

test: setup
	$(PYTHON) -m pytest -q tests

signoff: setup
	signoff run $(CONFIG)
	@cat signoff/pending

steps:
	$(PYTHON) benches/steps/run.py

bank:
	signoff sim $(CONFIG) bank --corner tt --out build/sim/bank

loop:
	signoff sim $(CONFIG) loop --corner tt --out build/sim/loop

clean:
	rm -rf build
