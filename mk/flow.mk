FLOW_WORK := build/flow
FLOW_RESULTS := $(FLOW_WORK)/results/sky130hd/sequencer/base
KIT_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
KIT_VERILOG := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
ORFS := $(MAKE) --no-print-directory -C $(FLOW_HOME) DESIGN_CONFIG=$(abspath flow/config.mk) WORK_HOME=$(abspath $(FLOW_WORK))
STA := FLOW_RESULTS=$(FLOW_RESULTS) FLOW_SDC=flow/sequencer.sdc sta -no_init -no_splash -exit

.PHONY: flow flow-report flow-logic

flow: $(FLOW_WORK)/timing_setup.rpt $(FLOW_WORK)/timing_hold.rpt $(FLOW_WORK)/power.rpt

flow-report: flow
	python3 flow/reports.py $(FLOW_WORK)

# the stock flow, from RTL to the routed and extracted design
$(FLOW_WORK)/routed.done: rtl/sequencer.sv flow/config.mk flow/sequencer.sdc mk/flow.mk
	@test -f "$(FLOW_HOME)/Makefile" || { echo "FLOW_HOME does not hold OpenROAD-flow-scripts"; exit 1; }
	rm -rf $(FLOW_WORK)
	mkdir -p $(FLOW_WORK)
	$(ORFS) finish > $(FLOW_WORK)/orfs.log 2>&1 || { tail -30 $(FLOW_WORK)/orfs.log; exit 1; }
	touch $@

# routed timing, one Liberty corner a session
$(FLOW_WORK)/timing_setup.rpt: $(FLOW_WORK)/routed.done flow/timing.tcl
	FLOW_CHECK=max FLOW_LIBERTY=$(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib $(STA) flow/timing.tcl > $@.log 2>&1 \
		|| { cat $@.log; exit 1; }
	mv $@.log $@

$(FLOW_WORK)/timing_hold.rpt: $(FLOW_WORK)/routed.done flow/timing.tcl
	FLOW_CHECK=min FLOW_LIBERTY=$(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib $(STA) flow/timing.tcl > $@.log 2>&1 \
		|| { cat $@.log; exit 1; }
	mv $@.log $@

# activity of four conversions in the routed netlist, then power at the typical corner
$(FLOW_WORK)/activity.vcd: $(FLOW_WORK)/routed.done flow/activity_tb.sv
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#0.1 -o $(FLOW_WORK)/activity.vvp \
		flow/activity_tb.sv $(FLOW_RESULTS)/6_final.v $(KIT_VERILOG)/primitives.v $(KIT_VERILOG)/sky130_fd_sc_hd.v \
		> $(FLOW_WORK)/activity.log 2>&1 || { tail -20 $(FLOW_WORK)/activity.log; exit 1; }
	cd $(FLOW_WORK) && vvp -n activity.vvp >> activity.log 2>&1 || { tail -20 activity.log; exit 1; }

$(FLOW_WORK)/power.rpt: $(FLOW_WORK)/activity.vcd flow/power.tcl
	FLOW_VCD=$< FLOW_LIBERTY=$(KIT_LIB)/sky130_fd_sc_hd__tt_025C_1v80.lib $(STA) flow/power.tcl > $@.log 2>&1 \
		|| { cat $@.log; exit 1; }
	mv $@.log $@

# the sequencer's own testbench on the routed netlist, with the kit's functional cell models
flow-logic: $(FLOW_WORK)/routed.done
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#0.1 -o $(FLOW_WORK)/sequencer_tb.vvp \
		tests/sequencer_tb.sv $(FLOW_RESULTS)/6_final.v $(KIT_VERILOG)/primitives.v $(KIT_VERILOG)/sky130_fd_sc_hd.v
	set -o pipefail; cd $(FLOW_WORK) && vvp -n sequencer_tb.vvp | tee sequencer_tb.log
