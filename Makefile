# novrip: benches through signoff, measurement tests, CI
SHELL := /bin/bash
export PIP_ROOT_USER_ACTION := ignore
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt

# what every simulating target builds first: the drawn transconductor and the logic for d_cosim
SIM_INPUTS := setup layout rtl

# Python environment under build/, on top of the system's packages
# Debian's own python3 refuses pip, so the packages come from apt (python3-numpy, python3-pytest)
# where they are installed, and pip fills in only what is missing. The bench scripts run
# python3 from PATH, so the environment goes first on it.
BASE_PYTHON ?= /usr/bin/python3
VENV ?= build/venv
PYTHON := $(CURDIR)/$(VENV)/bin/python3
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: setup pytest signoff test main sim clean recorded crossings plots psrr_floor psrr_seeds drift sweep gm5_cut

setup: $(VENV)/ready

$(VENV)/ready: requirements.txt
	rm -rf $(VENV)
	$(BASE_PYTHON) -m venv --system-site-packages $(VENV)
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check -r requirements.txt
	$(PYTHON) -c 'import numpy, pytest'
	touch $@

# pytest exits 5 when it collected nothing, which must fail too
pytest: setup
	@$(PYTHON) -m pytest -q -p no:cacheprovider tests; code=$$?; \
	case $$code in \
	  0) ;; \
	  1) echo "pytest: tests failed" >&2; exit 1 ;; \
	  5) echo "pytest: no test was collected" >&2; exit 1 ;; \
	  *) echo "pytest: could not run the tests (exit $$code)" >&2; exit 1 ;; \
	esac

# every configuration, whole
signoff: $(SIM_INPUTS)
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config -v || exit 1; done

test: pytest signoff

# the whole circuit at the typical corner: function and chop figures
main: $(SIM_INPUTS)
	signoff sim signoff/novrip.toml fn --corner tt --samples 0
	signoff sim signoff/novrip.toml chop --corner tt --samples 0

# the configuration logic compiled for Icarus, which the function bench runs in d_cosim
.PHONY: rtl
rtl: build/rtl/novrip_control.vvp

build/rtl/novrip_control.vvp: rtl/novrip_control.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

# one bench at one corner while designing: make sim BENCH=chop CORNER=tt
sim: $(SIM_INPUTS)
	signoff sim signoff/novrip.toml $(BENCH) --corner $(CORNER) --samples 0

clean:
	rm -rf build

# recorded runs of the design review's cases, outside CI; their figures go in doc/runs.md
RUN_COPY := build/runs/integrator_offset
recorded: $(SIM_INPUTS)
	signoff sim -j 4 runs/recorded.toml gap_charge --corner tt,fast_hot --samples 10 --out build/runs/gap_charge
	signoff sim -j 4 runs/recorded.toml chop_rail dac_cancel --corner tt --samples 0
	signoff sim -j 4 runs/recorded.toml chop_rail --corner tt --samples 2 --out build/runs/seeded
	signoff sim -j 4 runs/recorded.toml chop_sum --corner fast_hot --at sum_start=1.20,0.60 --samples 2 --out build/runs/summing
	signoff sim -j 2 signoff/novrip.toml chop --corner tt --samples 2 -D reltol=1e-5 --out build/runs/tight
	signoff sim -j 2 signoff/novrip.toml chop --corner tt --samples 2 --out build/runs/normal
	rm -rf $(RUN_COPY) && mkdir -p $(RUN_COPY)
	git ls-files | tar -cf - -T - | tar -xf - -C $(RUN_COPY)
	cd $(RUN_COPY) && patch -p1 < tests/cases/runs/integrator_offset.patch
	cd $(RUN_COPY) && make layout
	cd $(RUN_COPY) && signoff sim signoff/novrip.toml chop --corner tt --samples 0

# each block's shortest bench at the crossings of the ranges, and the function at fs, cold, 2.0 V
crossings: $(SIM_INPUTS)
	-signoff sim -j 4 runs/recorded.toml stab loops noise supply --corner ss_hot_low,ff_cold_high,slow_cold_2v0,fast_hot_1v6,sf_cold_low --samples 0 --out build/runs/crossings
	signoff sim runs/recorded.toml fn --corner fs_cold_high --samples 0 --out build/runs/fs_cold_high

# the model bench on a copy with gm5 cut, so that the ripple loop's gain L shows in the running ripple
GM5_COPY := build/runs/gm5_cut
gm5_cut: $(SIM_INPUTS)
	rm -rf $(GM5_COPY) && mkdir -p $(GM5_COPY)
	git ls-files | tar -cf - -T - | tar -xf - -C $(GM5_COPY)
	cd $(GM5_COPY) && patch -p1 < tests/cases/runs/gm5_cut.patch
	cd $(GM5_COPY) && make layout
	cd $(GM5_COPY) && signoff sim -j 2 signoff/novrip.toml model --corner tt --samples 2

# the PSRR bench over six mismatch seeds at tt
psrr_seeds: $(SIM_INPUTS)
	signoff sim -j 2 runs/recorded.toml psrr_seeds --corner tt --samples 6 --out build/runs/psrr_seeds

# the PSRR bench's numerical floor: the same run at ten times tighter reltol
psrr_floor: $(SIM_INPUTS)
	signoff sim signoff/novrip.toml psrr --corner $(CORNER) --samples 0 --out build/runs/psrr
	signoff sim signoff/novrip.toml psrr --corner $(CORNER) --samples 0 -D reltol=1e-5 --out build/runs/psrr_tight
	$(PYTHON) -m measure.psrr compare build/runs/psrr/spec/psrr/$(CORNER) build/runs/psrr_tight/spec/psrr/$(CORNER)

# offset in each millisecond of a 10 ms run at fast_hot, outside CI (about five chop runs long)
drift: $(SIM_INPUTS)
	signoff sim runs/recorded.toml drift --corner fast_hot --samples 0 --out build/runs/drift

# mismatch sweep of the chop bench: make sweep SWEEP="tt:2" for a short one
SWEEP ?= tt:30 slow_cold:10 fast_hot:10
SWEEP_DIR ?= build/sweep
JOBS ?= 4
sweep: $(SIM_INPUTS)
	@status=0; \
	for point in $(SWEEP); do \
	  corner=$${point%%:*}; samples=$${point##*:}; \
	  echo "== chop at $$corner, $$samples samples"; \
	  signoff sim runs/recorded.toml chop --corner $$corner --samples $$samples -j $(JOBS) --out $(SWEEP_DIR)/$$corner || status=1; \
	done; \
	$(PYTHON) -m measure.sweep $(addprefix $(SWEEP_DIR)/,$(SWEEP)) || exit 1; \
	if [ $$status != 0 ]; then echo "sweep: a row missed or a run failed at some seed, see above" >&2; fi; \
	exit $$status

# datasheet plots from the last whole signoff run; the chop sample is the one with the largest ripple
plots: setup
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check matplotlib
	$(PYTHON) -m measure.plots build/signoff/novrip/spec doc/plots

# the datasheet's characteristics table from the last whole signoff run: make datasheet RUN="the CI run of commit X"
.PHONY: datasheet
datasheet: setup
	test -n "$(RUN)" || { echo "name the run: make datasheet RUN=..." >&2; exit 1; }
	$(PYTHON) -m measure.datasheet signoff/novrip.toml build/signoff/novrip/spec/values.csv doc/datasheet.md --run "$(RUN)"

# input transconductor: GDS from the kit's device generators into build/layout, and its picture
.PHONY: layout layout-plot
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
layout:
	mkdir -p build/layout
	cd build/layout && rm -f *.mag transconductor.gds && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/transconductor.tcl </dev/null
	test -s build/layout/transconductor.gds

# the layout's picture in doc/plots, with the kit tools' Python, which has the klayout module
layout-plot: layout
	$${PYTHON_EXE:-python3} layout/transconductor_plot.py build/layout/transconductor.gds doc/plots/transconductor_layout.png

# the configuration logic's bench, reset test and flow, outside signoff
.PHONY: logic
logic: setup
	$(PYTHON) -m measure.rtl
	$(PYTHON) -m measure.flow

# Python model, outside CI: offset and ripple over 1000 seeds drawn to the spreads of 10 model
# bench runs at each corner, and the offset DAC's transfer over every word by its equations
.PHONY: model_spread model_dac
MODEL_SPREAD_DIR ?= build/runs/model_spread
model_spread: $(SIM_INPUTS)
	for corner in tt slow_cold fast_hot; do \
	  signoff sim signoff/novrip.toml model --corner $$corner --samples 10 -j 2 --out $(MODEL_SPREAD_DIR)/$$corner || exit 1; \
	done
	$(PYTHON) -m model.spread --count 1000 $(addprefix $(MODEL_SPREAD_DIR)/,tt slow_cold fast_hot)

model_dac: setup
	$(PYTHON) -m model.dac
