# sevmir: benches, tests and sign-off

CONFIG = signoff/sevmir.toml
PYTHON ?= python3

.PHONY: setup test function bench signoff lock ci

setup:
	$(PYTHON) -m pip install --no-cache-dir -r requirements.txt

test:
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

function:
	signoff sim $(CONFIG) function --corner tt --samples 0

# one bench at one corner, for example: make bench BENCH=ratio CORNER=ss_hot
BENCH ?= function
CORNER ?= tt
bench:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples 0

signoff:
	signoff run $(CONFIG)

lock:
	signoff lock

ci:
	bash .ci/run
