# batchopexg

batchopexg is one channel of a chopper-stabilized, capacitively coupled biopotential amplifier for ECG and EMG on IHP SG13G2. The electrodes drive an input chopper at 50 kHz, cap_cmim input and feedback capacitors set a gain of 100 around a fully differential folded-cascode OTA, and an output chopper with an rppd/cap_cmim low-pass brings the signal back to baseband. The OTA's offset and 1/f noise are moved to the odd harmonics of the chopping frequency, where the low-pass removes them. The channel runs from the chip's 1.2 V digital supply (1.08 to 1.32 V) over -20 to 85 C, with a 50 kHz clock and a 1 uA bias current from outside.

```
INP --10k--+                                     +--|Cfb|--+
           | chopper_in   AP   Cin        XP     |  pseudo-R |  YN       chopper_out       lowpass
           +--[TG x4]-----+--||------+-----+--[ota + cmfb]--+--------[TG x4]-----ZP--R--+-- OUTP
INN --10k--+  PH1/PH2     AN   Cin   |  XN     |             |  YP       PO1/PO2     ZN--R--+-- OUTN
              PN1/PN2          Ctest (VTEST/VSS, INJP/INJN)                        (Cf across OUTP-OUTN)
CLK --> clock_gen --> PH1 PH2 (INP side), PN1 PN2 (INN side), PO1 PO2, complements, RST
IBIAS (1 uA) --> ota bias --> BN, PRB, BIASOK ;  cmfb --> VCM, CMC ;  EN static pin
TEN, TDI --> test_controller --> INJP, INJN (Ctest) ;  TDO
```

The OTA with its bias (ota), the common-mode feedback (cmfb) and the input modulator (chopper_in) are drawn as Magic scripts in layout/ and every channel bench simulates their extracted netlists (capacitance only). clock_gen, cap_network, chopper_out and lowpass are simulated from their schematics. The test-mode controller is simulated from its RTL in ngspice's d_cosim, with the kit's standard-cell buffers on its outputs.

| ota | cmfb | chopper_in |
|---|---|---|
| ![ota](doc/images/ota.png) | ![cmfb](doc/images/cmfb.png) | ![chopper_in](doc/images/chopper_in.png) |

The pictures are written by doc/layout_png.py from build/layout after `make layout`.

## Results

RESULTS_TABLE

## Using it

| Command | What it does |
|---|---|
| `make cosim` | the test-mode controller for ngspice's d_cosim, built by Verilator into build/cosim (part of `make netlist`) |
| `make sim` | the channel at tt with a 1 mV input: prints gain, offset and supply current |
| `make layout` | the drawn cells' GDS into build/layout, from the Magic scripts in layout/ |
| `make layout-rules` | LU.b and the wide-metal spacing rules on every GDS in build/layout, with the location of each violation |
| `make controller-bench` | the test-mode controller's self-checking testbench (tests/controller/controller_tb.sv) on its RTL in Icarus: prints failures and checks |
| `make controller-flow` | the controller through the stock OpenROAD flow into build/controller_flow: prints routing violations and the worst setup and hold slack at the slow and fast corners |
| `make controller-reset` | the controller routed again into build/controller_reset, then its netlist in Icarus through a reset: prints the outputs left unknown |
| `make crossings` | the runs outside CI (crossing corners, input DC level over mismatch at ss_cold, overload, input common mode, 10 ms at full scale), recorded in doc/crossings.rst |
| `make check` | what CI runs: netlists, pytest, the drawn cells and their layout rules, then `signoff run` on every configuration in signoff/ |

The project needs xschem, ngspice 45, Magic, KLayout, Icarus Verilog, Verilator with a C++ compiler, Yosys, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with numpy, pytest and KLayout's Python module (requirements.txt), and `signoff`, the sign-off tool. `.ci/run` installs the Python packages and checks that the rest is present. Only a `signoff run` whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the pending list, signoff/pending, which also lists every part of the specification that is not built yet.

## Layout of the tree

| Path | Contents |
|---|---|
| xschem/ | the seven leaf cells as xschem schematics |
| spice/batchopexg.spice | the channel, hand-written SPICE joining the leaf cells and the controller |
| spice/test_controller.spice | the test-mode controller in d_cosim, with its bridges and buffers |
| rtl/ | the test-mode controller in SystemVerilog, and its wrapper for d_cosim |
| flow/ | the controller's flow configuration, constraints, routing tracks, timing script and the script that runs them |
| layout/ | one Magic script for each drawn cell |
| benches/ | plain ngspice decks, one for each bench of the specification, and the block decks of the model bench |
| batchopexg/ | the figures computed from the benches' waveforms (Fourier gain, settling, chopped noise floor, phase margin, test-mode gain), the figures of the controller's flow, the model of the channel with its bench, and the layout rules script |
| signoff/ | the sign-off configurations (batchopexg.toml for the channel, core.toml for the drawn cells), the locked limits and the pending list |
| crossings/ | the configuration of the runs outside CI |
| tests/ | pytest for the measurement code and the model, its cases, the planted faults, and the controller's testbench and reset test (tests/controller/) |
| doc/ | the channel, the test-mode controller, the model, the design review table, the design notes, the runs outside CI and the layout pictures |
