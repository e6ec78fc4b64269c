create_clock -name clock -period 1.0 [get_ports CLK]
set_propagated_clock [get_clocks clock]

set_driving_cell -lib_cell hb_inv_x2 -pin Y [get_ports CLK]
set_load 0.0034 [get_ports {Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11}]
set_output_delay -clock clock -max 0.075 [get_ports {Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11}]
set_output_delay -clock clock -min -0.024 [get_ports {Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11}]
