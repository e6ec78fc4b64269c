create_clock -name clock -period 1.25 [get_ports CLK]
set_propagated_clock [get_clocks clock]

# driver and load
# D is driven and Q is read by hb_dff_dice_x1 flops on the same clock. D arrives at the least CLK to Q
# of the typical Liberty (0.01 ns clock slew, 1 fF) for hold and at the flop's Verilog specify figures
# (the typical Liberty at 0.1 ns slews and 15 fF) for setup, and Q meets that flop's setup and hold
set_driving_cell -lib_cell hb_dff_dice_x1 -pin Q [get_ports D]
set_driving_cell -lib_cell hb_inv_x2 -pin Y [get_ports CLK]
set_input_delay -clock clock -min 0.260 [get_ports D]
set_input_delay -clock clock -max 0.461 [get_ports D]
set_load 0.0072 [get_ports Q]
set_output_delay -clock clock -max 0.111 [get_ports Q]
set_output_delay -clock clock -min -0.075 [get_ports Q]
