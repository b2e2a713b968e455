# MALVA build and checks

PYTHON ?= python3
CONFIG := signoff/malva.toml
MALVA_PORTS := vinp vinn vrt vrb ckp ckn ibias g0p g0n g1p g1n g2p g2n g3p g3n clkoutp clkoutn vcc 0

.PHONY: all setup build convert conversion-mismatch test signoff check sizing clean

all: build

# Python packages that the checks import
setup:
	$(PYTHON) -m pip install -q -r requirements.txt

# stress checks for the whole-converter benches, and the tree bench's stimulus
build: build/stress/malva build/tree/stimulus.inc

build/stress/malva: benches/stress.py $(wildcard circuits/*.sp)
	$(PYTHON) benches/stress.py --top malva --instance xdut --nodes "$(MALVA_PORTS)" --out $@

build/tree/stimulus.inc: benches/tree_stimulus.py benches/tree_check.py
	$(PYTHON) benches/tree_stimulus.py --out $@

# whole converter at tt, printing its codes and code error
convert: setup build
	signoff sim $(CONFIG) conversion --corner tt

# whole converter at slow under four mismatch draws (SIM_JOBS="-j 2" limits the cores)
conversion-mismatch: setup build
	signoff sim $(CONFIG) conversion --corner slow --samples 4 --out build/conversion_mismatch $(SIM_JOBS)

# unit tests of the measurement code and the checkers
test: setup
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

# every bench at every corner of its rows
signoff: build
	signoff run $(CONFIG)

check: setup test signoff
	@echo "signoff/pending:"
	@cat signoff/pending

# device tables and sizes at tt
sizing:
	$(PYTHON) sizing/sweep.py
	$(PYTHON) sizing/size.py

clean:
	rm -rf build
