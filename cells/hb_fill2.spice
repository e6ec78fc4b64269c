.subckt hb_fill2 VDD VSS
.ends
