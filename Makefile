# novrip: benches through signoff, measurement tests, CI
SHELL := /bin/bash
PYTHON ?= python3
export PIP_ROOT_USER_ACTION := ignore
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt

.PHONY: setup pytest signoff test main sim clean recorded plots

setup:
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check -r requirements.txt

pytest: setup
	$(PYTHON) -m pytest -q tests

# every configuration, whole
signoff:
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config -v || exit 1; done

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

# recorded runs of the design review's cases, outside CI; their figures go in doc/runs.md
RUN_COPY := build/runs/integrator_offset
recorded: setup
	signoff sim -j 4 runs/recorded.toml chop_rail chop_sum_high chop_sum_low dac_cancel --corner tt --samples 0
	signoff sim -j 4 runs/recorded.toml chop_rail chop_sum_high chop_sum_low --corner tt --samples 2 --out build/runs/seeded
	signoff sim -j 2 signoff/novrip.toml chop --corner tt --samples 2 -D reltol=1e-5 --out build/runs/tight
	signoff sim -j 2 signoff/novrip.toml chop --corner tt --samples 2 --out build/runs/normal
	rm -rf $(RUN_COPY) && mkdir -p $(RUN_COPY)
	git ls-files | tar -cf - -T - | tar -xf - -C $(RUN_COPY)
	cd $(RUN_COPY) && patch -p1 < tests/cases/runs/integrator_offset.patch
	cd $(RUN_COPY) && signoff sim signoff/novrip.toml chop --corner tt --samples 0

# datasheet plots from the last whole signoff run; the chop sample is the one with the largest ripple
plots: setup
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check matplotlib
	$(PYTHON) -m measure.plots build/signoff/novrip/spec fast_hot_sample_1 doc/plots
