The channel logic
=================

The channel logic (rtl/channel_logic.sv, on sg13g2_stdcell) holds the two
digital blocks of a channel, which both run on the chopper clock CLK. The
reset sequencer (rtl/reset_sequencer.sv) releases the analog reset RST once
the channel is enabled and its bias is up. The test-mode controller
(rtl/test_controller.sv) takes the tester's commands on TDI and drives INJP
and INJN, which switch the bottom plates of the two Ctest units of
chopper_in between VTEST and VSS, so that the tester can inject a known
charge into the OTA inputs and read the output for each sign. The two blocks
share only CLK. The channel's benches run the RTL in ngspice's d_cosim
(doc/channel.rst, Test mode).

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - CLK
     - in
     - chopper clock, 50 kHz
   * - EN
     - in
     - 0 holds the channel in reset at once, 1 lets the sequencer release it
   * - BIASOK
     - in
     - from the bias cell, 0 holds the channel in reset at once (power-on
       reset)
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
   * - RST
     - out
     - high: the capacitor network and the clock generator are held in reset

Reset sequencer
---------------

RST is asserted at once, without CLK, while EN or BIASOK is low, so BIASOK
low after power-up is the power-on reset. When EN and BIASOK are both high,
their AND passes a two-stage synchroniser on the rising edge of CLK, and
PERIODS = 1 rising edge after the synchroniser's output goes high, RST falls
at the next falling edge. If EN & BIASOK rises between the rising edges k-1
and k, the release runs as follows.

.. list-table::
   :header-rows: 1

   * - Register
     - Goes high at
   * - stages[0], first synchroniser stage
     - rising edge k
   * - stages[1], second synchroniser stage
     - rising edge k+1
   * - stages[2] (done)
     - rising edge k+2
   * - running (RST = not running)
     - falling edge after k+2

RST thus falls 2.5 periods after edge k, 50 to 70 us after EN & BIASOK
rises. For example, with rising edges at 4.77 us and every 20 us after that
and BIASOK crossing VDD/2 at 5 us, edge k is at 24.77 us and RST falls at
74.77 us. The release comes at a falling edge, where the clock generator
ends phase 1 and starts phase 2 after its break-before-make gap. RST then
falls about 1 ns after the edge, and clock_gen, which ends its own reset
only while both phases are off, leaves reset in that gap, so the first
phase after reset is a whole phase 2 (doc/channel.rst).

Any low level of EN & BIASOK, however short, clears every register of the
sequencer at once and sets RST, and the release is counted again from the
next rising edge. A glitch on BIASOK and EN toggled while the channel runs
therefore both give a full reset and a new release.

Zero means reset in every register of the sequencer, because Verilator
starts every register at 0 in d_cosim and sees no edge at time 0, so an
asynchronous set would never fire there. The released state is therefore
the active-high register running, and RST is its inverse through one
inverter, so it cannot glitch. Note that the output bridge of d_cosim
starts low and follows the RTL only after d_cosim's 0.5 ns delay. A short
deck with VDD at 1.2 V from time 0 read RST low for the first 0.7 ns of the
transient and in its operating point.

Test mode
---------

In test mode the tester injects a known charge through the two Ctest units
and reads the output. TEN low holds the controller in reset. The controller
is placed in the channel between the pins TEN, TDI and TDO and chopper_in.

Frames
~~~~~~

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
~~~~~~~~~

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
of channel_logic through the stock OpenROAD-flow-scripts flow for ihp-sg13g2 in
build/controller_flow, with flow/config.mk and flow/constraint.sdc. The flow
repairs timing at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty
corners, with 0.1 ns of hold margin. Then flow/timing.tcl times the routed
database at both corners with a derate of 0.95 early and 1.05 late on cells
and nets, and checks antennas.

CLK is constrained at 20 ns, not at its 20 us. A 20 us period would pass any
path, however broken, while 20 ns is an ordinary rate for these cells at the
slow corner, so positive setup slack there leaves three orders of magnitude
of margin at 50 kHz. Paths from the falling-edge registers to INJP, INJN
and RST get half of that period. The constraints have TDI and TEN arriving 4 ns after
the rising edge and the outputs (RST included) due 4 ns before it with 20 fF
each, and 0.2 ns of clock uncertainty applies to setup and hold. EN and
BIASOK have no relation to CLK and reach only the asynchronous clears of the
sequencer, where only the first synchroniser stage has a 1 at its input as
they rise. Every path from them is therefore a false path.

Note that the kit ships one OpenRCX rule set, so both corners are timed with
the same extracted parasitics.

The routed block has 240 cells, 43 of them flip-flops, which fill 41% of the
core on a die of 141 um by 141 um. The sequencer adds four flip-flops, and
RST leaves running through one inverter and the output buffer.

Verification
------------

``make controller-bench`` runs tests/controller/controller_tb.sv on the RTL
of channel_logic in Icarus. The testbench holds its own models of both
blocks, which read the inputs as the tester and the bias cell drive them and
know nothing of the RTL's registers.

The controller model reads TDI and TEN at each rising edge and derives the
step sign from the periods since the frame was accepted. A monitor fails the
run if INJP or INJN moves away from a clock edge (or from TEN falling), or
twice at one edge. The stimulus is directed frames (every opcode, step with
k = 0 to 4 and k = 15, bad parity, a missing start bit, a late frame, TEN
dropped mid-frame and at a random time) followed by 400 random slots from a
fixed seed.

The sequencer model sets RST while EN or BIASOK is low and clears it at the
falling edge 2.5 periods after the first rising edge that sees both high. RST
is checked 1 ns after every fall of EN or BIASOK and 1 ns before and after
every release edge, and a monitor fails the run if RST rises at any other
time than a fall of EN & BIASOK or falls at any other time than the release
edge. The stimulus runs beside the controller's. EN and BIASOK start
unknown and go low, and EN rises before BIASOK. EN is then dropped and
raised again at each eighth of the period and about 50 ns from each clock
edge. Then come 100 ns BIASOK glitches while running, glitches
while the release is counted and in its last half period, EN toggled while
running and while BIASOK is low, and 300 random drops of EN, BIASOK or both
from a second fixed seed. Every change of EN or BIASOK comes an odd number
of ns after a rising edge, to avoid a race between the model and the RTL at
a clock edge or at a compare time.

Both models are compared with the outputs a quarter period after every edge
of CLK. The run fails as well unless releases came from every eighth of the
period and more than 100 releases and restarts were seen.

``make controller-reset`` routes channel_logic again in
build/controller_reset, so that it shares nothing with the flow run, and
simulates the routed netlist (6_final.v) with the kit's sg13g2_stdcell
Verilog models in Icarus. EN, BIASOK and TEN start unknown and go low.
BIASOK rises, then EN and TEN, and two frames follow. Any X or Z on one of
the four outputs after the inputs first fall counts. Icarus ignores the
models' specify blocks, so this is a zero-delay simulation.

There are two planted faults. tests/faults/controller_parity_seven_bits.patch
takes the parity over the seven bits after the start bit.
tests/controller/sequencer_rising_release.patch releases RST at the rising
edge, and tests/test_controller.py applies it to a copy of rtl/ and requires
the testbench to fail.

Results of ``make controller-bench``, ``make controller-flow`` and
``make controller-reset`` on the RTL and the routed netlist as described
above, against the limits of signoff/batchopexg.limits.toml (signoff itself
was not run on this version):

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
     - 56196 (253 frames accepted, 92 refused, 225 releases, 321 restarts)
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
     - 4.731 ns (slow), 5.349 ns at the fast corner
   * - flow_hold
     - controller_flow.hold_slack_ns
     - at least 0 ns
     - 0.083 ns (fast), 0.475 ns at the slow corner

With the parity fault applied to a copy of the project, the testbench read
23694 failures, and with the release at the rising edge 645. The faults
check of signoff was not run.

The test_mode bench checks the sign of the injection and TDO on the
transistors, with the RTL in d_cosim driving the kit's buffers. Its results
are in doc/channel.rst. Not checked yet: timing with delays in the netlist
simulation. The testbench also passed on the routed netlist in a zero-delay
run outside CI.
