PYTHON ?= python3
CONFIG := signoff/jorf.toml

.PHONY: all setup build tables sizes sim test signoff plots clean

all: build test

# python packages the project imports
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# gm/ID tables from the kit's models, rebuilt into build/ and compared with the committed ones
build: tables
tables:
	mkdir -p build/tables
	$(PYTHON) scripts/gmid_tables.py --jobs 4 --out build/tables
	cmp build/tables/sg13_hv_pmos.csv tables/sg13_hv_pmos.csv
	cmp build/tables/sg13_hv_nmos.csv tables/sg13_hv_nmos.csv

sizes:
	$(PYTHON) scripts/size.py

# the main job at the typical corner
sim: setup
	signoff sim $(CONFIG) ac --corner tt

test: setup
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

clean:
	rm -rf build spec
