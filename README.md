# batchopexg

batchopexg is one channel of a chopper-stabilized, capacitively coupled biopotential amplifier for ECG and EMG on IHP SG13G2. The electrodes drive an input chopper at 50 kHz, cap_cmim input and feedback capacitors set a gain of 100 around a fully differential folded-cascode OTA, and an output chopper with an rppd/cap_cmim low-pass brings the signal back to baseband. The OTA's offset and 1/f noise are moved to the odd harmonics of the chopping frequency, where the low-pass removes them. The channel runs from the chip's 1.2 V digital supply (1.08 to 1.32 V) over -20 to 85 C, with a 50 kHz clock and a 1 uA bias current from outside.

```
INP --10k--+                                     +--|Cfb|--+
           | chopper_in   AP   Cin        XP     |  pseudo-R |  YN       chopper_out       lowpass
           +--[TG x4]-----+--||------+-----+--[ota + cmfb]--+--------[TG x4]-----ZP--R--+-- OUTP
INN --10k--+   PH1/PH2    AN   Cin   |  XN     |             |  YP       PO1/PO2     ZN--R--+-- OUTN
                               Ctest (VTEST/VSS, INJP/INJN)                        (Cf across OUTP-OUTN)
CLK --> clock_gen --> PH1 PH1B PH2 PH2B, PO1 PO1B PO2 PO2B, RST
IBIAS (1 uA) --> ota bias --> BN, PRB, BIASOK ;  cmfb --> VCM, CMC ;  EN static pin
```

## Results

All figures below come from the schematic (the seven leaf cells netlisted from xschem, with estimated wire loads), in the `signoff run signoff/batchopexg.toml` of 2026-12-25 inside `.ci/run` on a fresh clone, taken from its spec/table.md. No layout is drawn yet, so no figure is from an extracted layout. The white floor is an estimate from .noise of the unchopped loop, as ngspice has no periodic noise analysis.

| Row | Limit | Figure | Corner | Source | Status |
|---|---|---|---|---|---|
| DC gain, 1 mV in (function_tt) | 39.5 to 40.5 dB | 40.03 dB | tt | schematic | met |
| DC gain, 1 mV in (function) | 39.5 to 40.5 dB | 39.91 to 40.09 dB | all four | schematic | met |
| gain at 1 kHz, 2 mVpp | 39.5 to 40.5 dB | 39.74 to 40.02 dB | all four | schematic | met |
| white noise floor (estimate) | at most 60 nV/rtHz | 52.8 nV/rtHz | ss_hot | schematic | met |
| residual offset, \|mean\| + 3 sigma | at most 50 uV | 0.77 uV | tt, 20 samples | schematic | met |
| CMRR at 1 kHz | at least 60 dB | 102.2 dB worst | tt, 20 samples | schematic | met |
| PSRR at 1 kHz | at least 60 dB | 98.2 dB worst | tt, 20 samples | schematic | met |
| OTA loop phase margin | at least 55 deg | 128.8 deg worst | all four | schematic | met |
| CMFB loop phase margin | at least 50 deg | 71.9 deg worst | all four | schematic | met |
| supply current | at most 60 uA | 39.6 uA | tt | schematic | met |
| startup, EN late and EN tied high | at most 500 us | 236.7 us worst | all four | schematic | met |
| input DC level (project row) | at most 50 mV | 15.9 mV worst | all four | schematic | met |
| input DC level, mismatch (project row) | at most 50 mV | 528.8 mV worst | tt, 20 samples | schematic | pending |
| DC gain, 2.5 mV in (project row) | 39.5 to 40.5 dB | 39.88 to 40.13 dB | all four | schematic | met |
| startup with 6 mV OTA offset (project row) | at most 500 us | 175.6 us | tt | schematic | met |
| model gain, controller and flow rows | | not built yet | | none | pending |

The whole `.ci/run` took 2344 s (39 minutes) on 8 cores, over the 30 minutes aimed for. signoff/pending says why each pending row is open.

## Using it

| Command | What it does |
|---|---|
| `make sim` | the channel at tt with a 1 mV input: prints gain, offset and supply current |
| `make layout-rules` | LU.b and the wide-metal spacing rules on every GDS in build/layout, with the location of each violation |
| `make check` | what CI runs: netlists, pytest, the drawn cells and their layout rules, then `signoff run` on every configuration in signoff/ |

The project needs xschem, ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with numpy, pytest and KLayout's Python module (requirements.txt), and `signoff`, the sign-off tool. `.ci/run` installs the Python packages and checks that the rest is present. Only a `signoff run` whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the pending list, signoff/pending, which also lists every part of the specification that is not built yet.

## Layout of the tree

| Path | Contents |
|---|---|
| xschem/ | the seven leaf cells as xschem schematics; xschem/generate/ holds the scripts that type out the generated ones |
| spice/batchopexg.spice | the channel, hand-written SPICE joining the leaf cells |
| benches/ | plain ngspice decks, one for each bench of the specification |
| batchopexg/ | the figures computed from the benches' waveforms (Fourier gain, settling, chopped noise floor, phase margin) and the layout rules script |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | pytest for the measurement code, its cases, and the planted faults |
| doc/ | the design review table and the design notes |
