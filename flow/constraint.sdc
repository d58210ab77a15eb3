# channel_logic constraints
# CLK runs at 50 kHz, but a 20 us constraint would pass any broken path. The
# clock is constrained at 20 ns, a rate these cells reach easily at the slow
# corner, so positive setup slack leaves three orders of magnitude of margin at
# 50 kHz. Hold does not depend on the period.
current_design channel_logic

set period 20.0

create_clock -name CLK -period $period [get_ports CLK]
set_clock_uncertainty 0.2 [get_clocks CLK]
set_clock_transition 0.2 [get_clocks CLK]

# tester inputs and the chopper switches
set_input_delay [expr {0.2 * $period}] -clock CLK [get_ports {TEN TDI}]
set_input_transition 0.2 [get_ports {TEN TDI}]
set_output_delay [expr {0.2 * $period}] -clock CLK [get_ports {TDO INJP INJN}]
set_load 0.02 [get_ports {TDO INJP INJN}]

# reset sequencer
# EN and BIASOK come from a pin and from the bias cell, with no relation to
# CLK. They reach only the asynchronous clears of the sequencer's registers,
# and as they rise only the synchroniser's first stage has a 1 at its input,
# so every path from them is false.
set_input_transition 0.2 [get_ports {EN BIASOK}]
set_false_path -from [get_ports {EN BIASOK}]
set_output_delay [expr {0.2 * $period}] -clock CLK [get_ports RST]
set_load 0.02 [get_ports RST]
