RTL_BUILD := build/rtl

.PHONY: rtl
rtl: $(RTL_BUILD)/fc_counter_cosim.vvp

# the wrapper goes first, so its timescale covers the counter too
$(RTL_BUILD)/fc_counter_cosim.vvp: rtl/fc_counter_cosim.sv rtl/fc_counter.sv
	mkdir -p $(@D)
	iverilog -g2012 -Wall -Wno-timescale -s fc_counter_cosim -o $@ $^
