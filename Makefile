PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/kursa.toml
ARRAY_CONFIG := signoff/kursa_array.toml

.PHONY: all deps pattern layout column test test-own signoff clean

all: rtl pattern layout

-include rtl/rtl.mk
-include crossings/crossings.mk

# SET-UP
deps:
	@$(PYTHON) -c "import pytest" 2>/dev/null || $(PYTHON) -m pip install --quiet --no-cache-dir pytest

# GENERATED BENCH INPUTS
# Committed in tests/cases; signoff's rebuilt check compares them with a fresh copy.
pattern: build/pattern/column_pattern.inc

build/pattern/column_pattern.inc: benches/make_pattern.py
	$(PYTHON) benches/make_pattern.py build/pattern

# LAYOUT
# The array drawn by its script with the kit's PCells
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH

layout: build/layout/kursa_array.gds

build/layout/kursa_array.gds: layout/kursa_array.py
	klayout -zz -r layout/kursa_array.py

doc/kursa_array_layout.png: build/layout/kursa_array.gds layout/snapshot.py
	klayout -zz -r layout/snapshot.py

# MAIN JOB
column: all
	$(SIGNOFF) sim $(CONFIG) column --corner tt

# TESTS
# The project's own tests run beside the sign-off, which keeps the other cores busy.
test: deps all
	$(MAKE) --no-print-directory -j2 test-own signoff

test-own:
	$(PYTHON) -m pytest -q tests
	$(MAKE) test-rtl

# The drawn array's own configuration is short, so it runs first.
signoff:
	$(SIGNOFF) run $(ARRAY_CONFIG)
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build
