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
