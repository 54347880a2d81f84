PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/kursa.toml

.PHONY: all deps pattern column test test-own signoff clean

all: rtl pattern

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

signoff:
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build
