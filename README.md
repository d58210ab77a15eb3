# batchopexg

batchopexg is one channel of a chopper-stabilized, capacitively coupled biopotential amplifier for ECG and EMG on IHP SG13G2. The electrodes drive an input chopper at 50 kHz, cap_cmim input and feedback capacitors set a gain of 100 around a fully differential folded-cascode OTA, and an output chopper with an rppd/cap_cmim low-pass brings the signal back to baseband. The OTA's offset and 1/f noise are moved to the odd harmonics of the chopping frequency and filtered. It runs from the chip's 1.2 V digital supply (1.08 to 1.32 V) over -20 to 85 C.

Results and the build are described below once the first whole-channel run is recorded.

## Tools

The project needs xschem, ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with numpy and pytest, and `signoff`, the sign-off tool. Only a run whose last line reads SIGNOFF PASS is signed off.
