VLNGGEN := /usr/local/share/ngspice/scripts/vlnggen
SEQUENCER_SOURCES := rtl/sequencer.sv rtl/sequencer_cosim.v

.PHONY: logic

sequencer: build/sequencer/sequencer.so

# vlnggen names its output after the first .v file and exits 0 on failure,
# so the library's presence and the output order are checked here
build/sequencer/sequencer.so: $(SEQUENCER_SOURCES) mk/sequencer.mk
	rm -rf build/sequencer
	mkdir -p build/sequencer
	cd build/sequencer && ngspice $(VLNGGEN) $(abspath $(SEQUENCER_SOURCES)) < /dev/null > vlnggen.log 2>&1
	@test -s build/sequencer/sequencer_cosim.so || { tail -20 build/sequencer/vlnggen.log; echo "vlnggen built no library"; exit 1; }
	@printf 'VL_DATA(8,inputs,5,0)\n' > build/sequencer/inputs.expected
	@printf 'VL_DATA(16,result,10,0)\nVL_DATA(,controls,23,0)\n' > build/sequencer/outputs.expected
	@grep VL_DATA build/sequencer/sequencer_cosim_obj_dir/inputs.h | diff build/sequencer/inputs.expected - \
		|| { echo "d_cosim input order changed"; exit 1; }
	@grep VL_DATA build/sequencer/sequencer_cosim_obj_dir/outputs.h | diff build/sequencer/outputs.expected - \
		|| { echo "d_cosim output order changed, fix spice/sequencer_io.spice"; exit 1; }
	mv build/sequencer/sequencer_cosim.so $@

logic: build/sequencer_tb/sequencer_tb.vvp
	set -o pipefail; cd build/sequencer_tb && vvp -n sequencer_tb.vvp | tee sequencer_tb.log

build/sequencer_tb/sequencer_tb.vvp: rtl/sequencer.sv tests/sequencer_tb.sv
	mkdir -p build/sequencer_tb
	iverilog -g2012 -Wall -Wno-timescale -o $@ rtl/sequencer.sv tests/sequencer_tb.sv
