.subckt hb_tap VDD VSS
.ends
