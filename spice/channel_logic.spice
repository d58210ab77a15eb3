* channel logic in d_cosim, with the kit's buffers on its outputs

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* RST drives the reset switches of the capacitor network and about 16 gates
* of the clock generator, so it gets the stronger buffer.
.subckt channel_logic CLK EN BIASOK TEN TDI TDO INJP INJN RST VDD VSS

.model logic_inputs adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=50p fall_delay=50p
.model logic_block d_cosim simulation="$ROOT/build/cosim/channel_logic_cosim.so" delay=0.5n
.model logic_outputs dac_bridge out_low=0 out_high={vdd} t_rise=0.2n t_fall=0.2n

* vector bits 4 to 0 in, 3 to 0 out
ainputs [CLK TEN TDI EN BIASOK] [clk_logic ten_logic tdi_logic en_logic biasok_logic] logic_inputs
alogic [clk_logic ten_logic tdi_logic en_logic biasok_logic] [tdo_logic injp_logic injn_logic rst_logic] logic_block
aoutputs [tdo_logic injp_logic injn_logic rst_logic] [tdo_drive injp_drive injn_drive rst_drive] logic_outputs

xbuffer_tdo TDO tdo_drive VDD VSS sg13g2_buf_1
xbuffer_injp INJP injp_drive VDD VSS sg13g2_buf_1
xbuffer_injn INJN injn_drive VDD VSS sg13g2_buf_1
xbuffer_rst RST rst_drive VDD VSS sg13g2_buf_2

.ends channel_logic

* Two channels in one d_cosim instance. vlnggen's shim keeps one output table
* for every d_cosim instance in a deck, so a deck with two channels must use
* this pair in place of two channel_logic instances.
.subckt channel_logic_pair CLK1 EN1 BIASOK1 TEN1 TDI1 TDO1 INJP1 INJN1 RST1
+ CLK2 EN2 BIASOK2 TEN2 TDI2 TDO2 INJP2 INJN2 RST2 VDD VSS

.model pair_inputs adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=50p fall_delay=50p
.model pair_block d_cosim simulation="$ROOT/build/cosim/pair/channel_logic_pair_cosim.so" delay=0.5n
.model pair_outputs dac_bridge out_low=0 out_high={vdd} t_rise=0.2n t_fall=0.2n

* vector bits 9 to 5 and 7 to 4 for the first channel, 4 to 0 and 3 to 0 for the second
ainputs [CLK1 TEN1 TDI1 EN1 BIASOK1 CLK2 TEN2 TDI2 EN2 BIASOK2]
+ [clk1_logic ten1_logic tdi1_logic en1_logic biasok1_logic clk2_logic ten2_logic tdi2_logic en2_logic biasok2_logic] pair_inputs
alogic [clk1_logic ten1_logic tdi1_logic en1_logic biasok1_logic clk2_logic ten2_logic tdi2_logic en2_logic biasok2_logic]
+ [tdo1_logic injp1_logic injn1_logic rst1_logic tdo2_logic injp2_logic injn2_logic rst2_logic] pair_block
aoutputs [tdo1_logic injp1_logic injn1_logic rst1_logic tdo2_logic injp2_logic injn2_logic rst2_logic]
+ [tdo1_drive injp1_drive injn1_drive rst1_drive tdo2_drive injp2_drive injn2_drive rst2_drive] pair_outputs

xbuffer_tdo1 TDO1 tdo1_drive VDD VSS sg13g2_buf_1
xbuffer_injp1 INJP1 injp1_drive VDD VSS sg13g2_buf_1
xbuffer_injn1 INJN1 injn1_drive VDD VSS sg13g2_buf_1
xbuffer_rst1 RST1 rst1_drive VDD VSS sg13g2_buf_2
xbuffer_tdo2 TDO2 tdo2_drive VDD VSS sg13g2_buf_1
xbuffer_injp2 INJP2 injp2_drive VDD VSS sg13g2_buf_1
xbuffer_injn2 INJN2 injn2_drive VDD VSS sg13g2_buf_1
xbuffer_rst2 RST2 rst2_drive VDD VSS sg13g2_buf_2

.ends channel_logic_pair
