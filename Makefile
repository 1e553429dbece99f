# ==================================================================================================
# Makefile   Build, tests and sign-off of the Leawell filter
# ==================================================================================================

SIGNOFF ?= signoff
PYTHON  ?= python3

.PHONY: setup all test signoff unit crossings tables budget model-thd model-noise model-offset figures spread clean

# ---- setup ---------------------------------------------------------------------------------------
# signoff, ngspice with the IHP kit, Icarus Verilog, Verilator and KLayout come with the machine.
# The rest is installed here, for a fresh machine and an empty HOME.

setup:
	if command -v apt-get > /dev/null && [ "$$(id -u)" = 0 ]; then \
	    DEBIAN_FRONTEND=noninteractive apt-get install -y --no-install-recommends make rsync g++ > /dev/null; \
	fi
	$(PYTHON) -m pip install --quiet --disable-pip-version-check "numpy>=1.24" "gdstk>=0.9" "matplotlib>=3.7"
	for tool in $(SIGNOFF) ngspice iverilog vvp verilator g++ klayout yosys openroad $(PYTHON); do \
	    command -v $$tool > /dev/null || { echo "setup: $$tool not found" >&2; exit 1; }; \
	done

# ---- build ---------------------------------------------------------------------------------------

all: build/seq.so benches/testmode.sp build/gds/gm_core.gds

# vlnggen takes the library's name from a file ending in .v and writes it in the working folder.
# It can quit without an error status, so the library is checked afterwards.
build/seq.v: rtl/seq.sv
	mkdir -p build
	cp $< $@

build/seq.so: build/seq.v
	rm -rf build/seq.so build/seq_obj_dir
	cd build && ngspice -- vlnggen -sv seq.v > seq_vlnggen.log 2>&1 || { cat seq_vlnggen.log; exit 1; }
	test -f $@ || { cat build/seq_vlnggen.log; exit 1; }

benches/testmode.sp: benches/make_testmode.py
	$(PYTHON) benches/make_testmode.py

build/gds/gm_core.gds: layout/gm_core.py
	$(PYTHON) layout/gm_core.py $@

# ---- own tests -----------------------------------------------------------------------------------

test: all
	$(PYTHON) tests/run_tests.py
	bash benches/seq_tb.sh

# ---- sign-off ------------------------------------------------------------------------------------

signoff: all
	$(SIGNOFF) lock
	status=0; for config in signoff/leawell.toml signoff/gm_core.toml; do \
	    $(SIGNOFF) run $$config || status=1; \
	done; exit $$status

# ---- longer runs, outside CI ---------------------------------------------------------------------

unit:
	$(SIGNOFF) sim signoff/leawell.toml unit --corner tt

# Each block's shortest bench at the crossing corners. The figures are kept even when a run fails.
CROSSING_CORNERS ?= slow_hot,slow_high,fast_low,fast_low_cold,slow_bcs,fast_wcs
CROSSING_BENCHES ?= unit ac icmr cmfb_loop buffer_loop bus vcm

crossings:
	mkdir -p build/crossings
	$(SIGNOFF) sim flow/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) \
	    --out build/crossings/runs -j 2 > build/crossings/figures.txt 2>&1; \
	status=$$?; cat build/crossings/figures.txt; \
	cp build/crossings/runs/spec/values.csv build/crossings/runs/spec/table.md build/crossings/; \
	exit $$status

# The cutoff's spread split into its terms: process, passives, supply and temperature, each moved
# alone from the typical point, then the locked corners at the range's ends.
SPREAD_CORNERS ?= tt,slow,fast,slow_bcs,fast_wcs

spread:
	mkdir -p build/spread
	$(SIGNOFF) sim flow/spread.toml ac --corner tt,ss_mid,ff_mid,tt_bcs,tt_wcs --at vdd=1.0 --at temp=27 \
	    --out build/spread/terms -j 2 > build/spread/figures.txt 2>&1
	$(SIGNOFF) sim flow/spread.toml ac --corner tt --at vdd=0.9,1.1 --at temp=27 \
	    --out build/spread/supply -j 2 >> build/spread/figures.txt 2>&1
	$(SIGNOFF) sim flow/spread.toml ac --corner tt --at vdd=1.0 --at temp=0,70 \
	    --out build/spread/temperature -j 2 >> build/spread/figures.txt 2>&1
	$(SIGNOFF) sim signoff/leawell.toml ac --corner $(SPREAD_CORNERS) \
	    --out build/spread/range -j 2 >> build/spread/figures.txt 2>&1; \
	status=$$?; grep -h "^ac " build/spread/figures.txt; exit $$status

# Records from the Python model at tt, written into build/model/ with the run that made them.
model-thd:
	mkdir -p build/model
	$(SIGNOFF) sim flow/model.toml model_thd --corner tt --out build/model/runs/thd
	cat build/model/thd.csv

model-noise:
	mkdir -p build/model
	$(SIGNOFF) sim flow/model.toml model_noise --corner tt --out build/model/runs/noise
	cat build/model/noise.csv build/model/noise_classes.csv

MODEL_SAMPLES ?= 20

model-offset:
	mkdir -p build/model
	rm -rf build/model/offset
	$(SIGNOFF) sim flow/model.toml model_offset --corner tt --samples $(MODEL_SAMPLES) --out build/model/runs/offset -j 2
	$(PYTHON) benches/model.py offset-summary --out build/model --samples $(MODEL_SAMPLES)

tables:
	$(MAKE) -C tables tables

budget:
	$(MAKE) -C tables budget

# The datasheet's tables and curves, from the last whole sign-off (make signoff) and the model's
# records (make model-thd model-noise model-offset). FIGURE_RUN and FIGURE_RECORDS name those runs
# in the captions.
FIGURE_RUN     ?= the last make signoff run
FIGURE_RECORDS ?= the last make model-thd, model-noise and model-offset runs
figures:
	$(PYTHON) doc/make_figures.py --name "$(FIGURE_RUN)" --records "$(FIGURE_RECORDS)"

doc/plots/gm_core.png: layout/plot_gm_core.py build/gds/gm_core.gds
	klayout -zz -r layout/plot_gm_core.py -rd gds=build/gds/gm_core.gds -rd png=$@

clean:
	rm -rf build
