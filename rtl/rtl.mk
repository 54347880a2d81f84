RTL_BUILD   := build/rtl
RTL_SOURCES := rtl/kursa_pointer.sv
IVLNG_LIB   := $(firstword $(wildcard /usr/local/lib/ngspice/ivlng.so /usr/lib/ngspice/ivlng.so /usr/lib/x86_64-linux-gnu/ngspice/ivlng.so))

.PHONY: rtl test-rtl synth-rtl

# D_COSIM LINK
rtl: $(RTL_BUILD)/kursa_pointer.vvp $(RTL_BUILD)/kursa_pointer_cosim.inc
	@test -n "$(IVLNG_LIB)" || { echo "ivlng.so not found in the ngspice library folders"; exit 1; }
	@echo "ivlng library: $(IVLNG_LIB)"
	@echo "logic model:   $(RTL_BUILD)/kursa_pointer_cosim.inc"

$(RTL_BUILD)/kursa_pointer.vvp: rtl/kursa_pointer_cosim.sv $(RTL_SOURCES)
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

# vvp opens the compiled design by the path given here, relative to the
# folder that ngspice runs in, so the path is made absolute at build time.
$(RTL_BUILD)/kursa_pointer_cosim.inc: $(RTL_BUILD)/kursa_pointer.vvp rtl/rtl.mk
	@mkdir -p $(@D)
	printf '%s\n' \
	  '.model kursa_pointer_logic d_cosim simulation="ivlng" sim_args=["$(abspath $<)"] delay=10p' \
	  '.model kursa_logic_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p' \
	  '.model kursa_logic_out dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=0.2n t_fall=0.2n' \
	  > $@

# TESTS
test-rtl:
	bash tests/rtl/run.sh

# SYNTHESIS
synth-rtl:
	@mkdir -p $(RTL_BUILD)
	yosys -q -l $(RTL_BUILD)/synth.log -p "read_slang $(RTL_SOURCES); synth -top kursa_pointer; \
	  check -assert; select -assert-none t:\$$dlatch t:\$$adlatch t:\$$dlatchsr t:\$$_DLATCH_* t:\$$_DLATCHSR_*; \
	  tee -o $(RTL_BUILD)/synth_stat.txt stat; write_verilog -noattr $(RTL_BUILD)/kursa_pointer_synth.v"
	@grep -E "^ +[0-9]+ +cells$$" $(RTL_BUILD)/synth_stat.txt | awk '{print "cells = " $$1}'
	@echo "latches = 0"
