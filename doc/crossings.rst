Runs outside CI
===============

``make crossings`` runs each block's shortest benches at the crossings of
the specification's ranges and a few longer cases, through
crossings/crossings.toml. The results below are from the run of 2026-12-27
(``make crossings`` on commit acd4b18, 68 minutes on 8 cores) on the channel
with ota, cmfb and chopper_in from their extracted layouts and the other
cells from their schematics. Failures are recorded as they came.

Crossing corners
----------------

ff_hot_low is fast devices at 85 C and 1.08 V with passives at bcs;
ss_cold_bcs is slow devices at -20 C and 1.08 V with passives at bcs;
ff_cold_wcs is fast devices at -20 C and 1.32 V with passives at wcs.

.. list-table::
   :header-rows: 1

   * - Bench
     - ff_hot_low
     - ss_cold_bcs
     - ff_cold_wcs
   * - tran_dc gain, dB (39.5 to 40.5)
     - 40.04
     - 40.00
     - 40.10
   * - tran_dc supply current, uA
     - 41.6
     - 36.8
     - 41.9
   * - stb_ota phase margin, deg (at least 55)
     - 129.1
     - 132.0
     - 132.2
   * - stb_ota input DC level, mV (at most 50)
     - 2.6
     - 4.4
     - 2.6
   * - stb_cmfb phase margin, deg (at least 50)
     - 66.2
     - 73.5
     - 59.6
   * - stb_cmfb_reset phase margin, deg (at least 50)
     - 57.2
     - 87.8
     - 73.9
   * - startup with 2.5 mV in, EN late and tied high, us (at most 500)
     - fails: the output ends at 235.93 mV, below the 236.0 mV that 39.5 dB
       gives with 2.5 mV in, and still falls about 0.3 mV every 100 us
     - 149.0 and 149.6
     - 186.2 and 195.6

At ff_hot_low the channel reads 40.04 dB with 1 mV in but only about
39.5 dB with 2.5 mV in, still falling at the end of the 600 us run: at the
low supply and 85 C the full-scale swing loses gain. CI's corners do not
include this crossing (gain_fullscale reads 39.93 to 40.25 dB at tt, ss_hot,
ss_cold and ff_cold). It is listed in signoff/pending as crossing_startup.

CMFB loop at the other crossings
--------------------------------

stb_cmfb and stb_cmfb_reset take the common-mode loop gain at CMC by double
injection, with the chopper phases held (running) and with the OTA a
unity-gain buffer through the reset switches (reset). Passives follow the
process corner (ss with wcs, ff with bcs). Both rows need at least 50 deg.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process, supply, temperature
     - Running, deg
     - Reset, deg
   * - ff_hot
     - ff, 1.32 V, 85 C
     - 64.4
     - 54.2
   * - ff_cold_low
     - ff, 1.08 V, -20 C
     - 67.8
     - 72.9
   * - tt_cold_high
     - tt, 1.32 V, -20 C
     - 65.3
     - 72.0
   * - tt_hot_high
     - tt, 1.32 V, 85 C
     - 67.6
     - 60.0
   * - tt_cold_low
     - tt, 1.08 V, -20 C
     - 71.5
     - 112.7
   * - tt_hot_low
     - tt, 1.08 V, 85 C
     - 70.7
     - 68.7
   * - ss_cold_high
     - ss, 1.32 V, -20 C
     - 68.0
     - 87.3
   * - ss_hot_high
     - ss, 1.32 V, 85 C
     - 70.2
     - 67.2

The worst running figure over all crossings is 59.6 deg at ff_cold_wcs and
the worst in reset 54.2 deg at ff_hot.

Longer cases
------------

.. list-table::
   :header-rows: 1

   * - Case
     - Corner
     - Result
   * - input DC level over 20 mismatch samples (stb_ota)
     - ss_cold
     - 29.0 mV at worst, 1.4 to 29.0 mV, every .op converged (limit 50 mV)
   * - overload: 2.5 mV, 10 mV from 300 to 500 us, then 2.5 mV; time from
       501 us until the unaveraged output stays within 2% of its final value
     - tt
     - 454 us
   * - overload, as above
     - ss_cold
     - fails: the mean output is back within 0.5% of 250 mV by 700 us, but a
       50 kHz ripple of +-4.0% stays on the output (+-0.3% before the step)
       and decays slowly (+-2.5% at 1.5 ms), so the output is not within 2%
       by the end of the run
   * - common mode: 1 mV DC with a 1 kHz sine of 100 mV peak on both
       electrodes from 300 us, gain over the last 2 ms
     - ss_cold
     - 40.00 dB (39.5 to 40.5)
   * - full scale (2.5 mV) for 10 ms: gain over the last 10 periods, OTA
       input common mode against VCM and its drift over the last 5 ms
     - tt
     - 40.08 dB (the output held 252.4 mV from 1 ms to 10 ms). The OTA input
       common mode sits 20.5 mV above VCM at 10 ms and still rises, 1.03 mV/ms
       over the last 5 ms and 0.74 mV/ms over the last 2 ms. Its rise falls
       by about 30% every 2 ms, so it heads for about 24 mV above VCM, inside
       the 50 mV of the input DC level row

The common-mode case sets the input port's limit for a moving common mode
(doc/channel.rst): 100 mV peak at the electrodes, at ss_cold, where the tail
has the least headroom. The overload miss at ss_cold is listed in
signoff/pending as crossing_overload.

Release of reset
----------------

``make release-sweep`` runs the first 150 us of a channel deck (inputs
shorted, EN high through the supply ramp) at every corner of
crossings/crossings.toml and over 60 mismatch samples at tt on the seeds that
``--seed 1`` draws (10001 to 10060), which CI does not use. It reads when RST
falls and how long the first INN-side phase after it lasts, so a runt phase
at the release would show. The run of 2026-12-27 on commit acd4b18 took
about 12 minutes on 8 cores, with the extracted core as above.

.. list-table::
   :header-rows: 1

   * - Runs
     - Stopped
     - RST falls
     - First phase after reset
   * - 13 corners (tt, ss_cold and the 11 crossings)
     - none
     - 74.771 us at each
     - 9.987 to 9.994 us (at least 9.9)
   * - 60 mismatch samples at tt
     - none
     - 74.771 us at each
     - 9.990 to 9.992 us

BIASOK rises before the second rising CLK edge (24.77 us) at every corner,
so RST falls at the same falling edge everywhere. The first phase is the
10 us half period less the break-before-make gap.
