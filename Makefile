PYTHON ?= python3
CONFIG := signoff/jorf.toml

.PHONY: all setup build tables layout sizes sim test signoff sweeps crossings plots clean

all: build layout test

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

# third-order stage drawn from the kit's PCells; the GDS is never committed
layout: setup
	$(PYTHON) layout/jorf_stage3.py build/gds/jorf_stage3.gds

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

# shortest benches at the crossings of process, passives, temperature and supply, too long
# for CI; the figures go to doc/crossings.csv, misses included (signoff sim exits 1 on a miss)
CROSSINGS := crossings/jorf_crossings.toml
CROSSING_CORNERS := ss_bcs ff_wcs tt_wcs tt_bcs sf_wcs sf_bcs fs_wcs fs_bcs ss_typ ff_typ
CROSSING_BENCHES := headroom step hd3 startup trim
ENDS := --at temp=-40,125 --at vdd=3.0,3.6
crossings: setup
	mkdir -p build/crossings
	for corner in $(CROSSING_CORNERS); do \
	  for bench in $(CROSSING_BENCHES); do \
	    case $$bench in step) at="$(ENDS)" ;; *) at="" ;; esac; \
	    rm -f build/signoff/jorf_crossings.sim.$$bench/spec/values.csv; \
	    signoff sim $(CROSSINGS) $$bench --corner $$corner --samples 0 $$at > build/crossings/$$bench.$$corner.log; \
	    echo "exit status $$?" >> build/crossings/$$bench.$$corner.log; \
	    cp build/signoff/jorf_crossings.sim.$$bench/spec/values.csv build/crossings/$$bench.$$corner.csv || exit 1; \
	  done; \
	done
	$(PYTHON) scripts/crossings_table.py build/crossings/*.csv --out doc/crossings.csv

# response of the eight codes at tt, from the ac run of `make sim`
plots: sim layout
	$(PYTHON) scripts/plot_ac.py build/signoff/jorf.sim.ac/spec/ac/tt doc/ac_codes.png \
	  --label "ac bench, tt, extracted stage 3, signoff sim signoff/jorf.toml ac --corner tt"
	$(PYTHON) scripts/plot_layout.py build/gds/jorf_stage3.gds doc/jorf_stage3_layout.png --cell jorf_stage3 \
	  --label "jorf_stage3, build/gds/jorf_stage3.gds from make layout"

clean:
	rm -rf build spec
