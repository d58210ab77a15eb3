The model
=========

The model (batchopexg/model.py) computes the channel's gain, noise, residual
offset, ripple and supply coupling from a few parameters, each measured on a
block of the channel at the same corner. The model bench
(batchopexg/model_bench.py, bench ``model`` in signoff/batchopexg.toml) runs
those block decks through the corner's models and the bench's netlist (ota,
cmfb and chopper_in extracted, the other cells from their schematics), writes
the parameters to model_parameters.json in its run folder, evaluates the
model, and then runs the channel on transistors with benches/tran_dc.sp. No
parameter is taken from the channel's own result. Every ngspice run has one
thread, and a run that stops, prints an error or reaches its operating point
only by ngspice's transient fallback fails the bench.

Gain
----

The input chopper turns a DC input into a square wave of period T = 20 us.
Each half period starts with a step of twice the signal, which the electrodes
and the closed loop follow with time constants tau_e and tau_cl, and the
pseudo-resistors drain Cfb a little before the next step::

   N       = Cin / Cfb
   beta    = Cfb / Ctotal               Ctotal = Cin + Cfb + Ctest + Cp
   T0      = beta A0
   tau_cl  = 1 / (2 pi beta GBW)
   h       = T / (2 R Cfb)
   R_cl    = Rout / (1 + T0)            the ota's output within the loop
   tau_lp  = 2 (R_lp + R_cl) C_lp

   G(f) = N / (1 + 1/T0) x (1 - 4 (tau_cl + tau_e) / T) x (1 - h^2/12)
          x 1 / sqrt(1 + (2 pi f tau_lp)^2)

The error area of one step is 2 V tau, so settling costs 4 tau / T. The droop
makes each half period an exponential that falls by h, whose mean is short by
h^2/12. At DC the low-pass factor is exactly one. ``model_gain_db`` is
G(1 kHz), the gain that the specification names. ``gain_error_db`` is G(0)
less the DC gain of the transistor run, which tran_dc's post takes as the
output over the input, each averaged over the last 10 chopper periods.

The ota is measured with the demodulator open. In the chopped loop the
demodulator's far side and the low-pass hold the value each output settles
to, so the low-pass resistors draw nothing once an output has settled.
Left on in a static run, their 1.5 MOhm would load the ota above 8 kHz, and
the loop gain at the chopper frequency would read about 3 (stb_ota reads 3.2
at 50 kHz at tt), which the chopped channel never has. They do pull each
output toward its final value while it settles, which the model leaves out,
so its settling loss is slightly high.

Noise
-----

Everything between the choppers is folded from the odd harmonics of the
chopper frequency to baseband::

   fold(S) = sqrt( sum over odd k of 8 / (pi^2 k^2) S(k x 50 kHz) )

The ota's input-referred spectrum S_ota comes from .noise at its gates and is
referred to the electrodes by (Ctotal / Cin)^2. Each pseudo-resistor puts
4kT/R into a virtual ground, which is 4kT/R / (2 pi f Cin)^2 at the input.
The sum runs to k = 15 from the measured spectrum. The harmonics above take
the density at k = 15, so that the weights add up to one and a flat spectrum
folds to itself. The input switches and the low-pass are outside the
choppers::

   S_in = fold((Ctotal/Cin)^2 S_ota)^2 + fold(2 x 4kT/R / (2 pi f Cin)^2)^2
          + 4kT x 2 Ron + 4kT x 2 R_lp / G(0)^2
   noise_int_uv = sqrt(S_in) x sqrt(1000 Hz - 0.5 Hz)

The baseband is white, since the ota's 1/f noise is left only where it
reaches the harmonics. As in the noise bench, the electrodes are taken as
noiseless.

Offset, ripple and supply
-------------------------

A charge Q coupled onto XP and not onto XN when phase 1 begins, and taken
back when it ends, is Q / (2 Cin) of input offset. The same charge on AP or
AN is drained by the electrodes within tau_e, which leaves 2 Q tau_e / (Cin
T). The ota's own offset reaches its outputs at unity gain and is demodulated
into a square wave, of which only the phase asymmetry delta (on time of PO1
less that of PO2, over T) is left at DC::

   offset = Qx / (2 Cin) + 2 Qa tau_e / (Cin T) + Vos delta / G(0)
   Qx, Qa = VDD x (phase-line capacitance onto XP less XN, AP less AN)

For a DC input V at the electrodes the output carries the ota offset at the
chopper frequency and, at twice it, the settling error and the droop
sawtooth, which lie in quadrature::

   ripple = 4/pi |Vos| |H_lp(50 kHz)|
            + sqrt( (8 G(0) V (tau_cl + tau_e) / T)^2 + (h G(0) V / pi)^2 ) |H_lp(100 kHz)|

with V = 1 mV, as in tran_dc. The phase lines swing with VDD, so they couple
the supply in the same way, and the ota's supply gain Aps passes the output
phases as its offset does::

   supply = Cx / (2 Cin) + 2 Ca tau_e / (Cin T) + (Aps / A0) (Ctotal / Cin) delta

Parameters
----------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Deck
     - Measured as
   * - Cin, Cfb, Ctotal, R
     - benches/model_caps.sp: the core with its choppers held in phase 1
       (benches/fixture_static.spice), OTA inputs and outputs held at AC
       through 1 F
     - the imaginary part of the current into XP less XN at 1 kHz, with
       1 V between the electrodes, between YP and YN, and between XP and XN;
       R from the real part with YP and YN driven
   * - tau_e
     - benches/model_caps.sp, electrodes driven through 10 kOhm and their
       0.5 pF pads
     - the phase delay of that current at 100 kHz
   * - A0, GBW, Rout, Vos, Aps, S_ota
     - benches/model_ota.sp: the same core with the demodulator open, the
       gates driven through 1 F and fed at DC from the opposite outputs
       through 1 GH
     - A0 = abs(A) at 100 Hz, GBW = f / Im(1/A) at 10 kHz, Rout from a
       differential current at 100 Hz, Vos from .op, Aps with a 1 kHz supply
       source, S_ota from .noise referred to the gates
   * - Ron
     - benches/cell_chopper_in.sp
     - 1 uA through the INP to AP switch at mid-supply
   * - R_lp, C_lp
     - benches/model_lowpass.sp: chopper_out in phase 1, lowpass, 1 pF on
       each output
     - R_lp per leg, output switch included, from 10 mV across both legs;
       C_lp from the differential current at 1 kHz (the 6 pF and half of each
       output's load)
   * - delta
     - benches/model_clock.sp: clock_gen driving both choppers, with its
       reset ramp held at the top so the phases run at once
     - on times of PO1 and PO2 over the last two periods
   * - Cx, Ca
     - the extracted chopper_in in the bench's netlist
     - its capacitors from the eight phase lines onto XP, XN, AP and AN,
       positive for the lines that rise as phase 1 begins

The bench also prints the delay from each PH edge to its PO edge
(``skew_ns``), which the model does not use.

Model against transistors
-------------------------

The figures below are from ``signoff run signoff/batchopexg.toml --only spec
--items 'model_gain*'`` on 2026-12-25, with ota, cmfb and chopper_in from
their extracted layouts and clock_gen, cap_network, chopper_out and lowpass
from their schematics. The transistor column is the bench's own tran_dc run
on that netlist, and its ripple is the sum of the output's amplitudes at
50 kHz and 100 kHz over the last 10 chopper periods.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - model DC gain, dB
     - 40.06
     - 39.91
     - 40.02
     - 40.10
   * - transistor DC gain (tran_dc), dB
     - 40.07
     - 39.96
     - 39.99
     - 40.13
   * - gain_error_db (row model_gain, +-0.2)
     - -0.007
     - -0.050
     - +0.024
     - -0.029
   * - model_gain_db at 1 kHz (row model_gain_own, 39.5 to 40.5)
     - 39.95
     - 39.73
     - 39.86
     - 40.03
   * - noise_int_uv (row noise_integrated, stretch, at most 2.5)
     - 1.03
     - 1.18
     - 0.98
     - 0.90
   * - model white floor, nV/rtHz
     - 32.5
     - 37.4
     - 31.0
     - 28.4
   * - ripple, model and transistors, uV
     - 341 and 300
     - 247 and 247
     - 278 and 252
     - 703 and 608
   * - CPU of the block runs and of tran_dc, s
     - 15 and 140
     - 14 and 127
     - 16 and 129
     - 15 and 141

The model's ripple is the higher one because it leaves out the low-pass's
pull on the outputs while they settle. The transistors' 14 to 33 uV at 50 kHz
come from differences between the two half periods, which the model, with no
mismatch and a phase asymmetry under 0.02%, does not produce.

At ss_hot the noise bench (.noise of the unchopped closed loop, truncated at
k = 15, low-pass left out) read 37.13 nV/rtHz in a ``signoff sim`` of the same
day, against 37.37 from the model, of which the low-pass adds 2.65.

The offset and supply figures print as zero to within rounding at every
corner. The extracted chopper_in has no phase-line capacitance onto XP or
XN, the pairs onto AP and AN are equal and cancel, and the ota's offset in a
netlist without mismatch is under 10 pV. They are no estimate of the offset,
cmrr and psrr rows, which rest on mismatch over 20 samples and are not
modelled.

The planted fault tests/faults/model_cin_tenth_units.patch draws Cin with 10
units in place of 104. The model bench measures Cin from the netlist, so
model_gain_own fails. That row now reads the bench model_own, the same block
runs and model without the channel's transient (``python3 -m
batchopexg.model_bench --model-only``), so the fault costs no transient of
the channel; the run below was made when the row still read the model
bench. In a copy of the project with the patch and ``make
netlist``, ``signoff run signoff/batchopexg.toml --only spec --items
model_gain_own`` read 19.79 to 19.90 dB at the four corners (the transistors
read 19.93 to 19.96 dB at DC). The faults check itself was not run here.
