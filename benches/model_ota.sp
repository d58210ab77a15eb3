* batchopexg model_ota: the ota in the channel, open loop, with its load as the chopped loop sees it
.include spice/batchopexg.spice
.include benches/fixture_static.spice

* The core with the demodulator open and its far side at VCM. In the chopped
* loop the demodulator's far side and the low-pass hold the value that each
* output settles to, so they draw nothing once it has settled (and hasten the
* settling a little, which the model leaves out). Left on in a static run,
* their 1.5 MOhm would load the ota at every frequency above 8 kHz.
.subckt model_core INP INN OUTP OUTN PH1 PH1B PH2 PH2B PN1 PN1B PN2 PN2B PO1 PO1B PO2 PO2B RST BIASOK
+ IBIAS VTEST INJP INJN XP XN XPG XNG YP YN CMC CMCG VDD VSS
xchopin INP INN AP AN XP XN PH1 PH1B PH2 PH2B PN1 PN1B PN2 PN2B INJP INJN VTEST VDD VSS chopper_in
xcaps AP AN XP XN YP YN RST PRB VDD VSS cap_network
xota XPG XNG YP YN CMCG IBIAS BN PRB BIASOK VCM VDD VSS ota
xcmfb YP YN CMC BN VCM VDD VSS cmfb
xchopout YP YN VCM VCM VSS VDD VSS VDD VDD VSS chopper_out
vopenp OUTP VCM 0
vopenn OUTN VCM 0
.ends model_core

vinp elp 0 {vdd/2}
vinn eln 0 {vdd/2}
relectp elp inp 10k
relectn eln inn 10k

* gates: DC from the opposite output through 1 GH, so the ota sits at its
* own offset; AC from vdrive through 1 F, XNG held
vdrive drive 0 dc 0 ac 1
lgatep yn xpg 1g
lgaten yp xng 1g
cgatep drive xpg 1
cgaten 0 xng 1

* test current into the outputs, off until the output resistance run
iout yp yn dc 0 ac 0

xdut inp inn outp outn ph1 ph1b ph2 ph2b pn1 pn1b pn2 pn2b po1 po1b po2 po2b rst biasok ibias 0 0 0
+ xp xn xpg xng yp yn cmc cmc vdd 0 model_core

.control
set wr_singlescale
set wr_vecnames
op
let offset = v(yp) - v(yn)
echo "offset $&offset" > model_ota_op.txt

ac dec 20 100 100meg
let gain_re = real((v(yp) - v(yn)) / (v(xpg) - v(xng)))
let gain_im = imag((v(yp) - v(yn)) / (v(xpg) - v(xng)))
wrdata model_ota_gain.dat gain_re gain_im

noise v(yp, yn) vdrive dec 20 10k 10meg
setplot noise1
wrdata model_ota_noise.dat inoise_spectrum

* differential output impedance, gates held
alter @vdrive[acmag] = 0
alter @iout[acmag] = 1
ac lin 1 100 100
let out_re = real(v(yp) - v(yn))
let out_im = imag(v(yp) - v(yn))
echo "output_re $&out_re" >> model_ota_op.txt
echo "output_im $&out_im" >> model_ota_op.txt

* supply to differential output, gates held
alter @iout[acmag] = 0
alter @vsupply[acmag] = 1
ac lin 1 1k 1k
let supply_re = real(v(yp) - v(yn))
let supply_im = imag(v(yp) - v(yn))
echo "supply_re $&supply_re" >> model_ota_op.txt
echo "supply_im $&supply_im" >> model_ota_op.txt
.endc
.end
