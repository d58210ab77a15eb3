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

LVS netlists missing in CI
   signoff/core.toml reads build/xschem/lvs/, which only ``make lvs-netlist``
   wrote, and ``make check`` never called it. Locally an old copy hid this,
   so the first fresh-clone CI run with the drawn core failed LVS, extraction
   and all three cell rows. ``make netlist`` now writes the LVS netlists too.
   The same run found cell_ota.sp still wiring the PRB2 port that the ota had
   lost, and two fault patches carrying it in their context.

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
   a high-impedance node, and RZ with CC to VDD integrates the error out.

CMFB margin read by a voltage injection alone
   stb_cmfb first broke the loop at CMC with a series voltage alone and read
   82.7 degrees worst. CMC is the mirror-loaded output of the sense pairs and
   drives about 1 pF of OTA gate (the two 24 um x 2 um CMC sources), so the
   source impedance at the break is not small against its load. The voltage
   reading then carries a lead of about jw RZ Cgate, which hid the pole of RZ
   with that gate. With Middlebrook's double injection (a series voltage, then
   a shunt current at the same break) the extracted cell read 44.7 degrees at
   ff_cold and 44.0 at ff, 1.32 V, 85 C (``signoff sim`` and its decks rerun
   by hand, 2026-12-26) (RZ 10 um of rhigh, 32.7 kOhm at tt,
   and CC 44.7 um square, 3.0 pF). stb_cmfb now takes both injections.

   Above the zero of RZ and CC the CMC node looks like RZ, and the pole of RZ
   with the gate load sits only (CC + Cgate) / Cgate, about four times, above
   that zero, so the crossover (3.5 to 6.3 MHz over the corners) had no room
   between them. RZ alone barely moved it (5 um: 46.1 degrees at ff_cold).
   RZ went down to 7 um (23.0 kOhm at tt), which lowers the crossover and
   raises the pole, and CC up to 74.5 um square (8.3 pF), the largest MIM
   device that MIM.g allows, which puts the zero near 0.8 MHz. In reset the
   reset switches give each output a resistive path, the loop crosses near
   0.6 MHz, and a smaller RZ costs margin there: RZ 5 um with CC 75 um read
   48.4 degrees in reset at ff, 1.32 V, 85 C (50.7 as first drawn), and RZ
   5 um with CC 63 um read 53.8 degrees running at ff, 1.08 V, 85 C. These
   trials changed the two elements in the extracted netlist of the first
   cmfb and reran the stb_cmfb decks that ``signoff sim`` wrote, with the
   reset phases set by hand for the reset figures. RZ 7 um with CC
   74.5 um read at least 59.6 degrees running and 54.2 in reset over the
   crossings of process, supply and temperature there, with passives at the
   process corner and against it. The project row cmfb_pm_reset holds the
   loop in reset to the same 50 degrees.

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

Second channel: the schematic closed
------------------------------------

Figures of this section come from characterisation decks run beside the
project (not kept) or from ``signoff sim`` on signoff/batchopexg.toml on
2026-12-25, all on the schematic, as named.

rshunt made Newton produce NaN
   The first channel put 1e13 Ohm from every node to ground (rshunt). With it,
   a lone NAND and one long PMOS from clock_gen gave NaN at every node in
   plain Newton, while 1e12, 1e14 or no rshunt converged. The kit's PSP and
   r3_cmc models come in through OSDI with no voltage limiting, so one bad
   Newton step can overflow. rshunt is gone from every configuration.

Operating points of the static benches
   With the pseudo-resistors alone holding XP, XN and the coupled gates, .op
   failed at most corners and samples: plain Newton overflowed, and gmin and
   source stepping both pass through states where the PMOS pseudo-resistors
   are cut off and XP sits near 0 V, from which they do not return. No option
   that we tried (rshunt, gshunt, pivrel, pivtol, gminsteps, srcsteps, itl1,
   abstol, KLU) fixed it for every case, and a .dc continuation from the reset
   state fell into the same fallback. The static benches now hold each OTA
   input to the opposite output, and each coupled gate to PRB, through 1 mS
   behind 1 GH. At DC this is what the reset switches do, so the operating
   point is the state that reset leaves; above 1 Hz the holds are open, so the
   loop gain and noise are those of the running loop. .op now converges at all
   four corners and in all 20 samples at tt and at ss_cold, and the post of
   each static bench fails on a transient fallback in its log. The DC current
   that the holds carry is printed as stb_ota.hold_pa (1.8 pA at tt, sample 3),
   the part of the input gate current that the pseudo-resistors must take
   over in the running chip.

Leakers of the coupled gate
   The minimum leaker pair carries 0.6 fA at 10 mV at ss_cold against 4 fA of
   gate leakage from the Y-side device, while at ff_cold it passes 1.3 pA,
   and subthreshold current at VGS = 0 spreads about 2000 to 1 over the
   corners. A pair strong enough for ten times the gate leakage at ss_cold
   would be near 0.26 GOhm at tt, which with the gate node's 45 fF drains it
   within one half period, so the gate would no longer follow Y.
   We tried a replica-biased leaker instead: two PMOS in series from G to PRB,
   gated by a new bias PRB2 one replica VSG below PRB (MPR2 in the ota). They
   gave 4 to 18 GOhm over the corners and 0.68 pA at 10 mV at ss_cold (block
   runs). In the channel they failed at full scale: with a fixed gate, each
   device conducts exponentially when G rises above PRB and saturates when it
   falls below, so the +-115 mV that G carries with Y pumped G about 95 mV
   below PRB. The Y-side halves then conducted ten times too much, and
   tran_dc_fullscale at ff_cold read 37.8 to 38.3 dB (schematic, three
   replica variants). With their bodies on PRB the pair rectified the same
   way; with a body on G, .op would not converge before the static benches
   had their DC holds.
   The leakers are back to the antiparallel pair gated by their own ends,
   each now with its own source as its body (one well on PRB, one on G), so
   the pair conducts alike both ways, and tran_dc_fullscale at ff_cold reads
   40.26 dB (schematic, characterisation run). The strength at ss_cold is not
   met: the pair carries 0.15 times the gate leakage at 10 mV, not ten times
   (listed in signoff/pending). What that costs is the input DC level at
   ss_cold, which stays within 23 mV over 20 samples (doc/crossings.rst).
   A third kind of leaker, sized on gate tunnelling, would track the Y-side
   device over the corners where subthreshold conduction spreads 2000 to 1:
   a PMOS of 10 um x 10 um with its gate on G and channel, source, drain and
   well on PRB passes 14 fA at +-10 mV at ss_cold and 75 fA at tt, 1.9 and
   1.7 times the gate current of the Y-side device (0.3 um x 0.75 um, VSG
   0.2 V: 7.5 fA and 44 fA). Ten times that device's leakage at ss_cold
   then needs about 540 um2 of gate on each G, which is several picofarads
   against the one 40 fF unit that couples G to Y, so G would no longer
   follow Y. Not built (block runs of the two devices alone, 2026-12-26).

Input pair and folding sources for the noise floor
   Output noise of the ota at 50 kHz at ss_hot in the unity-gain reset state
   (characterisation deck, schematic), which equals its input-referred noise:

   .. list-table::
      :header-rows: 1

      * - Device (each of the pair)
        - Before, nV/rtHz
        - After, nV/rtHz
      * - MN1, MN2 input pair (flicker part)
        - 31.4 (30.3)
        - 21.8 (20.4)
      * - MPC1, MPC2 CMC-controlled sources (flicker part)
        - 15.8 (14.8)
        - under 7, not among the largest
      * - MP1, MP2 fixed folding sources
        - 13.7
        - 11.9

   The input pair went from 12 um to 24 um (9.6 um2 of gate each) and the
   CMC-controlled sources from 6 um x 0.5 um to 24 um x 2 um. The white floor
   estimate at ss_hot fell from 52.8 to 37.1 nV/rtHz (noise bench, signoff
   sim at ss_hot). The larger pair draws about 1.4 pA of gate current at tt.

Electrode current in reset
   With both input phases on in reset the electrodes were joined through two
   switches, 14.9 uA with 300 mV between them. The INN-side switches now have
   phases of their own, off in reset. The reset_current bench reads 0.10 to
   0.69 nA over the four corners (first CI run).

INP and INN joined at the release of reset
   At the release, the PH of one phase fell while the PN of the other rose,
   both straight from RST, so for a moment INP and INN were on the same
   input capacitor. Most of the "timestep too small" stops at node inp came
   at that instant (62 to 64 us at tt). PN1 now also waits for PH2 to fall
   (a three-input NOR, and PN1B a three-input NAND with PH2B), and PN2 for
   PH1. Over the first 110 us of 48 seeds of the psrr bench at a 100 ns
   maximum step, the stops went from 3 to none (characterisation runs).

Timestep too small at node inp
   Without rshunt, transients stopped now and then with "timestep too small,
   trouble with node inp", with a last step of 1.25e-19 s, one ulp of the
   time. Two causes were found. At the release of reset INP and INN were
   joined for an instant (above). The other stops fell exactly on rising
   clock edges, at 545 us and 625 us in several runs, corners and samples:
   the pulse source takes the time modulo its period, and with a 5 us delay
   and a 20 us period the rounding put the next breakpoint one ulp after the
   present time. The bench clock now uses times that are whole numbers of
   2^-30 s (period 20.0000152 us, 15 ppm slow), which the
   modulo takes exactly, and the failing runs of tran_dc at tt and ss_cold,
   tran_gain at ss_cold and tran_dc at ss_cold_bcs pass. The node that ngspice
   names is only the one with the largest error when the step gave out.
   A third kind of stop came at the snap of the Schmitt trigger that
   releases reset (release_bar falling at 40.5 us in tran_gain at ff_cold,
   62.4 us in a cmrr sample at tt). One Cu from release_bar to VSS slows the
   snap to about a nanosecond; both runs then pass, and over the first 110 us
   of 32 cmrr seeds the stops went from 1 to none (characterisation runs).
   Each transient runs with reltol 1e-4, trtol 1 (tighter truncation error
   control) and a 100 ns maximum step. A whole CI run without trtol still
   lost 4 of about 100 transients at the release of reset (40.6 us at
   ff_cold, 62 to 63 us in two cmrr samples, 110.5 us at ss_hot), so trtol 1
   stays, although it makes each run 42% slower (a cmrr sample, 300 us).

What "timestep too small at node inp" is
   With ``set ngdebug`` a stopped run prints "non-convergence, node inp is
   nan": the Newton solution holds NaN, and inp is the first node in the
   matrix order that no source holds, the first one the convergence test
   reaches, so the name need not point at the cause. ngspice starts
   the Newton iteration of each smaller step from the last iterate of the
   failed one (its predictor is a build option), and in the stopped runs the
   NaN stayed through every retry (1414 iterations at the last time point of
   one of them) while the step was cut down to 1e-18 s. The kit's PSP and
   r3_cmc models come in through OSDI with no voltage limiting, so a Newton
   step that starts far from the answer can overflow. At the release of reset
   that is a long step (up to the maximum step), taken while the ramp is
   slow, which lands in the snap of the Schmitt trigger.
   Over the 40 mismatch decks at tt that CI runs for offset and PSRR (samples
   1 to 20, the first 110 us), the count of stopped runs was: 2 with the CI
   settings; 14 with a 1 us maximum step; 4 with reltol 1e-3; 13 with both.
   Of the 13 that stopped with both, 8 still stopped with the kit's cap_cmim
   without its 55 mOhm series resistor, 6 with rshunt=1e13, 5 with
   cshunt=1e-18 and 6 with ideal resistors in place of every rhigh and rppd:
   each change moves the step sequence, none removes the cause. A release on
   a CLK edge (plain inverters on the ramp and a flip-flop) moved the stops to
   the power-up of the flip-flop's latches (1.6 to 1.9 us) and to the
   inverters' edge (48 us), 6 of the 13. A deck that reruns a stopped transient
   with a smaller step finishes, but signoff counts the stop in its log as a
   failed run, so the decks do not retry. (Characterisation runs; none kept.)

Cost of a transient
   About 90% of a channel transient goes to loading the devices: 2.1 ms per
   Newton iteration for the kit's PSP models of the 193 MOS of the extracted
   ota, the 72 of chopper_in, the 22 of cmfb and the 139 of the schematic
   cells (tran_offset at tt, first 100 us, ngspice's rusage). A steady
   chopping period (20 us) takes 504 time points at trtol 3: two groups of
   short steps after each clock edge and after the phase edges that follow
   it 11 ns later, and 180 points set by the 100 ns maximum step (633 at
   trtol 1, 429 at trtol 7). psrr and cmrr need one whole period of their
   1 kHz disturbance, so they take most of the CPU time of CI. tran_gain runs
   1.3 ms and takes its 1 kHz fundamental over one period (the last 1 ms):
   from 2.3 ms runs, one period from 0.3 ms reads 39.962 and 39.845 dB at tt
   and ss_cold, two periods 39.965 and 39.845 dB (signoff sim tran_gain,
   2026-12-25).

trtol 1 in every deck with the controller
   ngspice lowers trtol from its default of 7 to 1 in any deck that holds
   XSPICE devices unless ``xtrtol`` is set, and says so only when it changes
   the value. Since the test-mode controller came into the channel through
   d_cosim and its bridges, every transient ran at trtol 1 whatever the
   options said: over the first 130 us of the 60 tt mismatch decks of cmrr,
   psrr and tran_offset, the decks with and without ``trtol=1`` wrote the
   same 239,157 rows and the same 4 of them stopped. The whole CI run
   without trtol above came before the controller. With ``set xtrtol=7``
   the same decks write 162,079 rows (32% fewer) and 5 stop, all at the
   release of reset (62.9 to 65.0 us). reltol
   1e-3 gave 5 stops, reltol 3e-4 gave 4 and KLU 3, each in other decks: the
   rate of about one run in fifteen over the first 130 us does not follow
   these settings at tt. itl4 at 20, 50 and 100 gave the very steps of the
   default 10: ngspice raises any limit under 100 to 100. (Characterisation
   runs, 2026-12-26; none kept.)
   A whole CI run with trtol 7 (2026-12-26) then lost 12 of about 130
   transients at the release of reset, among them tran_dc at ss_cold and
   ss_hot and the model bench at ss_cold and ss_hot, so the model's planted
   fault could not be judged. Over 80 decks of that run (first 150 us, below,
   all with KLU) trtol 7 stopped 10, trtol 3 stopped 6 and trtol 1 stopped
   6, with 429, 504 and 633 time points in a steady chopping period. The
   benches run at trtol 3 (``set xtrtol=3``).

KLU in the transient benches
   The first 100 us of tran_offset at tt (sample 1, trtol 7) took 19.9 s with
   KLU and 21.6 s with Sparse over the same 2689 time points; 90% of either is
   the loading of the devices. tran_dc at tt read 40.0694 dB and 40.043 uA
   with KLU, against 40.07 dB and 40.040 uA in the CI run before it. ngspice's
   noise analysis refuses KLU, and with KLU the .op of the noise bench went
   through gmin and source stepping, so only benches/fixture_chopped.spice
   sets it. With KLU and trtol 7, 1 of the 60 decks above stopped.
   (Characterisation runs, 2026-12-26; none kept.)

CMRR read at the start-up of its reference tone
   cmrr and psrr drove a 2 kHz differential tone beside the 1 kHz
   disturbance, to take each sample's own gain in the same run. Its output
   (50 mV) is about a thousand times the response to the disturbance, and
   what was left of its start-up leaked into the 1 kHz bin: over one 1 ms
   period, sample 1 at tt read 92.9 dB with the window from 0.15 ms and
   105.2 dB with it from 0.3 ms, and PSRR moved between 93.8 and 106.6 dB.
   With no tone, the disturbance from 100 us and the output referred to the
   input by the nominal gain of 100, the same sample read 111.1 to 112.9 dB
   (CMRR) and 109.4 to 112.4 dB (PSRR) for windows from 0.1 to 0.3 ms; with
   a 25 uV tone the reading settled from 0.2 ms. The benches now drive no
   tone, start the disturbance at 100 us and take one period from there, so
   a run is 1.1 ms in place of 1.3 ms. The gain rows hold the channel's gain
   within 0.5 dB of the nominal 40 dB, which bounds the error of the
   nominal gain. (The readings with the tone are from sample 1 of the CI run
   of 2026-12-26 before this change, the others from characterisation runs
   at tt with trtol 7.)

Release of reset against the stops
   Before a stop, every rhigh and rppd prints the r3_cmc warning "V(i1,c)
   voltage is greater than specified by vmax": the whole Newton iterate
   leaves the supply range at once, as when the update of a nearly singular
   system blows up, not one device's overflow. With trtol 7 and KLU, 10 of
   80 decks of the CI run of 2026-12-26 stopped in their first 150 us (the
   tt mismatch decks of cmrr, psrr and tran_offset and the corner decks of
   tran_dc, tran_gain, tran_dc_fullscale, startup and test_mode), all at the
   release of reset. Tried on those decks, none kept:

   * one unit (1 pF) on release_bar in place of 40 fF, to slow the snap: 6
     of the 7 decks that stopped in that CI run passed, and 16 of the 80
     stopped, at the release;
   * the kit's flip-flop (sg13g2_dfrbp_1) sampling the ramp at each rising
     CLK edge in place of the Schmitt trigger, so that RST falls at a clock
     edge: 6 of 80, two in the supply ramp (4.6 and 5.3 us) and four at
     ss_cold at 64.0 us, while the flip-flop's master latch was open and the
     ramp crossed its threshold; tran_dc at tt read 40.0697 dB;
   * three of those flip-flops as a shift register of ones, with no ramp:
     most decks stopped in the supply ramp (5.1 us), as the latches came up;
   * gmin 1e-10 and 1e-9: the same stops at the same times; the trapezoidal
     method: 10 of 80, three of them in the supply ramp; gear with maxord 1:
     ngspice aborts ("corrupted size vs. prev_size").

Stops after the cmfb's new RZ and CC
   The larger CC and shorter RZ moved the stops, as any netlist change
   does: in the CI run of commit 6e1afaa (2026-12-26) 9 of about 130
   transients stopped (psrr samples 5, 7 and 14 and tran_offset sample 13
   at the release at tt, tran_gain at ss_cold and startup at tt and ss_hot
   at their release, tran_gain at tt at 5.2 us in the supply ramp and psrr
   sample 17 at 844.8 us), while the cmrr samples 12 and 13 and
   tran_offset samples 14 and 16, which had stopped before, ran through.
   The rate stayed about the same: 40 psrr decks at tt of 150 us (seeds 101
   to 140) stopped 4 times with the new cmfb and twice with the first, all
   at the release, so with the CI's tt mismatch decks of cmrr, psrr and
   tran_offset 8 and 6 of 100 decks stopped at the release. Outside CI,
   startup at ss_cold_bcs now stops at its release (72.1 us), where it had
   settled before (doc/crossings.rst). That first CI run failed, because
   psrr, none of whose runs had stopped in the CI run before, was not on the
   pending list. The list now names the runs that stop.

Release of reset moved into the channel logic
   The stops at the release came from the Schmitt trigger's slow snap, where
   the whole Newton iterate left the supply range (above), and no solver
   setting removed them. The release is now a reset sequencer in the channel
   logic (rtl/reset_sequencer.sv, doc/controller.rst): EN and BIASOK pass a
   two-stage synchroniser, one more CLK period is counted, and RST falls at
   the next falling edge. It reaches the analog channel from d_cosim through
   a dac_bridge with 0.2 ns edges and the kit's sg13g2_buf_2, a breakpoint
   for ngspice. clock_gen lost its MIM ramp, PMOS stack and trigger. At tt
   RST fell at 74.77 us, 0.8 ns after CLK crossed VDD/2, while clock_gen's
   phase 1 ends about 0.8 ns after it, so the two race. clock_gen therefore
   ends its own reset only while both phases are off (an AOI gate that
   holds reset until the break-before-make gap), and leaving reset is an
   ordinary change to phase 2 with its 9 ns gap. In a block run at tt with
   RST dropped in the middle of phase 2 or 0.9 ns before CLK crossed VDD/2,
   reset waited for the next gap each time. With the same hand-made decks
   as above (the first 150 us at tt, extracted core, not kept), psrr on
   seeds 101 to 140, cmrr on 141 to 160 and inputs shorted on 161 to 180,
   none of 80 stopped,
   where 4 of the 40 psrr decks had stopped with the trigger. In the CI run
   of acd4b18 (2026-12-27) every transient ran to its end, and the runs
   outside CI are in doc/crossings.rst. The CI run before it (8afbb8a)
   failed at the model bench, whose clock deck now includes the kit's
   standard cells through $PDK_ROOT for the RST buffer: the deck writer
   took that path as one inside the project. It now expands the variable
   before it decides.

Clock gate on the controller that saved nothing
   A run of tran_offset at tt with the controller's CLK input tied low took
   16 s for 100 us against 26 s with CLK, which pointed at the controller's
   bridges and d_cosim. The controller got the kit's latch clock gate
   (sg13g2_lgcp_1, GATE from TEN) at transistor level in front of d_cosim;
   its testbench (0 failures of 41,649 checks, once TEN starts unknown and is
   driven low), its fault, the reset test and the flow (0 violations, setup
   4.60 ns, hold 0.083 ns) passed, but the gated channel took 27.8 s for the
   same 100 us. The fast runs had stopped at 62 to 64 us with "timestep too
   small", so they never reached their end. The gate was taken out again; a
   run now counts for timing only if its log shows its last time point.
   (Characterisation runs, 2026-12-26; none kept.)

Length of the offset run
   tran_offset averages its last 200 us. In the 20 samples of the CI run of
   2026-12-26 (400 us runs), the average from 100 to 300 us is within
   0.25 uV of the one from 200 to 400 us (sample 5: -0.60 and -0.36 uV),
   against a limit of 50 uV, so the run is 300 us.

CMRR over less than a period of its disturbance
   psrr and cmrr take 40 runs of 1.1 ms for one whole period of their 1 kHz
   disturbance. The output of sample 1 at tt (cmrr, 0.1 to 1.1 ms) holds
   14.9 uV at 1 kHz beside 690 uV of chopping ripple at 50 kHz and 684 and
   660 uV at 49 and 51 kHz: the disturbance modulates the ripple, and the
   ripple's slow settling spreads 10 to 50 uV over 40 to 58 kHz. A
   least-squares fit of offset, cosine and sine at 1 kHz to each phase of
   the chopping period (which takes out the ripple and its 1 kHz sidebands
   exactly) gives the one-period DFT figure within 0.6 dB over 0.1 to
   1.1 ms, but over 0.1 to 0.6 ms and 0.6 to 1.1 ms the same samples read
   up to 20 dB apart (sample 16: 100.5 and 119.7 dB), and a plain fit over
   half a period reads 1.4 to 22.7 dB low. The benches keep one whole period.
   (The 18 cmrr samples at tt that did not stop, ``signoff sim``
   2026-12-26.)

A longer maximum step after the release of reset
   The benches take at most 100 ns a step, and 180 of the 502 time points
   of a steady chopping period are set by that cap. A 1 us cap stopped 14
   of 40 runs at the release of reset (above), so the cap was raised to
   1 us only after the release: a 250 kHz sine on a 100 pF capacitor in the
   fixture, which nothing else sees, held ngspice's truncation-error control
   to about 100 ns steps until 110 us. That kept the stop rate of the
   100 ns cap (in the first 130 us of cmrr and psrr decks at tt, 5 of the
   40 CI decks and 4 of 40 more cmrr decks, seeds 101 to 140, against 2 and
   4 with the 100 ns cap; a 1 MHz window of about 25 ns steps stopped 2 of
   25) and the figures (tran_dc at tt 40.07 dB and 40.0431 uA against
   40.0697 dB and 40.043 uA, tran_gain 39.9647 against 39.9621 dB,
   tran_offset -0.451 against -0.412 uV), and a steady period took 337
   accepted points (300 to 400 us). But it saved no time: over the first 400 us of cmrr
   sample 1 at tt the run took 7,620 accepted and 2,635 rejected points
   and 39,194 Newton iterations in 124 s, against 10,135, 2,263, 38,764 and
   123 s with the 100 ns cap (ngspice's rusage). The longer steps need more
   iterations each, and the iterations are the cost (3.1 ms of device
   loading each here, with a second run beside it, against the 2.1 ms of
   the single run under Cost of a transient). A threefold looser Newton
   tolerance at the same truncation-error tolerance (reltol 3e-4 with
   trtol 1) took 38,055 iterations, 2% fewer. ngspice takes xtrtol as a
   whole number: 0.3 became trtol 0, and that run stopped at its second
   time point. The window was taken out again. Breakpoints every 50 ns in
   place of the sine did not work either: ngspice's pulse source stops
   setting breakpoints when its rise and fall fill the period, and with a
   pulse width each breakpoint cuts the next step to a tenth.
   (Characterisation runs, 2026-12-26; none kept.)

The model's fault ran the channel at four corners
   The planted Cin fault of the model is judged on model_gain_own, but the
   model bench also runs tran_dc on the transistors at every corner, so the
   fault cost four channel transients (about 500 s of CPU) that judge
   nothing of it. The row now reads the bench model_own, the same block runs
   and model without the transient (``--model-only``); the model bench still
   compares model and transistors for the model_gain row.

The drawn core
--------------

ota, cmfb and chopper_in are Magic scripts in layout/. The figures below are
from ``signoff run signoff/core.toml`` and ``signoff extract`` on 2026-12-25.

Bent rhigh
   Magic's generator draws a bent rhigh that fails DRC (pSD.n, Sal.e, Rppd.a,
   b and e) and opens its second end. Every rhigh is drawn straight: RA and RB
   in cmfb at 135 um, which sets the cell's height, and ROK in the ota split
   into eight units of 42.25 um in series (the kit's formula then reads 0.2%
   more, from the eight end terms).

rhigh without nSD and EXTBlock
   Magic writes rhigh without the nSD (7/0) and EXTBlock (111/0) layers, and
   the kit's deck then reads the body as rppd. The cmfb and ota scripts write
   the GDS through a short KLayout step that adds both layers over each
   rhigh body and its heads, so make layout needs the klayout program.

cap_cmim over 30 um
   The kit's parameter check stops magic::gencell at 30 um, so CC (74.5 um)
   is drawn with sg13g2::cap_cmim_draw into a cell of its own.

Small metal areas and notches
   Bare contact pads fail M1.d (0.09 um2) and via1-via2 stacks fail M2.d until
   each gets its own pad. A 2 um Metal1 stub on a guard ring made the ring's
   edge wide, so it needed 0.22 um to a gate bar 0.21 um away; rings are tied
   through narrow extensions of their side edges. Devices 0.3 um wide have
   contact pads of 0.26 um x 0.16 um and need via pads of 0.42 um x 0.22 um,
   offset sideways from the gate bars.

Wells
   n-wells on different nets need 1.8 um (NW.b1), which matters for MPR2 on
   PRB, and VDD devices of unequal height leave gaps under 0.62 um (NW.b), so
   each VDD group sits in one painted n-well.

400 replica fingers made every bench four times slower
   Magic extracts each finger as a device, and the first ota layout gave 571
   PSP instances, 400 of them MPR. tran_dc at tt reached 545 us in 203 s on
   the extracted core against about 50 s on the schematic; with MPR merged
   into one instance for a test, 300 us took 53 s instead of 146 s. A replica
   of 50 copies of 0.3 um at 7 pA each (357 pA in all) left PRB settling for
   150 us after power-up, past the release of reset, because PRB starts near
   VDD after the supply ramp and so small a current slews it down slowly. The replica is now 50 copies of
   2.4 um x 2 um at 57 pA each (2.86 nA as before), eight widths of the
   pseudo-resistor. Its VSG at the same current density is 1 mV (ss_cold) to
   25 mV (ff_cold) below that of the 0.3 um device (block runs), so the
   pseudo-resistors read up to about twice their design value at ff_cold.

Phase-line coupling onto XP and XN
   In the extracted chopper_in, XP and XN each couple 0.963 fF to VSS and
   0.505 fF to their own Ctest bottom plate, the same on both sides, and
   nothing to any phase or injection line. Magic computes side coupling only
   within 8 um (sidehalo), and the nearest phase line is 9.6 um and the
   nearest injection line 8.9 um from the Ctest plates, so the extracted
   figure is zero and the true coupling is below what this extraction
   resolves. In the ota, XP has 0.27 fF to VCG against 0.03 fF for XN; VCG is
   a bias node, so this adds no phase-related offset.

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

Test mode
---------

The channel with the controller
   With TEN low the controller's outputs stay low. tran_dc at tt read the
   same gain to 2 ppm (100.8098 before, 100.8096 after) and 0.3 nA more
   supply current, with 13 more time points than the 19,275 before and about
   2 s more CPU in 145 s (signoff sim tran_dc, 2026-12-25, two runs side by
   side). The extra time points move the stops at the release of reset, and
   so did the labels put back on clock_gen's release nets, which reorder the
   matrix. In the CI run that followed both, no tran_offset sample stopped,
   while cmrr sample 14 stopped at 5.4 us in the supply ramp, psrr samples
   4, 5 and 16 at 62.9 to 64.4 us and tran_dc_fullscale at ff_cold at
   40.6 us (signoff/pending).

Two controllers in one deck
   The startup bench holds two channels, so two d_cosim instances of the
   controller. With the same irreversible place (d_cosim's default of 1)
   ngspice warned of a duplicate value and crashed. Each channel now passes
   its own place (``controller=2`` for the second). With two places the run
   finished, but a controller with TEN high beside one in reset missed some of
   its output changes, because vlnggen's shim keeps the last outputs of every
   instance in one static table. In the startup bench both are in reset, and
   the test_mode bench has a single channel. Once the logic also drove RST,
   both channels changed their outputs, so the startup bench now drives its
   two channels from one d_cosim instance (channel_logic_pair).

A controller library that failed to load
   With build/cosim missing, d_cosim printed that it failed to load the
   library and ngspice ran to the end with the controller's outputs low. No
   channel bench would have noticed, because TEN is low in all but test_mode.
   signoff voids such a run, as it does any run that prints the message
   (seen on reset_current).

Frame order in the test_mode bench
   A tester would send plus first. In the bench that puts a 200 mV step
   before the signal-path read, which needs 11 periods to settle, so the run
   is 1104 us in place of 984 us. That deck also stopped at ss_cold with
   "timestep too small" at node inp at 85.5 us, at the release of reset
   (the release has since moved into the channel logic, above); it read
   2.49%, 2.05% and 2.35% at tt, ss_hot and ff_cold. The bench sends minus
   first.

Test-mode gain above the signal-path gain
   At tt the test mode reads 2.49% more gain than the signal path, after the
   4 R_s Cin / T correction, with the extracted chopper_in, and 0.98% more
   with every cell from its schematic (``--schematic``). Two runs of the
   test_mode deck on the schematic with changed copies of the fixture and the
   controller (not kept) split this up. With 1 Ohm electrodes in place of
   10 kOhm it read 0.14%. The electrodes thus cost the signal path 0.845%,
   as the correction has it to 0.001%, and the rest does not come from them.
   With d_cosim's delay at 50 ns in place of 0.5 ns it read -1.60%, so the
   figure falls by 0.035% for each ns that the injection comes later. The
   injection switches about 3 ns after the CLK edge, while PH1, PN1 and PO1
   close 11.5 ns after it (a short run at tt, schematic), so the injection is
   ahead of the chopper. How much of the 0.98% that explains was not
   measured. The extracted chopper_in adds 0.505 fF from each Ctest bottom
   plate to its OTA input, 1.24% of Ctest, which accounts for most of the
   rest.

Drawn schematics
----------------

Release nets without names
   The redrawn clock_gen left every unlabelled net as netN, so the model
   bench's clock deck, which holds the release ramp at VDD by its name to
   start the phases at once, drove a node that no longer existed, and RST
   never fell ("RST is high in the last two periods"). The nets of the
   release path (clear, release, trigger_up, trigger_down, release_bar,
   release_again) carry labels again. The netlist is otherwise the same
   device for device.
