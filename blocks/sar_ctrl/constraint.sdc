current_design sar_ctrl

set clk_period 10.0
set io_delay 2.0

create_clock -name clk -period $clk_period [get_ports clk]

set_input_delay $io_delay -clock clk [get_ports {rst_n start comp}]
set_output_delay $io_delay -clock clk [get_ports {dac[*] code[*] done}]

# sleep, iso and ret_n come from the always-on controller and change only while the clock is stopped
set_false_path -from [get_ports {sleep iso ret_n}]

set_load 0.01 [all_outputs]
