.subckt hb_case D CLK Q VDD VSS
* clock phases
XNC0 CLKB CLK VSS VSS sg13_lv_nmos w=0.92u l=0.13u
XPC0 CLKB CLK VDD VDD sg13_lv_pmos w=1.20u l=0.13u
XNC1 CLKI CLKB VSS VSS sg13_lv_nmos w=0.92u l=0.13u
XPC1 CLKI CLKB VDD VDD sg13_lv_pmos w=1.20u l=0.13u

* master, I1 writes X while CLK is low
XN1C X CLKB N1 VSS sg13_lv_nmos w=0.80u l=0.13u
XN1D N1 D VSS VSS sg13_lv_nmos w=0.80u l=0.13u
XP1C X CLKI P1 VDD sg13_lv_pmos w=1.20u l=0.13u
XP1D P1 D VDD VDD sg13_lv_pmos w=1.20u l=0.13u
XNXF XF X VSS VSS sg13_lv_nmos w=0.64u l=0.13u
XPXF XF X VDD VDD sg13_lv_pmos w=1.15u l=0.13u
XN3C X CLKI N3 VSS sg13_lv_nmos w=0.30u l=0.13u
XN3D N3 XF VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XP3C X CLKB P3 VDD sg13_lv_pmos w=0.55u l=0.13u
XP3D P3 XF VDD VDD sg13_lv_pmos w=0.55u l=0.13u

* slave, I2 writes OUT while CLK is high
XN2C OUT CLKI N2 VSS sg13_lv_nmos w=0.80u l=0.13u
XN2D N2 X VSS VSS sg13_lv_nmos w=0.80u l=0.13u
XP2C OUT CLKB P2 VDD sg13_lv_pmos w=1.20u l=0.13u
XP2D P2 X VDD VDD sg13_lv_pmos w=1.20u l=0.13u
XNOF OF OUT VSS VSS sg13_lv_nmos w=0.64u l=0.13u
XPOF OF OUT VDD VDD sg13_lv_pmos w=1.15u l=0.13u
XN4C OUT CLKB N4 VSS sg13_lv_nmos w=0.30u l=0.13u
XN4D N4 OF VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XP4C OUT CLKI P4 VDD sg13_lv_pmos w=0.55u l=0.13u
XP4D P4 OF VDD VDD sg13_lv_pmos w=0.55u l=0.13u

* output
XNQ Q VSS VSS VSS sg13_lv_nmos w=0.64u l=0.13u
XPQ Q OF VDD VDD sg13_lv_pmos w=1.15u l=0.13u
.ends
