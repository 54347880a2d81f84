PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/kursa.toml
ARRAY_CONFIG := signoff/kursa_array.toml

.PHONY: all deps pattern layout column test test-own signoff model-records plots plots-column plots-pedestal plots-settle clean

all: rtl pattern layout

-include rtl/rtl.mk
-include crossings/crossings.mk

# SET-UP
deps:
	@$(PYTHON) -c "import pytest" 2>/dev/null || $(PYTHON) -m pip install --quiet --no-cache-dir pytest
	@$(PYTHON) -c "import matplotlib" 2>/dev/null || $(PYTHON) -m pip install --quiet --no-cache-dir matplotlib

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

# MODEL RECORDS
# Too long for CI: the model bench at every corner, the model's transfer over 601 levels with
# each corner's parameters, and the logic bench over 10^5 triggers. doc/model_records.rst keeps
# the results.
RECORD_CORNERS := tt ss_cold ff_hot sf_cold fs_hot
RECORDS := build/records

.PRECIOUS: $(RECORDS)/model_%.log

model-records: $(RECORD_CORNERS:%=$(RECORDS)/linearity_%.log) $(RECORDS)/logic_long.log
	@grep -h "^model\|^row" $(RECORD_CORNERS:%=$(RECORDS)/model_%.log)
	@grep -H "inl_mv\|gain" $(RECORD_CORNERS:%=$(RECORDS)/linearity_%.log)
	@grep -H " = " $(RECORDS)/logic_long.log

# A row missed at a corner is part of the record; a run that gives no figure stops it.
$(RECORDS)/model_%.log: all
	@mkdir -p $(@D)
	$(SIGNOFF) sim $(CONFIG) model --corner $* --out $(RECORDS)/model_$* > $@ 2>&1 \
	  || grep -q "^row .*, missed" $@ || { cat $@; exit 1; }

$(RECORDS)/linearity_%.log: $(RECORDS)/model_%.log model/kursa_column.sv benches/model_linearity_tb.sv
	iverilog -g2012 -Pmodel_linearity_tb.PARAMETERS=\"$(abspath $(RECORDS)/model_$*/spec/model/$*/model_parameters.txt)\" \
	  -o $(RECORDS)/linearity_$*.vvp model/kursa_column.sv benches/model_linearity_tb.sv
	vvp -n $(RECORDS)/linearity_$*.vvp > $@

$(RECORDS)/logic_long.log: rtl/kursa_pointer.sv model/kursa_column.sv
	@mkdir -p $(@D)
	bash benches/logic.sh --long > $@

# DATASHEET PLOTS
# signoff sim exits 1 when a row is missed, as settling is at ss_cold; that exit is taken where
# the log names a missed row, and doc/plots.py rejects a missing or cut record.
PLOT_RUNS := build/plots

define plot_sim
	@mkdir -p $(PLOT_RUNS)
	$(SIGNOFF) sim -j 1 $(CONFIG) $(1) --out $(PLOT_RUNS)/$(2) > $(PLOT_RUNS)/$(2).log 2>&1 \
	  || grep -q "^row .*, missed" $(PLOT_RUNS)/$(2).log || { cat $(PLOT_RUNS)/$(2).log; false; }
endef

plots: deps plots-column plots-pedestal plots-settle
	$(PYTHON) doc/plots.py $(PLOT_RUNS) doc

plots-column: all
	$(call plot_sim,column --corner tt,column_tt)

# sample 2 of ff_hot is the whole run's worst; --samples 2 runs seeds 1 and 2
plots-pedestal: all
	$(call plot_sim,pedestal --corner ff_hot --samples 2,pedestal_ff_hot)

plots-settle: all
	$(call plot_sim,settle --corner ss_cold,settle_ss_cold)

clean:
	rm -rf build
