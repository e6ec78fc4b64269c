.subckt hb_fill1 VDD VSS
.ends
