batchopexg datasheet
====================

batchopexg is one channel of a chopper-stabilized, capacitively coupled
amplifier for ECG and EMG electrodes, on IHP SG13G2 with the sg13_lv devices
and the kit's passives. It amplifies the differential electrode signal by
100 (40 dB) from DC to about 1 kHz, with an estimated chopped white noise
floor of 37 nV/rtHz at 85 C, and runs from the chip's 1.2 V digital supply
with a 50 kHz clock and a 1 uA bias current. A test mode injects a known charge at the amplifier's
inputs so that a tester can read the gain and the offset without driving the
electrodes.

.. image:: images/gain.png

The gain plot is the model's (doc/model.rst), with the parameters that the
model bench measured at each corner in the CI run of commit acd4b18
(2026-12-27). The model's gain row reads 39.73 to 40.03 dB over the four
corners in that run.

Operation
---------

The input chopper (chopper_in) swaps the electrodes onto the two input
capacitors Cin (104 units of 40 fF) at 50 kHz. A fully differential
folded-cascode OTA with one-unit feedback capacitors Cfb amplifies the
chopped signal by Cin/Cfb, the output chopper turns it back to baseband, and
an RC low-pass (1.5 MOhm in each leg, 6 pF across the outputs, corner about
6 kHz at tt with the OTA's output resistance, from the model) removes the OTA's offset and 1/f noise, which the output chopper has
moved to 50 kHz and its odd harmonics. Pseudo-resistors of 2 to 5 GOhm across
each Cfb set the OTA's input common mode. The channel's structure, its
budgets and its reset sequence are in doc/channel.rst.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level
     - Function
   * - INP, INN
     - in
     - 0.2 V to VDD - 0.2 V, of which at most 100 mV peak faster than 1 Hz
     - electrode inputs
   * - OUTP, OUTN
     - out
     - VOCM +- 0.125 V each
     - low-pass outputs, 1 pF each to VSS, no DC load
   * - CLK
     - in
     - 50 kHz, 50%
     - chopper clock
   * - EN
     - in
     - static
     - 0 holds the channel in reset, 1 runs it; reset ends 50 to 70 us
       after EN and the bias are both up, at a falling CLK edge
   * - IBIAS
     - in
     - 1 uA
     - bias current, sunk from VDD through a diode-connected PMOS
   * - VTEST
     - in
     - 0 to 100 mV
     - test injection level
   * - TEN
     - in
     - static
     - 1 enables the test mode, 0 holds the controller in reset
   * - TDI
     - in
     - changes at falling CLK edges
     - test command frames (doc/controller.rst)
   * - TDO
     - out
     - CMOS, sg13g2_buf_1
     - 1 after an accepted frame
   * - VDD, VSS
     - supply
     - 1.08 to 1.32 V
     - shared digital supply

TEN and TDI are tied low in normal use.

Modes
-----

Reset
   EN low holds RST high. The OTA sits as a unity-gain buffer at VOCM, both
   INP-side input switches are on so that AP and AN follow INP, INN is left
   open so that no DC current flows between the electrodes, and chopper_out
   is off so that the OTA's offset is stored on Cin. RST falls about 40 us
   after EN and BIASOK are both high, and the output is valid within 500 us
   of EN rising. A supply ramp, or IBIAS restored, with EN already high,
   starts the same way.

Run
   The channel amplifies INP - INN by 100. The output's DC level is VOCM,
   0.55 VDD, and each output swings +-125 mV, which covers +-2.5 mV at the
   input. The electrodes may carry a common mode of 0.2 V to VDD - 0.2 V, of
   which at most 100 mV peak may move faster than 1 Hz.

Test
   TEN high starts the test-mode controller (doc/controller.rst). It takes
   8-bit frames on TDI, one bit per CLK period, and drives the two Ctest units
   so that they inject a chopped charge that looks like a DC input of
   +-VTEST Ctest/Cin. The electrodes stay connected.

Test procedure
--------------

With the electrodes shorted through the tester's source resistance R_s
(10 kOhm in the testbench) and VTEST at 100 mV, the tester raises TEN at a
falling edge of CLK, sends a minus frame (1 10 0000 0), waits for the output
to settle and reads V-, then sends a plus frame (1 01 0000 0) and reads V+.
TDO must be high after each frame. Then

.. code-block:: text

   gain   = (V+ - V-) / (2 VTEST Ctest/Cin) / (1 + 4 R_s Cin / T)
   offset = (V+ + V-) / (2 gain)

with Ctest/Cin = 1/104, Cin = 104 units of about 40 fF and T = 20 us. The
second factor takes out the 0.85% that the injection gains over the signal
path, because it does not pass the electrodes.

Results
-------

Every figure comes from ``signoff run signoff/batchopexg.toml`` inside
``.ci/run`` on a fresh clone of commit acd4b18 on 2026-12-27 (spec/table.md
and spec/values.csv of that run, under build/signoff/batchopexg). "Extracted
core" means ota, cmfb and chopper_in from their extracted layouts
(capacitance only) and the other cells from their schematics. The white floor
is an estimate from .noise of the unchopped loop. CMRR and PSRR refer the
1 kHz output to the input by the nominal gain of 40 dB. The corners are tt, ss_hot
(85 C), ss_cold (-20 C, 1.08 V) and ff_cold (-20 C, 1.32 V).

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Result
     - Corner
     - Source
   * - DC gain, 1 mV in
     - 39.5 to 40.5 dB
     - 39.96 to 40.12 dB
     - all four
     - extracted core
   * - gain at 1 kHz, 2 mVpp
     - 39.5 to 40.5 dB
     - 39.80 to 40.05 dB
     - all four
     - extracted core
   * - DC gain, 2.5 mV in
     - 39.5 to 40.5 dB
     - 39.93 to 40.25 dB
     - all four
     - extracted core
   * - white noise floor (estimate)
     - at most 60 nV/rtHz
     - 37.1 nV/rtHz
     - ss_hot
     - extracted core
   * - integrated input noise, 0.5 Hz to 1 kHz
     - at most 2.5 uVrms (stretch)
     - 0.90 to 1.18 uVrms
     - all four
     - model
   * - residual offset, abs(mean) + 3 sigma
     - at most 50 uV
     - 1.13 uV
     - tt, 20 samples
     - extracted core
   * - CMRR at 1 kHz
     - at least 60 dB
     - 103.5 dB, worst of 20
     - tt, 20 samples
     - extracted core
   * - PSRR at 1 kHz
     - at least 60 dB
     - 103.6 dB, worst of 20
     - tt, 20 samples
     - extracted core
   * - supply current
     - at most 60 uA
     - 40.0 uA
     - tt
     - extracted core
   * - start-up from EN, output within 2%
     - at most 500 us
     - 196.2 us
     - worst of four
     - extracted core
   * - OTA loop phase margin, running loop (chopper phases held)
     - at least 55 deg
     - 128.9 deg; the reset configuration (unity-gain buffer) is not in this
       figure
     - worst of four
     - extracted core
   * - CMFB loop phase margin by double injection, running loop (chopper
       phases held)
     - at least 50 deg
     - 63.2 deg
     - worst of four
     - extracted core
   * - CMFB loop phase margin in reset, OTA a unity-gain buffer
     - at least 50 deg
     - 63.5 deg
     - worst of four
     - extracted core
   * - electrode current in reset, 300 mV between inputs
     - at most 100 nA
     - 0.69 nA
     - worst of four
     - extracted core
   * - model gain minus transistor gain
     - -0.2 to 0.2 dB
     - -0.048 to +0.009 dB
     - all four
     - model and extracted core
   * - test-mode gain against signal-path gain
     - -1 to 1 % (stretch)
     - 1.99 to 2.51 % (missed)
     - all four
     - extracted core, logic RTL
   * - channel logic timing, 5% derate
     - slack at least 0
     - setup 4.73 ns, hold 0.083 ns
     - slow and fast
     - routed channel logic

Every transient of that run ran to its end, and both configurations ended
SIGNOFF PASS. The test-mode gain
reads 2 to 2.5% high, mostly from 0.5 fF of coupling from each Ctest bottom
plate to the OTA input in the drawn chopper_in and from the injection's
timing against the input chopper (doc/design_notes.rst, Test mode), so a
tester should calibrate it against a signal-path measurement. The runs
outside CI are in doc/crossings.rst.

Area
----

Areas of the drawn cells, from ``signoff run signoff/core.toml`` in the CI
run of acd4b18 on 2026-12-27, and of the routed channel logic from its flow run
(doc/controller.rst). They are reported, not limited.

.. list-table::
   :header-rows: 1

   * - Cell
     - Area
     - Picture
   * - ota
     - 4710 um2
     - images/ota.png
   * - cmfb
     - 15056 um2
     - images/cmfb.png
   * - chopper_in
     - 1463 um2
     - images/chopper_in.png
   * - channel_logic (sg13g2_stdcell, 240 cells)
     - 141 um x 141 um die, 41% of the core filled
     - not drawn here

.. image:: images/ota.png
   :width: 32%
.. image:: images/cmfb.png
   :width: 32%
.. image:: images/chopper_in.png
   :width: 32%

Plots
-----

doc/datasheet_plots.py drew these from the waveforms of the CI run of
acd4b18 (2026-12-27): the model's gain against frequency with the parameters that the model bench
measured at each corner, start-up at tt with 2.5 mV in (extracted core), and
the input noise of the unchopped loop at ss_hot with the chopped floor
(extracted core).

.. image:: images/startup.png
.. image:: images/noise_ss_hot.png
