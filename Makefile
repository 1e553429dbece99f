# ==================================================================================================
# Makefile   Build, tests and sign-off of the Leawell filter
# ==================================================================================================

SIGNOFF ?= signoff
PYTHON  ?= python3

.PHONY: all test signoff unit tables budget clean

# ---- build ---------------------------------------------------------------------------------------

all: build/seq.so benches/testmode.sp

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

# ---- own tests -----------------------------------------------------------------------------------

test: all
	$(PYTHON) tests/run_tests.py
	bash benches/seq_tb.sh

# ---- sign-off ------------------------------------------------------------------------------------

signoff: all
	$(SIGNOFF) lock
	$(SIGNOFF) run signoff/leawell.toml

# ---- longer runs, outside CI ---------------------------------------------------------------------

unit:
	$(SIGNOFF) sim signoff/leawell.toml unit --corner tt

tables:
	$(MAKE) -C tables tables

budget:
	$(MAKE) -C tables budget

clean:
	rm -rf build
