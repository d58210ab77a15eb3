# batchopexg

batchopexg is one channel of a chopper-stabilized, capacitively coupled biopotential amplifier for ECG and EMG on IHP SG13G2. The electrodes drive an input chopper at 50 kHz, cap_cmim input and feedback capacitors set a gain of 100 around a fully differential folded-cascode OTA, and an output chopper with an rppd/cap_cmim low-pass brings the signal back to baseband. The OTA's offset and 1/f noise are moved to the odd harmonics of the chopping frequency, where the low-pass removes them. The channel runs from the chip's 1.2 V digital supply (1.08 to 1.32 V) over -20 to 85 C, with a 50 kHz clock and a 1 uA bias current from outside.

```
INP --10k--+                                     +--|Cfb|--+
           | chopper_in   AP   Cin        XP     |  pseudo-R |  YN       chopper_out       lowpass
           +--[TG x4]-----+--||------+-----+--[ota + cmfb]--+--------[TG x4]-----ZP--R--+-- OUTP
INN --10k--+  PH1/PH2     AN   Cin   |  XN     |             |  YP       PO1/PO2     ZN--R--+-- OUTN
              PN1/PN2          Ctest (VTEST/VSS, INJP/INJN)                        (Cf across OUTP-OUTN)
CLK, RST --> clock_gen --> PH1 PH2 (INP side), PN1 PN2 (INN side), PO1 PO2, complements
IBIAS (1 uA) --> ota bias --> BN, PRB, BIASOK ;  cmfb --> VCM, CMC
channel logic: EN, BIASOK --> reset_sequencer --> RST ;  TEN, TDI --> test_controller --> INJP, INJN (Ctest), TDO
```

The OTA with its bias (ota), the common-mode feedback (cmfb) and the input modulator (chopper_in) are drawn as Magic scripts in layout/ and every channel bench simulates their extracted netlists (capacitance only). clock_gen, cap_network, chopper_out and lowpass are simulated from their schematics. The channel logic (the reset sequencer and the test-mode controller) is simulated from its RTL in ngspice's d_cosim, with the kit's standard-cell buffers on its outputs.

| ota | cmfb | chopper_in |
|---|---|---|
| ![ota](doc/images/ota.png) | ![cmfb](doc/images/cmfb.png) | ![chopper_in](doc/images/chopper_in.png) |

The pictures are written by doc/layout_png.py from build/layout after `make layout`.

## Results

All figures below come from `.ci/run` on a fresh clone of commit acd4b18 on 2026-12-27: `signoff run signoff/batchopexg.toml` (build/signoff/batchopexg/spec/table.md and values.csv of that run) and, for the last three rows, `signoff run signoff/core.toml` in the same run. ota, cmfb and chopper_in are simulated from their extracted layouts (capacitance only) and clock_gen, cap_network, chopper_out and lowpass from their schematics, labelled "extracted core" below. signoff's table says "met on the schematic" for these rows, because kind models names every transistor figure so, while its notes list only the undrawn cells as simulated without a layout. The white floor is an estimate from .noise of the unchopped loop, as ngspice has no periodic noise analysis. CMRR and PSRR refer the 1 kHz output to the input by the nominal gain of 40 dB, which the gain rows hold within 0.5 dB. The channel logic (reset sequencer and test-mode controller) runs from its RTL in d_cosim inside every channel bench.

| Row | Limit | Figure | Corner | Source | Status |
|---|---|---|---|---|---|
| DC gain, 1 mV in (function_tt) | 39.5 to 40.5 dB | 40.07 dB | tt | extracted core | met |
| DC gain, 1 mV in (function) | 39.5 to 40.5 dB | 39.96 to 40.12 dB | all four | extracted core | met |
| gain at 1 kHz, 2 mVpp | 39.5 to 40.5 dB | 39.80 to 40.05 dB | all four | extracted core | met |
| white noise floor (estimate) | at most 60 nV/rtHz | 37.1 nV/rtHz | ss_hot | extracted core | met |
| residual offset, \|mean\| + 3 sigma | at most 50 uV | 1.13 uV | tt, 20 samples | extracted core | met |
| CMRR at 1 kHz | at least 60 dB | 103.5 dB worst | tt, 20 samples | extracted core | met |
| PSRR at 1 kHz | at least 60 dB | 103.6 dB worst | tt, 20 samples | extracted core | met |
| OTA loop phase margin, running loop (chopper phases held) | at least 55 deg | 128.9 deg worst of four; the reset configuration (unity-gain buffer) is not in this figure | all four | extracted core | met |
| CMFB loop phase margin, running loop (chopper phases held), by double injection | at least 50 deg | 63.2 deg worst | all four | extracted core | met |
| supply current | at most 60 uA | 40.0 uA | tt | extracted core | met |
| startup, EN late and EN tied high | at most 500 us | 196.2 us worst | all four | extracted core | met |
| model gain minus transistor gain | -0.2 to 0.2 dB | -0.048 to +0.009 dB | all four | model and extracted core | met |
| integrated input noise, 0.5 Hz to 1 kHz (stretch) | at most 2.5 uVrms | 0.90 to 1.18 uVrms | all four | model | met |
| test-mode gain against signal-path gain (stretch) | -1 to 1 % | 1.99 to 2.51 % | all four | extracted core, logic RTL | missed, pending |
| channel logic testbench failures and checks | 0, at least 100 | 0 of 56,196 | | RTL | met |
| channel logic outputs unknown after reset, RST included | 0 | 0 | | routed netlist | met |
| channel logic routing violations, setup and hold slack (5% derate) | 0, at least 0 ns | 0, 4.73 ns, 0.083 ns | slow and fast | routed | met |
| input DC level (project row) | at most 50 mV | 5.3 mV worst | all four | extracted core | met |
| input DC level, mismatch (project row) | at most 50 mV | 20.2 mV worst | tt, 20 samples | extracted core | met |
| CMFB loop phase margin in reset, OTA a unity-gain buffer (project row) | at least 50 deg | 63.5 deg worst | all four | extracted core | met |
| electrode current in reset, 300 mV between inputs (project row) | at most 100 nA | 0.69 nA worst | all four | extracted core | met |
| DC gain, 2.5 mV in (project row) | 39.5 to 40.5 dB | 39.93 to 40.25 dB | all four | extracted core | met |
| startup with 6 mV OTA offset (project row) | at most 500 us | 176.6 us | tt | extracted core | met |
| model gain at 1 kHz (project row) | 39.5 to 40.5 dB | 39.73 to 40.03 dB | all four | model | met |
| ota DC gain, cell alone (core.toml) | at least 70 dB | 76.6 to 80.6 dB | tt, ss_cold, ff_cold | extracted ota | met |
| cmfb VCM over VDD (core.toml) | 0.54 to 0.56 | 0.550 | tt, ss_cold, ff_cold | extracted cmfb | met |
| input switch on-resistance (core.toml) | at most 2 kOhm | 1.31 kOhm worst | tt, ss_cold, ff_cold | extracted chopper_in | met |

signoff/core.toml runs the kit's DRC and LVS on the three drawn cells (clean and matched) and its planted layout fault is caught; the four faults of batchopexg.toml were caught in the same CI run. Both configurations ended SIGNOFF PASS, and no transient stopped. That `.ci/run` took 60 minutes (3596 s in `make check`) on 8 cores and 429 CPU-minutes, over the 30 minutes and the 150 CPU-minutes aimed for, so a machine with 2 cores would not finish within CI's 120 minutes (signoff/pending, ci_wall_time). signoff/pending says why each open item is open, doc/crossings.rst holds the runs outside CI, and doc/datasheet.rst is the datasheet.

## Using it

| Command | What it does |
|---|---|
| `make cosim` | the channel logic for ngspice's d_cosim, built by Verilator into build/cosim, once for one channel and once for a pair (part of `make netlist`) |
| `make sim` | the channel at tt with a 1 mV input: prints gain, offset and supply current |
| `make layout` | the drawn cells' GDS into build/layout, from the Magic scripts in layout/ |
| `make layout-rules` | LU.b and the wide-metal spacing rules on every GDS in build/layout, with the location of each violation |
| `make controller-bench` | the channel logic's self-checking testbench (tests/controller/controller_tb.sv) on its RTL in Icarus, controller and reset sequencer: prints failures and checks |
| `make controller-flow` | the channel logic through the stock OpenROAD flow into build/controller_flow: prints routing violations and the worst setup and hold slack at the slow and fast corners |
| `make controller-reset` | the channel logic routed again into build/controller_reset, then its netlist in Icarus through a reset: prints the outputs left unknown |
| `make crossings` | the runs outside CI (crossing corners, input DC level over mismatch at ss_cold, overload, input common mode, 10 ms at full scale), recorded in doc/crossings.rst |
| `make release-sweep` | the first 150 us of a channel deck at every crossing and of 60 mismatch decks at tt on seeds that CI does not use, for the release of reset, recorded in doc/crossings.rst |
| `make check` | what CI runs: netlists, pytest, the drawn cells and their layout rules, then `signoff run` on every configuration in signoff/ |
| `python3 doc/datasheet_plots.py` | the datasheet's plots from the waveforms of the last `signoff run` (needs matplotlib, requirements-doc.txt) |

The project needs xschem, ngspice 45, Magic, KLayout, Icarus Verilog, Verilator with a C++ compiler, Yosys, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with numpy, pytest and KLayout's Python module (requirements.txt), and `signoff`, the sign-off tool. `.ci/run` installs the Python packages and checks that the rest is present. Only a `signoff run` whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the pending list, signoff/pending, which also lists every part of the specification that is not built yet.

## Layout of the tree

| Path | Contents |
|---|---|
| xschem/ | the seven leaf cells as xschem schematics |
| spice/batchopexg.spice | the channel, hand-written SPICE joining the leaf cells and the channel logic |
| spice/channel_logic.spice | the channel logic in d_cosim, with its bridges and buffers, for one channel and for a pair |
| rtl/ | the channel logic (reset sequencer and test-mode controller) in SystemVerilog, and its wrappers for d_cosim |
| flow/ | the channel logic's flow configuration, constraints, routing tracks, timing script and the script that runs them |
| layout/ | one Magic script for each drawn cell |
| benches/ | plain ngspice decks, one for each bench of the specification, and the block decks of the model bench |
| batchopexg/ | the figures computed from the benches' waveforms (Fourier gain, settling, chopped noise floor, phase margin, test-mode gain), the figures of the controller's flow, the model of the channel with its bench, and the layout rules script |
| signoff/ | the sign-off configurations (batchopexg.toml for the channel, core.toml for the drawn cells), the locked limits and the pending list |
| crossings/ | the configuration of the runs outside CI |
| tests/ | pytest for the measurement code and the model, its cases, the planted faults, and the channel logic's testbench, reset test and its planted case (tests/controller/) |
| doc/ | the datasheet, the channel, the test-mode controller, the model, the design review table, the design notes, the runs outside CI, and the scripts that draw the pictures in doc/images |
