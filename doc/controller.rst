The test-mode controller
========================

In test mode the tester injects a known charge into the OTA inputs through
the two Ctest units of chopper_in and reads the output for each sign. The
controller (rtl/test_controller.sv, on sg13g2_stdcell) takes the tester's
commands on TDI and drives INJP and INJN, which switch the bottom plates of
the Ctest units between VTEST and VSS. It runs on the chopper clock CLK, and
TEN low holds it in reset. It is placed in the channel between the pins TEN,
TDI and TDO and chopper_in, and the channel's benches run its RTL in
ngspice's d_cosim (doc/channel.rst, Test mode).

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - CLK
     - in
     - chopper clock, 50 kHz
   * - TEN
     - in
     - 0 resets the controller at once, 1 runs it
   * - TDI
     - in
     - command frames, read at the rising edge of CLK
   * - TDO
     - out
     - 1 after an accepted frame, 0 after a bad one
   * - INJP
     - out
     - high: the Ctest unit on XP sits at VTEST
   * - INJN
     - out
     - high: the Ctest unit on XN sits at VTEST

Frames
------

A frame is eight bits, MSB first, one bit per CLK period. The tester changes
TDI at the falling edge of CLK and the controller reads it at the next rising
edge.

.. list-table::
   :header-rows: 1

   * - Bit
     - Contents
   * - 7
     - start bit, always 1
   * - 6:5
     - opcode: 0 idle, 1 plus, 2 minus, 3 step
   * - 4:1
     - argument k
   * - 0
     - parity, chosen so that all eight bits hold an even number of ones

So plus with k = 0 is 1 01 0000 0, and step with k = 3 is 1 11 0011 1.

Frames sit in fixed slots of eight periods. Once TEN rises, two rising edges
of CLK release the reset, and the third reads bit 7 of the first slot. The
tester should raise TEN at a falling edge, because a TEN edge close to a
rising edge may cost the release one more period. A slot of eight zeros is
an idle line and changes nothing. Any other slot is a frame, judged at the
rising edge that reads its parity bit:

- A frame with its start bit and even parity is accepted. The command takes
  effect at that edge and TDO goes high.
- A frame whose start bit is 0, or whose parity is odd, is ignored and TDO
  goes low. A frame sent one period late therefore fails on its missing
  start bit.
- TEN low resets the controller at once, so a frame cut by TEN is lost,
  TDO goes low and injection stops.

Injection
---------

For plus, INJP is high while CLK is high and INJN while CLK is low. Both
toggle at every edge of CLK, in step with the input chopper (PH1 follows CLK
high), so the charge that Ctest injects on XP looks like a positive DC input
of VTEST Ctest/Cin. Minus swaps the two outputs. Step starts with plus at the
edge that accepted the frame and changes sign every 2^k periods of CLK, from
one period (k = 0) to 32768 periods, about 0.66 s (k = 15). Idle holds both
outputs low, which is also the reset state. The argument only matters for
step.

Polarity is decided only at a rising edge of CLK. Each output is the XOR of
a register on the rising edge and one on the falling edge. At every edge that
edge's register is loaded so that the XOR gives the level wanted for the next
half period, and only one input of each XOR moves at an edge, so the outputs
do not glitch when the polarity turns. When TEN falls, the two registers of
an output clear independently, so the output can pulse for about a gate
delay as test mode ends.

TEN resets the two stages of a synchroniser at once and its release reaches
the rest of the logic through them, so every other register leaves reset at
one rising edge of CLK.

Implementation
--------------

``make controller-flow`` runs flow/controller_flow.sh, which takes the RTL
through the stock OpenROAD-flow-scripts flow for ihp-sg13g2 in
build/controller_flow, with flow/config.mk and flow/constraint.sdc. The flow
repairs timing at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty
corners, with 0.1 ns of hold margin. Then flow/timing.tcl times the routed
database at both corners with a derate of 0.95 early and 1.05 late on cells
and nets, and checks antennas.

CLK is constrained at 20 ns, not at its 20 us. A 20 us period would pass any
path, however broken, while 20 ns is an ordinary rate for these cells at the
slow corner, so positive setup slack there leaves three orders of magnitude
of margin at 50 kHz. Paths from the falling-edge registers to INJP and INJN
get half of that period. The constraints have TDI and TEN arriving 4 ns after
the rising edge and the outputs due 4 ns before it with 20 fF each, and
0.2 ns of clock uncertainty applies to setup and hold.

Note that the kit ships one OpenRCX rule set, so both corners are timed with
the same extracted parasitics.

The routed block has 227 cells, 39 of them flip-flops, which fill 41% of the
core on a die of 137 um by 137 um.

Verification
------------

``make controller-bench`` runs tests/controller/controller_tb.sv on the RTL
in Icarus. The testbench holds its own model of the controller, which reads
TDI and TEN at each rising edge as the tester drives them and derives the
step sign from the periods since the frame was accepted. A quarter period
after every edge of CLK it compares TDO, INJP and INJN with the model. A
monitor fails the run if INJP or INJN moves away from a clock edge (or from
TEN falling), or twice at one edge. The stimulus is directed frames (every
opcode, step with k = 0 to 4 and k = 15, bad parity, a missing start bit, a
late frame, TEN dropped mid-frame and at a random time) followed by 400 random
slots from a fixed seed.

``make controller-reset`` routes the controller again in
build/controller_reset, so that it shares nothing with the flow run, and
simulates the routed netlist (6_final.v) with the kit's sg13g2_stdcell
Verilog models in Icarus. TEN starts unknown, goes low, then high, and two
frames follow. Any X or Z on an output after TEN first falls counts. Icarus
ignores the models' specify blocks, so this is a zero-delay simulation.

The planted fault tests/faults/controller_parity_seven_bits.patch takes the
parity over the seven bits after the start bit.

Results of ``signoff run signoff/batchopexg.toml --only spec``, limited to
the controller's rows with ``--items``, on 2026-12-25, from the RTL and the
routed netlist as described above:

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Limit
     - Result
   * - logic_bench
     - controller_bench.failures
     - at most 0
     - 0
   * - logic_checks
     - controller_bench.checks
     - at least 100
     - 41649 (253 frames accepted, 92 refused)
   * - logic_reset
     - controller_reset.unknown_outputs
     - at most 0
     - 0
   * - flow_violations
     - controller_flow.violations
     - at most 0
     - 0 (routing and antennas)
   * - flow_setup
     - controller_flow.setup_slack_ns
     - at least 0 ns
     - 4.755 ns (slow), 5.360 ns at the fast corner
   * - flow_hold
     - controller_flow.hold_slack_ns
     - at least 0 ns
     - 0.085 ns (fast), 0.484 ns at the slow corner

With the planted fault applied to a copy of the project, the logic_bench row
read 23694 failures. The faults check of signoff, which plants it the same
way, was not run for this table, because its clean reference run takes every
row of the specification.

The test_mode bench checks the sign of the injection and TDO on the
transistors, with the RTL in d_cosim driving the kit's buffers. Its results
are in doc/channel.rst. Not checked yet: timing with delays in the netlist
simulation. The testbench also passed on the routed netlist in a zero-delay
run outside CI.
