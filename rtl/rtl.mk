# Control logic image for Icarus and for d_cosim in ngspice

RTL_SOURCES := $(wildcard rtl/*.sv)

.PHONY: rtl
rtl: build/rtl/ctrl.vvp

build/rtl/ctrl.vvp: $(RTL_SOURCES)
	@mkdir -p $(dir $@)
	iverilog -g2012 -s ctrl -o $@ $(RTL_SOURCES)
