Design notes
============

Failures met while building the first channel, each with its cause and the fix.
Every circuit figure is from the schematic at the corner named. Figures of one
block come from characterisation decks run beside the project while designing,
which are not kept in it; figures of the whole channel come from
``signoff sim`` or ``signoff run`` on signoff/batchopexg.toml on 2026-12-25.

Build and simulation
--------------------

Netlists with every device missing
   The shell environment carried another kit's name in PDK, which the
   Makefile took over its own default, so xschem loaded that kit's rc file and
   wrote "IS MISSING" for every device. The Makefile now pins the kit with
   ``override`` and refuses any netlist that holds "IS MISSING".

Operating point of the whole channel
   With clock_gen's flip-flops in the circuit the DC operating point failed
   after gmin and source stepping. Every transient bench now starts from a
   10 us supply ramp with ``uic``, as the chip itself does, and the bias
   current ramps with the supply.

Timestep too small at the input node
   The transient stopped with "trouble with node inp" in three situations:
   at a phase edge now and then (3 of 60 mismatch runs), while the electrode
   sources sat above a supply that was still ramping, and when RST fell over
   a microsecond with both input phases on. The fixes, in that order:
   ``rshunt=1e13`` (1e13 Ohm from every node to ground, 0.06 pA at VOCM,
   under 1% of a pseudo-resistor's current) with ``itl4=100``; an electrode
   common mode that ramps with the supply, as it does when the body is biased
   from the chip; a Schmitt trigger that snaps RST down. With a 500 ns
   maximum step the release still stopped the run at ff_cold, so every
   transient keeps a 50 ns maximum step. One CMRR mismatch sample still
   stopped at 65 us, and ``trtol=1`` in the cmrr bench (tighter truncation
   error control) carried it through, at 110.5 dB, the same to 0.03 dB under
   two other settings. The benches also load each input with its pad
   (0.5 pF), and the phase edges are 0.6 to 0.9 ns.

Operating point beside the one the chip reaches
   With the split pseudo-resistors, .op with RST low found a state with PRB
   at 0.78 V, above VCM, and XP 220 mV below VOCM, which the chip never
   reaches from reset. The stb and noise benches now give .nodeset values
   near the reset state (VOCM on the OTA nodes, VOCM - 0.2 V on PRB and the
   coupled gates), and .op lands on XP within 16 mV of VCM at every corner.
   In 18 of 20 mismatch samples .op still failed after gmin and source
   stepping and fell back to a transient operating point far from VOCM.
   ``itl1=1000`` brought that down to 12 of 20 (worst 528.8 mV). The coupled
   gates of the split pseudo-resistors have no firm DC level, set only by
   leakers against gate leakage, so the cause may be in the circuit and not
   only in the solver. This is still open.

Loop-polarity check fooled by the pseudo-resistors
   The phase margin code refused the OTA loop as positive because its phase
   read -96 degrees where |T| peaks. Below about 1 kHz the feedback path is
   the pseudo-resistor into the capacitive input, which gives -90 degrees.
   The check now takes a loop as negative when the phase at the peak lies
   between -135 and +45 degrees.

A run that stopped early still gave a figure
   The post-processing took "the last ten periods" of whatever the run wrote,
   so a run that died at 345 us read as a gain. Each bench now states its run
   length and the figures are taken from windows that end there.

OTA and CMFB
------------

Low DC gain
   The first folded cascode reached only 57 to 59 dB, because the short input
   devices and a short PMOS cascode loaded the folding nodes. Input cascodes
   whose gate rides on the tail node, L = 3 um folding sources, L = 1.5 um PMOS
   cascodes and gain-boosted NMOS cascodes brought it to 72 to 79 dB.

Output common mode off by 75 mV
   A diode-loaded CMFB amplifier could not absorb 1 to 3 uA of imbalance
   between sources and sinks within a 20 MHz crossing. A mirror load makes CMC
   a high-impedance node, and 30 kOhm with 3 pF to VDD integrates the error
   out while keeping the phase margin at 60 degrees or more.

Start-up deadlock at ss_cold
   VBPC waited on BN and BN waited on a mirror cascoded by VBPC, so nothing
   started and BIASOK read high falsely. The mirror feeding BN has no cascode,
   and the BIASOK share now passes through a VBPC cascode.

Pseudo-resistor bias spread
   The first PRB sink, a stack of narrow devices fed from a wide diode, gave
   0.5 to 2.8 GOhm over the corners because the two widths have different
   thresholds in weak inversion. The diode and the stack are now the same
   0.5 um x 4 um cell.

Chopper switches and clock generator
------------------------------------

Switch resistance at ss_cold
   At ss_cold the transmission gates sit near threshold at mid-supply. 8 um
   devices gave 6.3 kOhm; 40 um devices (8 fingers) give 1.72 kOhm. The
   output chopper went from 4 um to 8 um for 9.4 kOhm, 3% of the low-pass
   resistor.

Counter race in clock_gen
   The first reset counter used transmission-gate flip-flops clocked by an
   inverter pair, and one edge could advance two stages during the clock
   skew. Its successor, six set-only NAND latches, counted 1.25 periods at
   ss_cold instead of 2 to 4.

clock_gen too slow to simulate
   The first clock_gen had 188 devices, with an rppd and cap_cmim delay line
   in each non-overlap path, and the whole channel took about 4 minutes for
   0.6 ms. The second one has 80 devices: the gap comes from one
   current-starved inverter loaded by MOS gate capacitors, and the channel
   now runs 0.6 ms in about 100 s at tt.

Reset counter that never counted
   A two-bit counter of master-slave flip-flops on the non-overlapping phases
   replaced the latches. In 2 of 20 mismatch samples at tt it never left zero,
   so RST stayed high until 580 us and the CMRR run read 48 dB. Traced inside,
   a latch flipped within one 5 ns time step while its keeper was closed: the
   slave's charge wrote back into the master, and elsewhere the solver jumped
   between the two stable states of a latch across a phase edge. Driving the
   slave from a buffer outside the master loop cured the first but not the
   second. The counter is gone. RST now falls when a MIM capacitor (2.4 pF),
   charged through a stack of 16 long PMOS once EN and BIASOK are high,
   crosses the upper threshold of a Schmitt trigger, about 40 us after BIASOK
   at tt. Only the trigger has two states, and it snaps once. RST no longer
   falls at a CLK edge, so the first chopping half period after reset may be
   a short one.

Capacitor network and low-pass
------------------------------

Reset switch too weak at ss_cold
   A 0.3 um reset switch had 7.8 MOhm at ss_cold, where body effect leaves
   about 0.1 V of overdrive, so the input common mode relaxed with a 38 us time
   constant. It is 2 um wide now, traded against its gate leakage (0.85 pA at
   ff_cold).

Pseudo-resistor collapse at full swing
   With its gate fixed at PRB, the pseudo-resistor's current grew
   exponentially when its Y-side terminal rose by 125 mV, so R_eq fell to
   0.12 to 0.67 GOhm and the gain at a 2.5 mV input dropped by 1 to 25% over
   the corners, while the rectified current pushed XP and XN up by up to
   0.24 V/ms. Each pseudo-resistor is now two halves of 0.75 um. The X-side
   half keeps its gate at PRB. The Y-side half's gate G is coupled to Y by one
   Cu, set to PRB by a switch during reset and held there by a leaker, so its
   VSG stays put while Y swings. R_eq at +-125 mV is now 2.9 to 4.9 GOhm and
   the loss below 0.06%.

Leaker that pulled G off PRB
   A minimum PMOS gated by PRB, with its well at VDD, left G 25 to 257 mV above
   PRB, because the gate leakage of the Y-side half and the leaker's own
   junction outweighed it. The leaker is now a pair of minimum PMOS, one gated
   by PRB and one by G, in a well tied to PRB, which conducts alike both ways.
   At ss_cold it is still too weak, and G rests 61 mV above PRB in an operating
   point with RST low, which raises R there to 15 to 23 GOhm.

Halves of 1 um read 6.1 GOhm at ss_hot
   With PRB from the ota's replica, two 1 um halves in series gave 6.1 GOhm in
   one direction at ss_hot. Halves of 0.75 um give 2.2 to 4.9 GOhm.

Sub-pA currents in characterisation
   With the default gmin and abstol the pseudo-resistor currents flipped sign.
   The characterisation decks use abstol and gmin of 1e-15.

Layout rules
------------

Two wide lines that passed the kit's spacing rules
   The kit's deck checks M1.e, Mn.e and Mn.f as a separation between a metal
   layer and its wide part, with shielding on. When both lines are wide, each
   line's wide copy lies on the line itself and shields the gap. Two 0.31 um
   Metal1 lines 0.21 um apart over 2 um, and two 0.4 um Metal2 to Metal5 lines
   0.23 um apart, pass there (the kit's run_drc.py with the metal1 and metaln
   tables, run outside CI on the test layouts of tests/test_layout_rules.py).
   A wide line beside a narrow one is flagged by both. batchopexg/layout_rules.py
   runs the separation with shielding off, so it flags both kinds of gap.

N+ area partly beyond 20 um
   The kit's LU.b flags an N+ area only when none of it comes within 20 um of a
   tie. We read the rule as the specification states it, so every part of the
   area must lie within 20 um of a tie in a straight line. An N+ area reaching
   from 18.5 um to 20.5 um from a tie passes the kit's LU.b and fails ours.
