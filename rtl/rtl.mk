# Fractional path RTL: the Icarus image that d_cosim loads

RTL_SOURCES := $(wildcard rtl/*.sv)
COSIM_VVP := build/rtl/frac_cosim.vvp

.PHONY: rtl rtl-synth

rtl: $(COSIM_VVP)

$(COSIM_VVP): rtl/cosim/frac_cosim.sv $(RTL_SOURCES)
	@mkdir -p $(@D)
	iverilog -g2012 -s frac_cosim -o $@ $^

rtl-synth: $(RTL_SOURCES)
	@mkdir -p build/rtl
	yosys -q -l build/rtl/synth.log -p "read_slang $(RTL_SOURCES); synth -top tileclock_frac; stat" > /dev/null
	@grep -E "^ +[0-9]+ +cells$$" build/rtl/synth.log | tail -n 1

# The logic on sg13g2_stdcell at typical, 1.20 V: its cell count, and no latch
LIBERTY := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
LOGIC_SYNTH_LOG ?= build/rtl/logic_synth.log
LOGIC_TOP ?= tileclock_ctrl
LOGIC_SOURCES ?= $(RTL_SOURCES)

.PHONY: logic-synth

logic-synth: $(LOGIC_SOURCES)
	@mkdir -p $(dir $(LOGIC_SYNTH_LOG))
	yosys -q -l $(LOGIC_SYNTH_LOG) -p "read_slang $(LOGIC_SOURCES); synth -top $(LOGIC_TOP) -flatten; \
		dfflibmap -liberty $(LIBERTY); abc -liberty $(LIBERTY); opt_clean; stat -liberty $(LIBERTY)" > /dev/null
	@! grep -qE "Latch inferred|found logic loop" $(LOGIC_SYNTH_LOG) && ! awk '/Printing statistics/ {n++} n == 2' $(LOGIC_SYNTH_LOG) \
		| grep -qiE 'sg13g2_s?dl|[$$]_?dlatch|[$$]_sr_' \
		|| { echo "logic-synth: latch or logic loop in $(LOGIC_TOP), see $(LOGIC_SYNTH_LOG)"; exit 1; }
	@awk '/Printing statistics/ {n++} n == 2 && /cells$$/ {print "$(LOGIC_TOP):", $$1, "cells on sg13g2_stdcell"}' $(LOGIC_SYNTH_LOG)
