PYTHON ?= python3
CONFIG := signoff/jorf.toml

.PHONY: all setup build tables model layout sizes sim test signoff sweeps crossings cmrange model-sweeps trim-temperature trim-mismatch power-corners hd3-cm plots clean

all: build layout test

# python packages the project imports
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# gm/ID tables from the kit's models, rebuilt into build/ and compared with the committed ones
build: tables model

# verilog-a model of a cell half, for the model bench
model: build/model/jorf_half.osdi
build/model/jorf_half.osdi: model/jorf_half.va
	mkdir -p build/model
	openvaf $< -o $@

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

# the main job at the typical corner, on the drawn stage 3
sim: setup layout
	signoff sim $(CONFIG) ac --corner tt --samples 0

test: setup
	$(PYTHON) -m pytest -q tests

signoff:
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  signoff run $$config || exit 1; \
	done

# third harmonic from 2 to 40 MHz and the 200 MHz blocker levels at every corner and the fast
# corner taken cold, too long for CI; three runs at a time, the figures go to doc/sweeps.csv
SWEEP_CORNERS := tt,slow_cold,fast_hot,slow_bcs_hot,fast_wcs_hot
sweeps: setup
	mkdir -p build
	signoff sim $(CONFIG) sweep -j 3 --corner $(SWEEP_CORNERS) > build/sweep_corners.log
	signoff sim $(CONFIG) sweep --corner fast_hot --at temp=-40 > build/sweep_fast_cold.log
	$(PYTHON) scripts/sweep_table.py build/sweep_corners.log build/sweep_fast_cold.log > doc/sweeps.csv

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

# input common-mode window around VCMI and the common-mode levels at every corner, at both supply
# ends and at tt's own 3.3 V, too long for CI; the figures go to doc/cmrange.csv, failed runs
# included. One run at a time, because each run keeps two ngspice processes busy.
CMRANGE_CORNERS := tt,slow_cold,fast_hot,slow_bcs_hot,fast_wcs_hot
cmrange: setup
	mkdir -p build/cmrange
	signoff sim $(CONFIG) cmrange -j 1 --samples 0 --corner $(CMRANGE_CORNERS) --at vdd=3.0,3.6 \
	  --out build/cmrange/ends > build/cmrange/ends.log; echo "exit status $$?" >> build/cmrange/ends.log
	signoff sim $(CONFIG) cmrange -j 1 --samples 0 --corner tt --out build/cmrange/tt \
	  > build/cmrange/tt.log; echo "exit status $$?" >> build/cmrange/tt.log
	$(PYTHON) scripts/cmrange_table.py build/cmrange/ends.log build/cmrange/tt.log --out doc/cmrange.csv

# the model bench and the model's large-signal sweeps at every corner, too long for CI; the
# figures go to doc/model.csv and doc/model_sweeps.csv, misses recorded in the logs
MODEL_CORNERS := tt,slow_cold,fast_hot,slow_bcs_hot,fast_wcs_hot
model-sweeps: setup build layout
	mkdir -p build/model_runs
	signoff sim $(CONFIG) model -j 5 --samples 0 --corner $(MODEL_CORNERS) --out build/model_runs/model \
	  > build/model_runs/model.log; echo "exit status $$?" >> build/model_runs/model.log
	signoff sim $(CONFIG) model_sweeps -j 5 --samples 0 --corner $(MODEL_CORNERS) --out build/model_runs/sweeps \
	  > build/model_runs/sweeps.log; echo "exit status $$?" >> build/model_runs/sweeps.log
	$(PYTHON) scripts/model_table.py build/model_runs/model/spec --corners $(MODEL_CORNERS) \
	  --out doc/model.csv --source "\`make model-sweeps\`, extracted stage 3"
	$(PYTHON) scripts/model_table.py build/model_runs/sweeps/spec --corners $(MODEL_CORNERS) \
	  --out doc/model_sweeps.csv --source "\`make model-sweeps\`, extracted stage 3"

# trimmed corner against temperature at each corner, at 3.0 and 3.6 V, for the datasheet
TEMPERATURE_CORNERS := tt slow_cold fast_hot slow_bcs_hot fast_wcs_hot
trim-temperature: setup build layout
	mkdir -p build/trim_temperature
	for corner in $(TEMPERATURE_CORNERS); do \
	  signoff sim $(CONFIG) trim -j 5 --samples 0 --corner $$corner --at temp=-40,0,27,85,125 \
	    --out build/trim_temperature/$$corner > build/trim_temperature/$$corner.log; \
	  echo "exit status $$?" >> build/trim_temperature/$$corner.log; \
	  cp build/trim_temperature/$$corner/spec/values.csv build/trim_temperature/trim.$$corner.csv || exit 1; \
	done
	$(PYTHON) scripts/crossings_table.py build/trim_temperature/trim.*.csv --out doc/trim_temperature.csv \
	  --source "\`make trim-temperature\`, extracted stage 3"

# trimmed corner over 30 mismatch samples at every corner, cold and hot on the corner's own supply,
# too long for CI; the figures go to doc/trim_mismatch.csv, misses and failed runs included. Six
# runs at a time, because the target runs alone. The trim bench's other rows add their supply ends
# at each temperature (four runs a corner), which the table leaves out.
TRIM_MISMATCH_CORNERS := tt slow_cold fast_hot slow_bcs_hot fast_wcs_hot
TRIM_MISMATCH_SAMPLES := 30
TRIM_MISMATCH_JOBS := 6
trim-mismatch: setup build layout
	mkdir -p build/trim_mismatch
	for corner in $(TRIM_MISMATCH_CORNERS); do \
	  signoff sim $(CONFIG) trim -j $(TRIM_MISMATCH_JOBS) --samples $(TRIM_MISMATCH_SAMPLES) --corner $$corner \
	    --at temp=-40,125 --out build/trim_mismatch/$$corner > build/trim_mismatch/$$corner.log; \
	  echo "exit status $$?" >> build/trim_mismatch/$$corner.log; \
	done
	$(PYTHON) scripts/trim_mismatch_table.py $(TRIM_MISMATCH_CORNERS:%=build/trim_mismatch/%.log) \
	  --samples $(TRIM_MISMATCH_SAMPLES) --out doc/trim_mismatch.csv

# supply power at every corner and supply, for the datasheet; the row holds tt alone
power-corners: setup build layout
	mkdir -p build/power_corners
	signoff sim $(CONFIG) power -j 2 --samples 0 --corner $(MODEL_CORNERS) --at vdd=3.0,3.3,3.6 \
	  --out build/power_corners/run > build/power_corners/power.log; echo "exit status $$?" >> build/power_corners/power.log
	$(PYTHON) scripts/crossings_table.py build/power_corners/run/spec/values.csv --out doc/power.csv \
	  --source "\`make power-corners\`, extracted stage 3"

# hd3 with the inputs 100 mV below and above VCMI at every corner and supply and temperature end, of
# which CI runs the low side at 125 C and the high side at -40 C, both at 3.6 V; the figures go to
# doc/hd3_cm.csv, misses included. One run at a time, because each run keeps two ngspice
# processes busy.
HD3_CM_CORNERS := tt slow_cold fast_hot slow_bcs_hot fast_wcs_hot
hd3-cm: setup build layout
	mkdir -p build/hd3_cm
	for corner in $(HD3_CM_CORNERS); do \
	  signoff sim $(CONFIG) hd3_cm -j 1 --samples 0 --corner $$corner --at temp=-40,125 --at vdd=3.0,3.6 \
	    --out build/hd3_cm/$$corner > build/hd3_cm/$$corner.log; \
	  echo "exit status $$?" >> build/hd3_cm/$$corner.log; \
	  cp build/hd3_cm/$$corner/spec/values.csv build/hd3_cm/hd3_cm.$$corner.csv || exit 1; \
	done
	$(PYTHON) scripts/crossings_table.py build/hd3_cm/hd3_cm.*.csv --out doc/hd3_cm.csv \
	  --source "\`make hd3-cm\`, extracted stage 3"

# datasheet plots: the sixteen codes at tt from the poles bench, the noise density at
# tt, and the recorded tables of `make trim-temperature` and `make model-sweeps`
plots: setup layout
	signoff sim $(CONFIG) poles --corner tt --samples 0 --out build/plots/poles > build/plots_poles.log
	$(PYTHON) scripts/plot_ac.py build/plots/poles/spec/poles/tt doc/ac_codes.png \
	  --label "poles bench, tt, extracted stage 3, signoff sim signoff/jorf.toml poles --corner tt"
	$(PYTHON) scripts/plot_layout.py build/gds/jorf_stage3.gds doc/jorf_stage3_layout.png --cell jorf_stage3 \
	  --label "jorf_stage3, build/gds/jorf_stage3.gds from make layout"
	signoff sim $(CONFIG) noise --corner tt --samples 0 --out build/plots/noise > build/plots_noise.log
	$(PYTHON) scripts/plot_datasheet.py noise build/plots/noise/spec/noise/tt/noise/noise.txt doc/noise_density.png \
	  --label "noise bench, tt, extracted stage 3, signoff sim signoff/jorf.toml noise --corner tt"
	$(PYTHON) scripts/plot_datasheet.py temperature doc/trim_temperature.csv doc/corner_temperature.png \
	  --label "trim bench, code picked at 27 C and 3.3 V and held, extracted stage 3, make trim-temperature"
	$(PYTHON) scripts/plot_datasheet.py hd3 doc/model_sweeps.csv doc/sweeps.csv doc/hd3_model.png \
	  --label "model (lines) at each corner's picked code, make model-sweeps; transistors (x), make sweeps"

clean:
	rm -rf build spec
