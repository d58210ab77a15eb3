The channel
===========

The channel is seven leaf cells joined in spice/batchopexg.spice: clock_gen,
and batchopexg_core with the other six, whose OTA inputs, OTA outputs and
common-mode control are ports so that a bench can open a loop. The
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

RST is high while EN or BIASOK is low. Once both are high, clock_gen
charges a 2.4 pF MIM capacitor through a stack of 16 long PMOS, and a Schmitt
trigger drops RST when it crosses the upper threshold, about 40 us later at tt, so that the supply, the
bias and the OTA inputs have settled before the loop opens. While RST is high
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
   * - INJP, INJN
     - in
     - static or sync to CLK
     - test injection switches, low in normal use
   * - VDD, VSS
     - supply
     - 1.08 to 1.32 V
     - shared digital supply

The channel has INJP and INJN as ports until the test controller joins it.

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
