PYTHON ?= python3
CONFIG := signoff/jorf.toml

.PHONY: all setup build tables sizes sim test signoff sweeps plots clean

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
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  signoff run $$config || exit 1; \
	done

# third harmonic from 5 to 40 MHz and the 200 MHz blocker at the cold ends, too long for CI;
# the figures go to doc/sweeps.csv
sweeps: setup
	signoff sim $(CONFIG) sweep --corner slow_cold > build/sweep_slow_cold.log
	signoff sim $(CONFIG) sweep --corner fast_hot --at temp=-40 > build/sweep_fast_cold.log
	$(PYTHON) scripts/sweep_table.py build/sweep_slow_cold.log build/sweep_fast_cold.log > doc/sweeps.csv

# response of the eight codes at tt, from the ac run of `make sim`
plots: sim
	$(PYTHON) scripts/plot_ac.py build/signoff/jorf.sim.ac/spec/ac/tt doc/ac_codes.png \
	  --label "ac bench, tt, schematic, signoff sim signoff/jorf.toml ac --corner tt"

clean:
	rm -rf build spec
