# MALVA build and checks

PYTHON ?= python3
CONFIG := signoff/malva.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
JOBS ?= $(shell nproc)
CROSSED := fast_hot_low,slow_cold_high,hbt_slow_mos_fast,hbt_fast_mos_slow,passives_slow_fast_devices,passives_fast_slow_devices
MALVA_PORTS := vinp vinn vrt vrb ckp ckn ibias g0p g0n g1p g1n g2p g2n g3p g3n clkoutp clkoutn vcc 0

.PHONY: all setup build layout plot curves convert conversion-mismatch conversion-8g model-compare enob-budget noise metastability ripple-clocked monitor test signoff check sizing mismatch crossed clean

all: build

# Python packages that the checks import
setup:
	$(PYTHON) -m pip install -q -r requirements.txt

# stress checks for the whole-converter benches, and the tree bench's stimulus
build: build/stress/malva build/tree/stimulus.inc

build/stress/malva: benches/stress.py signoff/malva.toml $(wildcard circuits/*.sp)
	$(PYTHON) benches/stress.py --top malva --instance xdut --nodes "$(MALVA_PORTS)" --out $@

build/tree/stimulus.inc: benches/tree_stimulus.py benches/tree_check.py
	$(PYTHON) benches/tree_stimulus.py --out $@

# drawn front end, its kit PCells made one at a time in KLayout
PYTHON_EXE ?= /opt/eda/bin/python3
export PYTHON_EXE

layout: build/layout/frontend.gds build/layout/frontend.spice

# extracted front end with each multi-finger MOS as one device again
# Magic extracts every finger as a device of its own, which doubled the run time of the benches.
build/layout/frontend.spice: build/layout/frontend.gds layout/merge_fingers.py
	signoff extract layout/extract.toml frontend
	$(PYTHON) layout/merge_fingers.py build/extracted/frontend.spice --out $@

build/layout/frontend.gds: layout/frontend.py layout/pcells.py circuits/frontend.sp circuits/inbuf.sp circuits/ladder.sp circuits/preamp.sp
	$(PYTHON) layout/frontend.py --out $@

# picture of the drawn front end for the documents
plot: layout
	$(PYTHON_EXE) layout/plot.py --gds build/layout/frontend.gds --out doc/frontend.png

# datasheet curves from the latest sign-off run of the converter and its model
curves: setup
	$(PYTHON) doc/curves.py --runs build/signoff/malva/spec

# whole converter at tt, printing its codes and code error
convert: setup build layout
	signoff sim $(CONFIG) conversion --corner tt

# whole converter at slow under four mismatch draws (SIM_JOBS="-j 2" limits the cores),
# then each comparator's threshold and sampling instant against the nominal run
conversion-mismatch: setup build layout
	status=0; \
	signoff sim $(CONFIG) conversion --corner slow --samples 4 --out build/conversion_mismatch $(SIM_JOBS) || status=1; \
	$(PYTHON) benches/comparator_report.py build/conversion_mismatch --corner slow || status=1; \
	exit $$status

# whole converter at 8 GS/s at slow, nominal and in two mismatch draws, beside the model
# of the same draws at 8 GS/s, the transistor counterpart of the stretch row
conversion-8g: setup build layout
	status=0; \
	signoff sim $(CONFIG) conversion --corner slow --samples 2 --at period=125p --out build/conversion_8g/conversion $(SIM_JOBS) || status=1; \
	signoff sim $(CONFIG) model --corner slow --samples 2 --at clocked=1 --out build/conversion_8g/model $(SIM_JOBS) || status=1; \
	SIGNOFF_PERIOD=125p $(PYTHON) benches/model_compare.py build/conversion_8g/conversion/spec/conversion \
		build/conversion_8g/model/spec/model --params model8.params --out build/conversion_8g/slow.md || status=1; \
	exit $$status

# model against the whole converter on the conversion bench's stimulus, at tt nominal
# and in two mismatch draws, and at slow on the runs of conversion-mismatch, every
# model run with its clocked part
model-compare: setup build layout
	status=0; \
	$(MAKE) conversion-mismatch || status=1; \
	signoff sim $(CONFIG) conversion --corner tt --samples 2 --out build/model_compare/conversion_tt $(SIM_JOBS) || status=1; \
	signoff sim $(CONFIG) model --corner tt --samples 2 --at clocked=1 --out build/model_compare/model_tt $(SIM_JOBS) || status=1; \
	$(PYTHON) benches/model_compare.py build/model_compare/conversion_tt/spec/conversion \
		build/model_compare/model_tt/spec/model --out build/model_compare/tt.md || status=1; \
	signoff sim $(CONFIG) model --corner slow --samples 4 --at clocked=1 --out build/model_compare/model_slow $(SIM_JOBS) || status=1; \
	$(PYTHON) benches/model_compare.py build/conversion_mismatch/spec/conversion \
		build/model_compare/model_slow/spec/model --out build/model_compare/slow.md || status=1; \
	exit $$status

# where the model's ENOB goes at slow, one term taken out at a time, on the model runs of the latest make check
enob-budget: setup
	$(PYTHON) benches/enob_budget.py build/signoff/malva/spec/model/slow build/signoff/malva/spec/model/slow_sample_* \
		--jobs $(JOBS) --out build/enob_budget/slow.md

# noise estimate of the comparator from .noise at tt
noise: setup build layout
	signoff sim $(CONFIG) noise --corner tt --out build/noise

# sampler, slave and first tree latch down to 10 uV from balance, against the model's metastability band
metastability: setup build layout
	signoff sim $(CONFIG) metastability --corner slow --out build/metastability

# supply ripple with the clock running, at tt and slow, outside CI
ripple-clocked: setup build layout
	signoff sim $(CONFIG) ripple_clocked --corner tt,slow --out build/ripple_clocked -j 2

# monitor logic: its testbench around the real-number model, then the OpenROAD flow
monitor:
	bash tb/run.sh
	bash flow/run.sh

# unit tests of the measurement code and the checkers
test: setup
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

# every configuration, every bench at every corner of its rows
signoff: build layout
	@status=0; for config in $(CONFIGS); do \
	  echo "signoff run -j $(JOBS) $$config"; \
	  signoff run -j $(JOBS) $$config || status=1; \
	done; exit $$status

check: setup test signoff
	@echo "signoff/pending:"
	@cat signoff/pending

# device tables, lv unit candidates and sizes at tt, and the 50 ohm terminations at tt, slow and fast
sizing:
	$(PYTHON) sizing/sweep.py
	$(PYTHON) sizing/lv_units.py
	$(PYTHON) sizing/size.py
	$(PYTHON) sizing/termination.py

# thresholds under mismatch at slow_cold and fast, which CI leaves out
MISMATCH_CORNERS := slow_cold fast
MISMATCH_JOBS ?= 2

mismatch: setup build layout
	status=0; \
	for corner in $(MISMATCH_CORNERS); do \
		signoff sim $(CONFIG) thresholds --corner $$corner --samples 10 -j $(MISMATCH_JOBS) --out build/mismatch/$$corner || status=1; \
	done; \
	$(PYTHON) benches/mismatch_summary.py $(addprefix build/mismatch/,$(MISMATCH_CORNERS)) && exit $$status

# short benches at the crossed corners, outside CI
crossed: setup build layout
	signoff sim -j $(JOBS) corners/crossed.toml thresholds bandwidth ripple tree open_inputs --corner $(CROSSED) --out build/crossed

clean:
	rm -rf build
