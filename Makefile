VENV := build/venv/bin/python
PYTHON ?= $(VENV)
CONFIG := signoff/adc.toml
CORNER ?= tt
PYTHON_EXE ?= python3
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CELLS_V := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog

.PHONY: all loop test pytest signoff bench model layout extracted cosim crossed sndr-transistor sndr-reltol testmode-corners clean

all: loop

# LOOP AT TYPICAL
loop: extracted
	signoff sim $(CONFIG) convert --corner $(CORNER)

# ONE BENCH WHILE DESIGNING
bench: extracted cosim
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# LOOP MODEL AT ONE CORNER
model: $(VENV) extracted
	signoff sim $(CONFIG) model --corner $(CORNER) --out build/model-$(CORNER)

# CROSSED CORNERS, OUTSIDE CI
crossed: extracted
	signoff run sweeps/crossed.toml

# LOOP SPECTRUM ON TRANSISTORS, OUTSIDE CI
sndr-transistor: $(VENV) extracted
	signoff sim sweeps/long.toml sndr --corner $(CORNER) --out build/sndr-$(CORNER)

# THE SAME SPECTRUM AT RELTOL=3E-5, OUTSIDE CI
# The configuration is sweeps/long.toml with the tolerance tightened, written
# into build/ for the run.
sndr-reltol: $(VENV) extracted
	sed -e 's/reltol=1e-4/reltol=3e-5/' -e 's/^minutes = 300/minutes = 600/' sweeps/long.toml > build/long_3e5.toml
	signoff sim build/long_3e5.toml sndr --corner $(CORNER) --out build/sndr-$(CORNER)-3e5

# TEST MODE AT SS_COLD AND FF_HOT, OUTSIDE CI
testmode-corners: extracted
	signoff sim sweeps/long.toml supply_test --corner ss_cold,ff_hot --out build/testmode-corners

# PYTHON ENVIRONMENT
$(VENV):
	python3 -m venv build/venv
	build/venv/bin/python -m pip install --quiet --disable-pip-version-check pytest numpy

# DRAWN CORE
# Magic writes rppd without EXTBlock, so the script adds it to the GDS.
layout: build/gds/core.gds

build/gds/core.gds: layout/core.tcl layout/extblock.py
	mkdir -p build/gds
	rm -f $@
	CORE_GDS=$@ magic -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl </dev/null
	$(PYTHON_EXE) layout/extblock.py $@

# MERGED EXTRACTION
# The loop benches simulate the extracted core with its parallel fingers
# merged and its shorted dummies dropped, because every instance costs time.
# The drawn core's own configuration judges Magic's netlist, and its planted
# layout fault builds with `make layout` alone, since the extraction stops at
# a mismatch.
extracted: build/extracted/core_merged.spice

build/extracted/core_merged.spice: build/gds/core.gds layout/merge_extracted.py
	signoff extract signoff/core.toml core
	python3 layout/merge_extracted.py build/extracted/core.spice $@

# TEST LOGIC FOR D_COSIM
# Verilator takes the kit's clock gate with its cell model. vlnggen exits 0
# even when Verilator fails and names the library after its first .v source,
# so the rename is the check that the build worked.
cosim: build/cosim/fadc_test.so

build/cosim/fadc_test.so: rtl/fadc_test.sv
	rm -rf build/cosim
	mkdir -p build/cosim
	cd build/cosim && ngspice -b vlnggen -- --build-jobs 1 -Wno-SPECIFYIGN --top-module fadc_test \
		$(CELLS_V)/sg13g2_stdcell.v $(CELLS_V)/sg13g2_udp.v $(CURDIR)/rtl/fadc_test.sv >vlnggen.log 2>&1
	mv build/cosim/sg13g2_stdcell.so $@ || { cat build/cosim/vlnggen.log >&2; exit 1; }

# TESTS AND SIGN-OFF
test: pytest signoff

pytest: $(VENV)
	$(PYTHON) -m pytest -q tests

signoff: layout extracted cosim
	signoff run signoff/core.toml
	signoff run $(CONFIG)

clean:
	rm -rf build
