# Constraints of tests/cases/flow_tiny.v.
create_clock -name CLK -period 10 [get_ports CLK]
set_input_delay 1.0 -clock CLK [get_ports D]
set_output_delay 1.0 -clock CLK [get_ports Q]
set_false_path -from [get_ports RST_N]
