.subckt hb_case D CLK CB Q VDD VSS
XNC0 CLKB CLK VSS VSS sg13_lv_nmos w=0.46u l=0.13u
XPC0 CLKB CLK VDD VDD sg13_lv_pmos w=0.83u l=0.13u
XNW D CB X VSS sg13_lv_nmos w=0.30u l=0.13u
XPW X CLKB VDD VDD sg13_lv_pmos w=0.55u l=0.13u
XNQ Q X VSS VSS sg13_lv_nmos w=0.46u l=0.13u
XPQ Q X VDD VDD sg13_lv_pmos w=0.83u l=0.13u
.ends
