.subckt hb_fill4 VDD VSS
.ends
