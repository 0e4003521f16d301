# novrip: benches through signoff, measurement tests, CI
SHELL := /bin/bash
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt

.PHONY: setup pytest signoff test main sim clean

setup:
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check -r requirements.txt

pytest: setup
	$(PYTHON) -m pytest -q tests

# every configuration, whole
signoff:
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config || exit 1; done

test: pytest signoff

# the whole circuit at the typical corner: function and chop figures
main: setup
	signoff sim signoff/novrip.toml fn --corner tt --samples 0
	signoff sim signoff/novrip.toml chop --corner tt --samples 0

# one bench at one corner while designing: make sim BENCH=chop CORNER=tt
sim:
	signoff sim signoff/novrip.toml $(BENCH) --corner $(CORNER) --samples 0

clean:
	rm -rf build
