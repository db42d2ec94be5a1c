# The model runs in Icarus (iverilog -g2012). Its blocks are event-driven real-number code with
# delays, real ports and file reads, which Icarus takes as written, and rtl/sequencer.sv compiles
# unchanged, as for make logic. Verilator would need --timing and a C++ build of every variant for
# a model whose runs take seconds.
MODEL_SOURCES := $(shell cat model/sources.f)

.PHONY: model

model: build/model/model.vvp

build/model/model.vvp: model/sources.f $(MODEL_SOURCES)
	mkdir -p build/model
	iverilog -g2012 -Wall -Wno-timescale -o $@ -c model/sources.f
