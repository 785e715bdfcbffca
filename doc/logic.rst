range_ctrl verification
=======================

range_ctrl is checked three ways besides its kit-cell block bench (logic_cells): a self-checking testbench
around a reference model of its sequence, a reset test, both in Icarus on the RTL and on the gate-level netlist
of ``make build``, and the kit's stock OpenROAD flow. The command benches ``logic`` and ``flow`` of the
sign-off configuration run them and print the figures of the locked rows.

Reference model
---------------

benches/logic/range_ctrl_model.sv describes the sequence of the architecture (Operation) step by step rather
than as registers. CLK edges are counted from the rising edge at which the two-stage reset synchroniser lets
go. RANGE is seen through a two-stage synchroniser, so a decision at a rising edge uses RANGE as sampled two
rising edges earlier.

.. list-table::
   :header-rows: 1

   * - Step
     - Expected outputs
   * - reset
     - ck low, en_main low, en_full low, pre high
   * - release
     - ck follows CLK from the next falling edge
   * - well pump alone
     - 16 ck periods, then en_main rises with the 17th rising edge
   * - 1 : 10 segments
     - 16 more periods, then pre falls and en_full rises with the 33rd rising edge
   * - fast start
     - en_full held high for 5 periods whatever RANGE says
   * - running
     - at full rate, en_full follows RANGE at every rising edge
   * - full to divided
     - on a falling edge with en_full and RANGE both low, ck stays low and the divided clock rises 5 CLK
       periods after the rising edge at which en_full fell, then toggles every 5 periods
   * - divided to full
     - on a falling edge while the divided clock is low and RANGE is high, ck follows CLK again, and en_full
       rises with its first rising edge

Testbench
---------

benches/logic/range_ctrl_tb.sv drives range_ctrl and the model with the same CLK (50 ns), rst_n and RANGE and
counts a failure for each of these:

- an output that differs from the model in the middle of a CLK half period;
- an output that moves other than on a CLK edge or the fall of rst_n;
- a ck pulse shorter than a CLK half period, unless the reset cut it short.

The stimulus has two start-ups (RANGE high and low) and then sweeps the RANGE changes. Divided to full is
started 2 ns before and 2 ns after every CLK edge of a divided period. Full to divided is started on both sides
of a CLK edge and reversed at every CLK edge of the next 20 periods, which hold the whole first divided period. Short RANGE pulses of one
to eight half periods start at every CLK edge of a divided period. Then 400 RANGE changes and eight resets
follow at instants drawn with a fixed seed. No input changes within 2 ps of a CLK edge, where the order of
events in a zero-delay simulation would decide the result. The bench fails on fewer than 100 rate changes in
either direction.

Reset test
----------

benches/logic/range_ctrl_reset_tb.sv starts with every input unknown and every register in its power-up state
(unknown in the kit's flip-flop primitive and in the RTL), clocks the design four times with rst_n and RANGE
unknown, asserts rst_n while CLK is unknown, and then runs 120 CLK periods with a start-up and both RANGE
changes. Every output is sampled on each change and in the middle of every CLK half period from 1 ns after the
reset asserts, and unknown_outputs counts the outputs that were ever x or z.

OpenROAD flow
-------------

``make flow`` runs the stock flow of OpenROAD-flow-scripts on the platform ihp-sg13g2 through routing in
build/flow, with the settings in flow/ (config.mk, constraint.sdc and the track and global-routing adjustments
of the kit). The flow repairs at the slow (ss, 1.08 V, 125 C) and fast (ff, 1.32 V, -40 C) kit Liberty. The
constraints are a 50 ns clock on clk, 10 ns of input and output delay, 1 ns input transitions, the estimated
output loads of the logic_cells bench and a derate of 5 % both ways. flow/report.tcl then extracts the routed
wires with OpenRCX and reports the worst setup slack at the slow corner, the worst hold slack at the fast corner
and the antenna violations. The detailed router's DRC count is read from its metrics file.

Note that the flow synthesises range_ctrl itself, so the routed netlist is not the one that the benches
simulate (flow/synth.tcl), although both come from the same RTL.

Planted fault
-------------

tests/faults/clock_select_mid_phase.patch lets the clock select move on any falling CLK edge rather than only
while the divided clock is low. The testbench fails it on both views (2874 failures each).

Results
-------

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Run
   * - failures
     - 0 (RTL 0, gates 0, in 122,068 comparisons each)
     - logic command bench, RTL and gate-level netlist
   * - unknown_outputs
     - 0 (RTL 0, gates 0)
     - logic command bench, reset test
   * - setup_slack_ns
     - 12.10 ns
     - flow command bench, slow corner, routed and extracted
   * - hold_slack_ns
     - 0.091 ns
     - flow command bench, fast corner, routed and extracted
   * - violations
     - 0 (routing DRC 0, antenna 0)
     - flow command bench

The flow took 50 to 85 CPU seconds on two cores. Its wall time was 49 s on a quiet machine and 578 to 622 s
beside a loaded sign-off run. The worst setup path ends at the ck output against its 10 ns output delay, launched by the
clock select on the falling CLK edge. The worst hold path is the removal check of the synchronised reset,
which the flow pads with delay cells.
