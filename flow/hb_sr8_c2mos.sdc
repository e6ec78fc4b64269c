create_clock -name clock -period 1.0 [get_ports CLK]
set_propagated_clock [get_clocks clock]

# driver and load
# D is driven and Q is read by hb_dff_c2mos_x1 flops on the same clock. D arrives at the least CLK to Q
# of the typical Liberty (0.01 ns clock slew, 1 fF) for hold and at the flop's Verilog specify figures
# (the typical Liberty at 0.1 ns slews and 15 fF) for setup, and Q meets that flop's setup and hold
set_driving_cell -lib_cell hb_dff_c2mos_x1 -pin Q [get_ports D]
set_driving_cell -lib_cell hb_inv_x2 -pin Y [get_ports CLK]
set_input_delay -clock clock -min 0.208 [get_ports D]
set_input_delay -clock clock -max 0.309 [get_ports D]
set_load 0.0034 [get_ports Q]
set_output_delay -clock clock -max 0.075 [get_ports Q]
set_output_delay -clock clock -min -0.026 [get_ports Q]
