# The .vvp must come from the same Icarus release as the libvvp that
# ngspice loads for d_cosim, so the compiler is named by its full path.
RTL_IVERILOG ?= /usr/local/bin/iverilog
RTL_SOURCES := rtl/beat_counter.sv
RTL_BUILD ?= build/rtl
RTL_VVP := $(RTL_BUILD)/beat_counter.vvp

.PHONY: rtl
rtl: $(RTL_VVP)

$(RTL_VVP): $(RTL_SOURCES)
	@mkdir -p $(dir $@)
	$(RTL_IVERILOG) -g2012 -o $@ $(RTL_SOURCES)
