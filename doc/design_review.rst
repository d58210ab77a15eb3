Design review
=============

The plan went through two reviews before and during the first build. Each row
gives the failing case, how bad it is, what was done, and the row or run that
covers it. Rows whose part is not built yet point at signoff/pending, where the
same case is listed.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - Id
     - Failing case
     - Severity
     - Fix, or why none
     - Covered by
   * - R1
     - The thin-oxide input pair draws a few pA of gate current, more when hot.
       An unbiased pseudo-resistor passes about 1 pA at ss_cold, so XP and XN
       drift down until the pair cuts off. Mismatch of the pseudo-resistors
       adds DC differential at YP-YN.
     - blocks the specification
     - Each pseudo-resistor gate sits at PRB, made by a replica in the ota's
       bias branch whose source is VCM, so the device stays at 2 to 5 GOhm at
       every corner. Input devices are kept at or under 5 um2 of gate.
     - project rows input_dc (every corner) and input_dc_mismatch (20
       samples), both from stb_ota; function and gain at ss_cold
   * - R2
     - With the choppers parked in one phase during reset, Cin stores the
       input itself and the output swings one-sided after EN rises, far out of
       the headroom with 2.5 mV in.
     - blocks the specification
     - While RST is high clock_gen holds PH1 and PH2 both on, so AP and AN sit
       together at the input common mode.
     - startup, judged on the unaveraged low-pass output with 2.5 mV in
   * - R3
     - A supply ramp, or IBIAS restored, with EN already high leaves XP and XN
       near 0 V with the loop open.
     - costs margin
     - RST = not (EN and BIASOK), and BIASOK comes from the ota's bias branch.
     - startup, second case with EN tied high through the ramp
   * - R4
     - Circuit faults aimed at tran_dc can't catch a logic, layout or model
       fault.
     - blocks the check
     - Each fault is paired with the check it trips. The two circuit faults
       trip function_tt. The model, layout and logic faults come with their
       parts and are listed in signoff/pending until then.
     - the [[fault]] entries of signoff/batchopexg.toml
   * - R5
     - The test injection skips the electrodes and reads 4 tau_e / T more gain
       than the signal path, 1.13% at the ss corners.
     - stretch margin
     - The tester formula divides by (1 + 4 R_s Cin / T) and the test_mode
       bench compares with the DC signal-path gain.
     - test_gain (stretch), not built yet, listed in signoff/pending
   * - R6
     - The CPU estimates had no slack.
     - costs margin
     - cmrr and psrr run 1.1 ms with the Fourier sum over the last 1 ms, from
       100 us, and tran_offset runs 0.3 ms.
     - wall time of each step, printed by .ci/run
   * - R7
     - The outputs were specified at VOCM +- 0.25 V while the headroom allows
       +- 0.125 V per side.
     - minor
     - The outputs are specified at VOCM +- 0.125 V per pin.
     - tran_gain at ss_cold; datasheet output range
   * - R8
     - One 2 kOhm input switch at 85 C alone gives 8.9 nV/rtHz, over the
       8 nV line for switches, pseudo-resistors and bias.
     - minor
     - That line is 10 nV/rtHz. The total estimate stays well under 60.
     - noise_white
   * - R9
     - VTEST up to 200 mV steps each OTA output beyond its swing.
     - costs margin
     - VTEST is specified from 0 to 100 mV.
     - test_gain at ss_cold, not built yet

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - Id
     - Failing case
     - Severity
     - Fix, or why none
     - Covered by
   * - S1
     - With EN tied high, BIASOK rises while VDD is still ramping and VOCM is
       only about 0.3 V. Reset then opens before XP and XN reach their common
       mode, and only the pseudo-resistors can lift them (9 to 22 ms).
     - blocks the specification
     - clock_gen keeps RST high for about 40 us (tt) after EN and BIASOK are
       both high, timed by a MIM capacitor charged through a long PMOS stack
       and emptied while either is low, so VDD, the bias and the OTA inputs
       settle first. The startup
       bench judges the output against the level that the gain limits allow
       (236.0 to 264.8 mV for 2.5 mV in), not against its own last value.
     - startup, both cases
   * - S2
     - During reset both phases of chopper_out are on too, which joins YP and
       YN, so the OTA offset is not stored on Cin. After EN rises the OTA
       asks for 110 times its offset and clips until the pseudo-resistors
       recentre it.
     - blocks the specification
     - clock_gen gives chopper_out its own phases PO1 and PO2, both off while
       RST is high, so the OTA settles as a unity-gain buffer and its offset
       is stored on Cin.
     - startup; project row startup_offset (a 6 mV source in series with the
       OTA input, EN rising after the ramp, 2.5 mV in, at tt)
   * - S3
     - The pseudo-resistor's gate is fixed at PRB while its Y-side terminal
       swings +- 125 mV, so its current grows exponentially and R Cfb falls
       from 80 us toward 3 us. The gain at +- 2.5 mV in drops by 1 to 25%.
     - blocks the specification
     - Each pseudo-resistor is split in two halves. The Y-side half's gate is
       coupled to Y by one Cu and set to PRB in reset, with a leaker pair to
       PRB, so its VSG follows its own terminal. R_eq at +- 125 mV is 2.9 to
       4.9 GOhm over the corners (block runs).
     - project row gain_fullscale (2.5 mV DC at every corner); startup with
       2.5 mV in
   * - S4
     - A common-mode step within the input port range passes through Cin to
       XP and XN and turns the input pair off at ss_cold for the 9 to 22 ms
       that the pseudo-resistors need.
     - costs margin
     - The input port has a limit for a moving common mode: 100 mV peak at
       the electrodes, from the tail headroom at ss_cold (doc/channel.rst).
     - common_mode run at ss_cold outside CI (doc/crossings.rst)
   * - S5
     - The parity rule of the test controller frame reads two ways (with or
       without the start bit), which disagree for every frame.
     - blocks the check
     - The parity bit makes the number of ones in all eight bits even, start
       bit included. For example 'plus' with k = 0 is 1 01 0000 0.
     - the controller is not built yet; the rule is listed in signoff/pending

Review of the first build
-------------------------

The first channel went to one more review, which worked through its netlists
by reading (T1 to T5); T6 to T10 come from runs of that channel. The fixes
are in the second channel.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - Id
     - Failing case
     - Severity
     - Fix, or why none
     - Covered by
   * - T1
     - At ss_cold the leakers of the coupled gate G are so weak (0.6 fA at
       10 mV against 4 fA of gate leakage from the Y-side device) that G rests
       tens of mV above PRB, and a weak leaker starves the Y-side half.
     - costs margin
     - Not fixed. A pair ten times stronger at ss_cold drains G within one
       half period at the fast corners, and a replica-biased leaker that
       kept its resistance over the corners rectified the full-scale swing
       of G (doc/design_notes.rst). The minimum antiparallel pair stays;
       listed in signoff/pending.
     - input_dc at every corner and over 20 samples; input_dc over 20 samples
       at ss_cold in doc/crossings.rst
   * - T2
     - Charge coupled from a phase line onto XP or XN and not matched on the
       other side becomes offset, 50 uV for 0.35 fF.
     - blocks the specification
     - In the chopper_in layout the switches are mirrored pairs, Ctest sits
       about 9 um from every phase and injection line behind a grounded
       shield, and XP and XN leave as a symmetric pair that no phase line
       crosses.
     - offset, cmrr and psrr on the extracted core; the extracted couplings in
       doc/design_notes.rst
   * - T3
     - The leaker pair sat in one well on PRB and conducted unlike in the two
       directions, so G drifted under the square wave and after an overload.
     - costs margin
     - Each leaker has its own source as its body, one well on PRB and one
       on G, so the pair conducts alike both ways.
     - gain_fullscale; the 20 ms full-scale run and the overload recovery in
       doc/crossings.rst
   * - T4
     - CI took 39 minutes against 30.
     - costs margin
     - rshunt, which made Newton produce NaN at some bias points, is gone, and
       the maximum time step went from 50 ns to 1 us. Each run's cost is
       printed by .ci/run.
     - the CI wall time printed by .ci/run
   * - T5
     - In reset both input phases were on, which joined the electrodes
       (14.9 uA with 300 mV between them).
     - costs margin
     - clock_gen drives the INN-side switches from phases of their own (PN1,
       PN2), off while RST is high, so INN is open in reset.
     - project row electrode_reset (at most 0.1 uA, every corner)
   * - T6
     - The white floor estimate was 52.8 nV/rtHz at ss_hot, mostly flicker of
       the input pair and of the CMC-controlled sources.
     - costs margin
     - The input pair doubled its width (9.6 um2 of gate each) and the
       CMC-controlled sources went from 6 um x 0.5 um to 24 um x 2 um.
     - noise_white at ss_hot
   * - T7
     - A failed .op fell back to a transient operating point, and the stb and
       noise benches printed figures from it.
     - blocks the check
     - The post of stb_ota, stb_cmfb and noise fails on a fallback in the log.
       The static benches hold the GOhm nodes at DC as reset does, so their
       .op converges at every corner and sample.
     - a test of the post with a log that shows the fallback; input_dc_mismatch
   * - T8
     - The plan took the pseudo-resistor droop as a first-order gain loss.
     - minor
     - It is second order, h^2/12, and the model carries it (doc/model.rst).
     - model_gain on the model bench and model_gain_own on model_own
   * - T9
     - Cin was one instance with m=104, so its units shared one mismatch draw.
     - minor
     - Cin is an instance array of 104 separate units per side.
     - offset, cmrr and psrr over 20 samples
   * - T10
     - The noise bench left the low-pass out without saying so.
     - minor
     - The noise bench says that its estimate is referred from YP-YN and
       leaves the low-pass out; the model adds it.
     - noise_white (estimate); noise_integrated (stretch), on the model

Found in the drawn core
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - Id
     - Failing case
     - Severity
     - Fix, or why none
     - Covered by
   * - D1
     - A voltage injection alone at CMC, as soft as its 1 pF gate load, read
       82.7 deg; double injection read 44.7 deg at ff_cold.
     - blocks the specification
     - stb_cmfb injects both ways. RZ 7 um, CC 8.3 pF.
     - cmfb_pm, cmfb_pm_reset, crossings
   * - U1
     - Runs stopped with "timestep too small" in the slow snap of the
       Schmitt trigger that released reset, so locked rows lacked runs.
     - blocks the specification
     - A reset sequencer in the channel logic releases RST at a falling CLK
       edge through a bridge and a kit buffer. The MIM ramp and the trigger
       are gone.
     - every locked row with all its runs; release_time and
       release_time_mismatch (make release-sweep)
   * - U6
     - RST from the logic races clock_gen's own phase change at the release,
       which can leave a runt phase or no break-before-make gap.
     - minor
     - clock_gen ends its internal reset only while both phases are off.
     - release_phase (make release-sweep); startup
