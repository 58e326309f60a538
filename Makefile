PYTHON ?= build/venv/bin/python
CONFIG := signoff/adc.toml
CORNER ?= tt

.PHONY: all loop test pytest signoff bench sndr-transistor clean

all: loop

# LOOP AT TYPICAL
loop:
	signoff sim $(CONFIG) convert --corner $(CORNER)

# ONE BENCH WHILE DESIGNING
bench:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# LOOP SPECTRUM ON TRANSISTORS, OUTSIDE CI
sndr-transistor: $(PYTHON)
	signoff sim sweeps/long.toml sndr --corner $(CORNER) --out build/sndr-$(CORNER)

# PYTHON ENVIRONMENT
build/venv/bin/python:
	python3 -m venv build/venv
	build/venv/bin/python -m pip install --quiet --disable-pip-version-check pytest numpy

# TESTS AND SIGN-OFF
test: pytest signoff

pytest: $(PYTHON)
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

clean:
	rm -rf build
