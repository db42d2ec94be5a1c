Sequencer flow
==============

The sequencer (``rtl/sequencer.sv``) is synthesised, placed and routed on sky130_fd_sc_hd by
the stock OpenROAD-flow-scripts of the kit (``$FLOW_HOME``, platform sky130hd). ``make flow``
runs the flow with the project's own configuration (``flow/config.mk``) and constraints
(``flow/sequencer.sdc``), and writes every result, report and log to ``build/flow``. Nothing is
written into ``$FLOW_HOME``. The d_cosim wrapper ``rtl/sequencer_cosim.v`` stays out of the flow.

After the flow, ``make flow`` times the routed netlist with its extracted parasitics in OpenSTA,
one Liberty corner a session, and estimates its power at the typical corner. ``make
flow-report`` reads the figures from the reports, and the bench ``flow`` in
``signoff/azurite.toml`` gives them to the rows flow_violations, setup_slack and hold_slack.
The flow runs once in CI, when that bench first calls ``make flow-report``, and is not part of
``make all``.

Flow settings
-------------

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Setting
     - Value
     - Reason
   * - CORNERS
     - slow fast
     - repair at both corners that the routed design is timed at
   * - SLOW_LIB_FILES
     - sky130_fd_sc_hd__ss_100C_1v60.lib
     - the kit's slowest view near ss_hot
   * - FAST_LIB_FILES
     - sky130_fd_sc_hd__ff_n40C_1v95.lib
     - the kit's fastest view near ff_cold
   * - SETUP_SLACK_MARGIN, HOLD_SLACK_MARGIN
     - 0.1 ns
     - margin over the routed parasitics
   * - ADDER_MAP_FILE
     - empty
     - the half-adder ripple of the platform made the decision path 0.13 ns longer
   * - SYNTH_HDL_FRONTEND
     - slang
     - SystemVerilog
   * - CORE_UTILIZATION, PLACE_DENSITY
     - 40 %, 0.60
     -
   * - NUM_CORES
     - 2
     -

Constraints
-----------

clk has a period of 8 ns (125 MHz) with 0.2 ns of setup and 0.05 ns of hold uncertainty. The
SDC sets the 5 % derate (early 0.95, late 1.05) that the routed timing uses, so the flow repairs
against it. Inputs are driven by sky130_fd_sc_hd__inv_2 and every output carries 10 fF.

.. list-table::
   :header-rows: 1
   :widths: 22 12 12 54

   * - Port
     - Max (ns)
     - Min (ns)
     - Reason
   * - dhi, dlo
     - 6.1
     - 0.5
     - ck leaves the sequencer 2.1 ns after the clk edge at the slow corner, and the comparators
       must decide within 4 ns of it. Their latches hold until the next strobe.
   * - enable, test_hold
     - 2.0
     - 0.0
     - registers of the chip's control logic on clk
   * - rst_n
     - 4.0 (max delay)
     - no hold check
     - asserted and released without regard to clk, so only the spread of its tree is bounded
   * - outputs
     - 2.0
     - 0.0
     - a quarter of the period for the switch drivers and the code's reader
   * - eq
     - 1.0
     - 0.0
     - launched by the falling edge, and must only land before the next set makes

Results
-------

All figures come from one ``make flow-report`` in an empty ``build/flow`` on the sequencer that
adds each decision into the sum a period after registering it (routed layout with the flow's
OpenRCX parasitics).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - Value
     - Corner
     - Row
   * - routing violations (detailed routing DRC and antenna nets)
     - 0
     -
     - flow_violations, met
   * - worst setup slack, 5 % derate
     - 0.751 ns
     - ss_100C_1v60
     - setup_slack, met
   * - worst hold slack, 5 % derate
     - 0.232 ns
     - ff_n40C_1v95
     - hold_slack, met
   * - sequencer power
     - 0.817 mW
     - tt_025C_1v80
     -

Synthesis gives 304 cells (3,084 um\ :sup:`2`). After placement, clock tree and repair the
design holds 350 standard cells and 99 tap cells in 3,876 um\ :sup:`2`, 53 % of a core of
7,370 um\ :sup:`2`, against the plan's 600 cells. Of the 350, 65 are registers, 16 build the
clock tree and 49 are repair buffers. An earlier ``make flow`` took 4 minutes 23 seconds of wall
time on two threads.

The sequencer's own testbench passes on the routed netlist with the kit's functional cell models
(``make flow-logic``, run on the earlier netlist: 27 conversions, 218,111 checks, no unknown
output).

Setup at the slow corner
------------------------

The worst setup path now launches eq on the falling edge (0.751 ns). The first routed sequencer
added each decision into the 12-bit redundancy sum in the comparators' own period. The decision
entered at the least significant bit and rippled through the carry, 3.36 ns from dhi to sum[10]
at the slow corner, where the period leaves 1.9 ns after the comparators' 4 ns, so setup missed
by 1.295 ns. The decision register now takes only the decode of dhi and dlo, and the sum adds
the registered decision in the next period. The code of the last decision is formed from the sum
and the registered decision together, so the code and valid keep their periods.

Power
-----

The routed netlist (``6_final.v``) is simulated in Icarus with the kit's functional cell models
for four whole frames of conversion with enable high (``flow/activity_tb.sv``). At every strobe
the comparators answer -1, 0 or +1 with equal odds from a seeded generator, 1 ns after ck rises.
OpenSTA reads the dump (read_vcd), which gives the activity of all 1,234 pins, and reports power
with the tt Liberty and the extracted parasitics at 125 MHz.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Group
     - Internal (mW)
     - Switching (mW)
     - Total (mW)
   * - Clock tree
     - 0.270
     - 0.135
     - 0.405
   * - Registers
     - 0.339
     - 0.025
     - 0.364
   * - Combinational
     - 0.020
     - 0.028
     - 0.048
   * - Total
     - 0.629
     - 0.187
     - 0.817

Leakage is below 2 nW. Every register is clocked in every period whatever the schedule, so the
clock tree and the registers make up 94 % of the total. The cells are zero-delay in
the simulation, so glitches are not counted. The figure is above the plan's 0.3 mW share for
logic. With the 0.73 mW frame average of the analog part at tt (power bench in the .ci/run of
commit ba0042d, which excludes the sequencer) the converter stays under its 2 mW limit.

Not run
-------

The flow's GDS (``6_final.gds``) has not been through the kit's DRC and LVS decks, and the
flow's own ``make lvs`` fails as installed. The parasitics come from the flow's single OpenRCX
corner, so the slow and fast timing uses nominal RC. The converter's whole-circuit benches still
run the RTL through d_cosim, not the routed netlist.
