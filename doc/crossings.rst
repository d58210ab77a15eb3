Runs outside CI
===============

``make crossings`` runs each block's shortest benches at the crossings of
the specification's ranges and a few longer cases, through
crossings/crossings.toml. The results below are from the run of 2026-12-25
on the channel with ota, cmfb and chopper_in from their extracted layouts
and the other cells from their schematics. Failures are recorded as they
came.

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
     - stopped at 70 us: timestep too small at node inp
     - 40.11
   * - tran_dc supply current, uA
     - 41.6
     - stopped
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
     - 67.5
     - 77.4
     - 102.3
   * - startup, EN late and tied high, us (at most 500)
     - late case fails: the output ends at 236.00 mV, just under the 236.0 mV
       that 39.5 dB gives with 2.5 mV in; tied high not judged in that run
     - 148.2 and 146.9
     - 166.2 and 175.8

The ss_cold_bcs stop and the ff_hot_low start-up miss are listed in
signoff/pending (timestep_inp, crossing_startup).

Longer cases
------------

.. list-table::
   :header-rows: 1

   * - Case
     - Corner
     - Result
   * - input DC level over 20 mismatch samples (stb_ota)
     - ss_cold
     - 9.8 mV at worst, every .op converged (limit 50 mV)
   * - overload: 2.5 mV, 10 mV from 300 to 500 us, then 2.5 mV; time from
       501 us to within 2% of the gain
     - tt
     - 454 us (at most 500 us, the start-up bound)
   * - overload, as above
     - ss_cold
     - fails: not within 2% of the gain by the end of the run, 1 ms after
       the step (listed as crossing_overload)
   * - common mode: 1 mV DC with a 1 kHz sine of 100 mV peak on both
       electrodes from 300 us, gain over the last 2 ms
     - ss_cold
     - 40.00 dB (39.5 to 40.5)
   * - full scale for 10 ms: gain over the last 10 periods, OTA input common
       mode against VCM and its drift over the last 5 ms
     - tt
     - FULLSCALE_RESULT

The common-mode case sets the input port's limit for a moving common mode
(doc/channel.rst): 100 mV peak at the electrodes, at ss_cold, where the tail
has the least headroom.
