PYTHON ?= python3
CONFIG := signoff/adc.toml
CORNER ?= tt

.PHONY: all loop test pytest signoff bench corners clean

all: loop

# LOOP AT TYPICAL
loop:
	signoff sim $(CONFIG) convert --corner $(CORNER)

# ONE BENCH WHILE DESIGNING
bench:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# TESTS AND SIGN-OFF
test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

clean:
	rm -rf build
