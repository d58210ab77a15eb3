The channel
===========

The channel is the channel logic (spice/channel_logic.spice) above the
analog channel, joined in spice/batchopexg.spice. The logic holds the reset
sequencer and the test-mode controller and drives RST, INJP and INJN. The
analog channel (batchopexg_channel) is clock_gen and batchopexg_core with the
other six leaf cells, whose OTA inputs, OTA outputs and common-mode control
are ports so that a bench can open a loop. The
electrodes reach chopper_in, which swaps INP and INN onto AP and AN at 50 kHz.
Cin (104 units of 40 fF) couples the chopped input into the OTA's inputs XP
and XN, and Cfb (one unit) closes the loop from each output back to the
opposite input, so the OTA amplifies the chopped input by Cin/Cfb. chopper_out
swaps YP and YN back onto ZP and ZN in step with chopper_in, and the low-pass
(two 1.5 MOhm rppd legs and 6 pF across the outputs) removes the square wave
that the OTA's offset and 1/f noise become. The feedback never crosses a
chopper, so the OTA output must settle within each 10 us half period.

The DC level of XP and XN comes from a pseudo-resistor across each Cfb, which
must also carry the input pair's gate current. Its gate bias PRB is made in
the ota by 400 copies of the device, diode-connected from VCM and fed about
7 pA each, so one device is 2 to 5 GOhm at every corner. Each pseudo-resistor
is two halves in series. The half on the Y side has its gate coupled to Y by
one unit capacitor, so it keeps its resistance while the output swings. That
gate is held near PRB by two minimum PMOS leakers, each gated and bodied by
its own end, so the pair conducts alike both ways.

Reset and start-up
------------------

RST is high while EN or BIASOK is low. The reset sequencer in the channel
logic sets it at once, and releases it by counting CLK: EN and BIASOK pass a
two-stage synchroniser on the rising edge, one more period is counted, and RST
falls at the next falling edge, 50 to 70 us after both are high, so that the
supply, the bias and the OTA inputs have settled before the loop opens (74.8
us after the start of the supply ramp at tt, where BIASOK rises at 5.3 us).
Inside clock_gen, RST sets the internal reset at once, but reset ends only
when both phases are off, in the break-before-make gap after the falling
edge. Leaving reset is then an ordinary change to phase 2, with its full gap
and a whole half period, whatever the delays of the logic. While RST is high
the reset switches short each Cfb, so the OTA sits as a unity-gain buffer at
VOCM, the INP-side switches of chopper_in are both on, so AP and AN sit
together at INP while INN is left open and no DC current flows between the
electrodes, and chopper_out is off, so the OTA's offset is stored on
Cin instead of being shorted out. BIASOK goes high once IBIAS flows through
the ota's bias branch.

Ports
-----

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
     - 0 holds the channel in reset, 1 runs it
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

Test mode
---------

In test mode the tester injects a known charge through the two Ctest units
of chopper_in (one cap_cmim unit each, on XP and XN) and reads the output.
It raises TEN, sends a plus frame (1 01 0000 0) on TDI, reads the output V+
once it has settled, then sends a minus frame (1 10 0000 0) and reads V-.
The controller then switches the bottom plate of each Ctest between VTEST
and VSS at every CLK edge, in step with the input chopper, which looks like
a DC input of +-VTEST Ctest/Cin (0.96 mV for VTEST = 100 mV). The inputs stay
connected and are shorted by the tester through its source resistance R_s.
The injection does not pass the electrodes, so it reads about 4 R_s Cin / T
more gain than the signal path, T being the chopper period. The tester
computes

.. code-block:: text

   gain   = (V+ - V-) / (2 VTEST Ctest/Cin) / (1 + 4 R_s Cin / T)
   offset = (V+ + V-) / (2 gain)

with Ctest/Cin = 1/104. For R_s = 10 kOhm and T = 20 us the correction is
0.85% at tt.

In simulation the channel logic is its RTL (rtl/channel_logic.sv with
rtl/reset_sequencer.sv and rtl/test_controller.sv) running in ngspice's
d_cosim. ``make cosim``, which ``make netlist`` runs, builds it with Verilator
through ngspice's vlnggen script into build/cosim. The wrapper
rtl/channel_logic_cosim.v gives it one input and one output vector, because
vlnggen orders single-bit ports in its own way. An adc_bridge reads CLK, TEN,
TDI, EN and BIASOK at VDD/2 with 50 ps of delay, d_cosim adds 0.5 ns, and a
dac_bridge with 0.2 ns edges drives cells from the kit's standard cell SPICE:
sg13g2_buf_1 on INJP, INJN and TDO, and sg13g2_buf_2 on RST. Verilator starts
every register at 0, which the sequencer reads as reset, so RST is high from
the first time point.

vlnggen's shim keeps the last outputs of all d_cosim instances in a deck in
one table, so a deck holds one logic instance. The startup bench, with two
channels, drives both from channel_logic_pair (rtl/channel_logic_pair_cosim.v),
one d_cosim instance with the signals of both channels in its vectors.

The test_mode testbench (benches/test_mode.sp) drives the channel through
the fixture's 10 kOhm electrodes, which are shorted, with VTEST = 100 mV. It
then measures the DC signal path in the same run. TEN and TDI move 100 ns
after a falling CLK edge.

.. list-table::
   :header-rows: 1

   * - Time
     - Event
   * - 14.87 us
     - TEN rises, slots end at 204.77 us and every 160 us after
   * - 204.77 us
     - minus frame accepted during start-up, TDO rises
   * - 444 to 524 us
     - V- read over 4 chopper periods
   * - 524.77 us
     - plus frame accepted after an idle slot
   * - 744 to 804 us
     - V+ read over 3 periods
   * - 804.87 us
     - TEN falls and 1 mV DC is applied
   * - 924 to 984 us
     - signal path read over 3 periods

TDO must stay high throughout both reads, or the run gives no figure. The
minus frame comes first, so that start-up and the frame share the first
200 us. The step to plus is the largest (200 mV at the output) and is given
11 periods. Plus comes before the signal path, whose output differs from it
by less than 2 mV, so the last step is small and the run is 120 us shorter
than with plus first (doc/design_notes.rst, Test mode). TEN falls as the DC
input arrives, so the end of the injection and the new input nearly cancel.
The post (``python3 -m batchopexg.post test_mode``) takes Cin/104 from one
cap_cmim unit that the deck charges at 1 V/us at the run's corner, and
prints gain_error_pct (test gain against the signal-path gain), offset_uv,
both gains in dB and the unit capacitance.

Results of ``signoff sim signoff/batchopexg.toml test_mode --corner CORNER``
on 2026-12-25, with the extracted ota, cmfb and chopper_in and the other
cells from their schematics:

.. list-table::
   :header-rows: 1

   * - Corner
     - gain_error_pct
     - offset_uv
     - Test gain
     - Signal-path gain
     - Cin unit
     - CPU
   * - tt
     - 2.49
     - -0.11
     - 40.289 dB
     - 40.075 dB
     - 40.61 fF
     - 257 s
   * - ss_hot
     - 2.01
     - -0.53
     - 40.138 dB
     - 39.966 dB
     - 44.60 fF
     - 238 s
   * - ss_cold
     - 2.08
     - -0.71
     - 40.170 dB
     - 39.991 dB
     - 44.58 fF
     - 242 s
   * - ff_cold
     - 2.35
     - -0.12
     - 40.327 dB
     - 40.125 dB
     - 36.62 fF
     - 261 s

Every frame was accepted and the injection had the right sign at every
corner. The test gain reads 2.0 to 2.5% above the signal path, outside the
+-1% of the test_gain row, which stands in signoff/pending. At tt, 1.5% of
it comes with the extracted chopper_in, which couples 0.505 fF (1.24% of
Ctest) from each Ctest bottom plate to its OTA input. On the schematic the
figure is 0.98%, and it depends on when the injection switches against the
input chopper (doc/design_notes.rst, Test mode).

CPU is the time of one single-threaded run, with a second run beside it.
The reads are not fully settled. From the trend of the last three periods
of each window, full settling would raise gain_error_pct by up to 0.11%
(ss_hot), and by 0.04% at tt. offset_uv is half the sum of two reads, so
their settling moves it by up to about 0.5 uV. The deck with plus first
read -0.53 uV at tt.

Changes to the planned leaf ports
---------------------------------

.. list-table::
   :header-rows: 1

   * - Cell
     - Change
     - Reason
   * - clock_gen
     - outputs PO1, PO1B, PO2, PO2B added
     - chopper_out needs phases of its own that are off during reset, so that
       YP and YN are not joined and the OTA offset is stored on Cin
   * - chopper_out
     - its PH1, PH1B, PH2, PH2B pins are wired to PO1, PO1B, PO2, PO2B
     - as above
   * - cmfb
     - output VCM added
     - the PRB replica needs the common-mode reference as its source
   * - ota
     - input VCM added
     - as above

The estimated wire loads in each schematic are capacitors marked
``lvs_ignore=open``. ``make lvs-netlist`` writes the netlists without them
into build/xschem/lvs/.

Input common mode
-----------------

A common-mode change at the electrodes that is faster than the
pseudo-resistors (about 1 Hz) reaches XP and XN through Cin at
Cin / (Cin + Cfb + Ctest + Cp), about 95%. At ss_cold the operating point
(stb_ota, schematic) has XP at 0.596 V and the tail at 0.202 V, and the tail
device needs about 0.1 V, so XP may fall by 0.1 V before the pair runs out of
headroom. Upward, the input cascodes ride on the tail and leave over 0.5 V.
The electrodes' moving common mode is therefore specified at 100 mV peak
about its DC level; slower changes are absorbed by the pseudo-resistors.
The common_mode run outside CI (doc/crossings.rst) applies a 1 kHz sine of
that amplitude at ss_cold.

Device models
-------------

Two facts about the kit's models were checked in block runs on the schematic
(characterisation decks run while designing, not kept in the project),
because the figures depend on them. The cap_cmim units draw mismatch in the mismatch
libraries (a two-seed run at tt gave Cin of 4254.4 and 4257.6 fF on one side).
Cin is an instance array of 104 separate units, each its own instance of the
kit's subcircuit with its own agauss draw; m copies would share one draw.
The rppd resistors do make noise: the low-pass
alone gave 222.6 nV/rtHz at its output at 1 kHz against 225.7 expected from
4kT times its two legs.
