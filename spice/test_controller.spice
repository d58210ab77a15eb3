* test-mode controller in d_cosim, with the kit's buffers on its outputs

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* Each controller in a deck needs its own irreversible place (index), or
* ngspice crashes at the second one. Only one of them may run with TEN high,
* because vlnggen's shim keeps the last outputs of all instances in one table.
.subckt test_controller CLK TEN TDI TDO INJP INJN VDD VSS index=1

.model controller_inputs adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=50p fall_delay=50p
.model controller_logic d_cosim simulation="$ROOT/build/cosim/test_controller_cosim.so"
+ delay=0.5n irreversible={index}
.model controller_outputs dac_bridge out_low=0 out_high={vdd} t_rise=0.2n t_fall=0.2n

* vector bits 2 to 0 (CLK TEN TDI in, TDO INJP INJN out)
ainputs [CLK TEN TDI] [clk_logic ten_logic tdi_logic] controller_inputs
alogic [clk_logic ten_logic tdi_logic] [tdo_logic injp_logic injn_logic] controller_logic
aoutputs [tdo_logic injp_logic injn_logic] [tdo_drive injp_drive injn_drive] controller_outputs

xbuffer_tdo TDO tdo_drive VDD VSS sg13g2_buf_1
xbuffer_injp INJP injp_drive VDD VSS sg13g2_buf_1
xbuffer_injn INJN injn_drive VDD VSS sg13g2_buf_1

.ends test_controller
