.subckt hb_dff_dice_trim_x1 D CLK CB Q VDD VSS
* clock phases
XNC0 CLKB CLK VSS VSS sg13_lv_nmos w=0.64u l=0.13u
XPC0 CLKB CLK VDD VDD sg13_lv_pmos w=1.15u l=0.13u
XNC1 CLKI CLKB VSS VSS sg13_lv_nmos w=0.64u l=0.13u
XPC1 CLKI CLKB VDD VDD sg13_lv_pmos w=1.15u l=0.13u

* trim phase, CC is CB inverted
XNCC CC CB VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XPCC CC CB VDD VDD sg13_lv_pmos w=0.55u l=0.13u

* master write inverters, D to A0 and A2 while CLK is low
XNW0C A0 CLKB NW0 VSS sg13_lv_nmos w=0.64u l=0.13u
XNW0D NW0 D VSS VSS sg13_lv_nmos w=0.64u l=0.13u
XPW0C A0 CLKI PW0 VDD sg13_lv_pmos w=1.15u l=0.13u
XPW0D PW0 D VDD VDD sg13_lv_pmos w=1.15u l=0.13u
XNW2C A2 CLKB NW2 VSS sg13_lv_nmos w=0.64u l=0.13u
XNW2D NW2 D VSS VSS sg13_lv_nmos w=0.64u l=0.13u
XPW2C A2 CLKI PW2 VDD sg13_lv_pmos w=1.15u l=0.13u
XPW2D PW2 D VDD VDD sg13_lv_pmos w=1.15u l=0.13u

* master auxiliary drivers, D to A0 and A2 while CLK and CB are low
XNAW0C A0 CLKB NAW01 VSS sg13_lv_nmos w=0.64u l=0.13u
XNAW0D NAW01 D NAW02 VSS sg13_lv_nmos w=0.64u l=0.13u
XNATW0 NAW02 CC VSS VSS sg13_lv_nmos w=0.64u l=0.13u
XPAW0C A0 CLKI PAW01 VDD sg13_lv_pmos w=1.15u l=0.13u
XPAW0D PAW01 D PAW02 VDD sg13_lv_pmos w=1.15u l=0.13u
XPATW0 PAW02 CB VDD VDD sg13_lv_pmos w=1.15u l=0.13u
XNAW2C A2 CLKB NAW21 VSS sg13_lv_nmos w=0.64u l=0.13u
XNAW2D NAW21 D NAW22 VSS sg13_lv_nmos w=0.64u l=0.13u
XNATW2 NAW22 CC VSS VSS sg13_lv_nmos w=0.64u l=0.13u
XPAW2C A2 CLKI PAW21 VDD sg13_lv_pmos w=1.15u l=0.13u
XPAW2D PAW21 D PAW22 VDD sg13_lv_pmos w=1.15u l=0.13u
XPATW2 PAW22 CB VDD VDD sg13_lv_pmos w=1.15u l=0.13u

* master DICE latch, the stages of A0 and A2 clocked on while CLK is high
XNS0C A0 CLKI NS0 VSS sg13_lv_nmos w=0.30u l=0.13u
XNS0D NS0 A1 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XPS0C A0 CLKB PS0 VDD sg13_lv_pmos w=0.55u l=0.13u
XPS0D PS0 A3 VDD VDD sg13_lv_pmos w=0.55u l=0.13u
XNS2C A2 CLKI NS2 VSS sg13_lv_nmos w=0.30u l=0.13u
XNS2D NS2 A3 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XPS2C A2 CLKB PS2 VDD sg13_lv_pmos w=0.55u l=0.13u
XPS2D PS2 A1 VDD VDD sg13_lv_pmos w=0.55u l=0.13u
XNS1 A1 A2 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XPS1 A1 A0 VDD VDD sg13_lv_pmos w=0.55u l=0.13u
XNS3 A3 A0 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XPS3 A3 A2 VDD VDD sg13_lv_pmos w=0.55u l=0.13u

* slave write inverters, A0 to B0 and A2 to B2 while CLK is high
XNV0C B0 CLKI NV0 VSS sg13_lv_nmos w=0.64u l=0.13u
XNV0D NV0 A0 VSS VSS sg13_lv_nmos w=0.64u l=0.13u
XPV0C B0 CLKB PV0 VDD sg13_lv_pmos w=1.15u l=0.13u
XPV0D PV0 A0 VDD VDD sg13_lv_pmos w=1.15u l=0.13u
XNV2C B2 CLKI NV2 VSS sg13_lv_nmos w=0.64u l=0.13u
XNV2D NV2 A2 VSS VSS sg13_lv_nmos w=0.64u l=0.13u
XPV2C B2 CLKB PV2 VDD sg13_lv_pmos w=1.15u l=0.13u
XPV2D PV2 A2 VDD VDD sg13_lv_pmos w=1.15u l=0.13u

* slave auxiliary drivers, A0 to B0 and A2 to B2 while CLK is high and CB is low
XNAV0C B0 CLKI NAV01 VSS sg13_lv_nmos w=0.64u l=0.13u
XNAV0D NAV01 A0 NAV02 VSS sg13_lv_nmos w=0.64u l=0.13u
XNATV0 NAV02 CC VSS VSS sg13_lv_nmos w=0.64u l=0.13u
XPAV0C B0 CLKB PAV01 VDD sg13_lv_pmos w=1.15u l=0.13u
XPAV0D PAV01 A0 PAV02 VDD sg13_lv_pmos w=1.15u l=0.13u
XPATV0 PAV02 CB VDD VDD sg13_lv_pmos w=1.15u l=0.13u
XNAV2C B2 CLKI NAV21 VSS sg13_lv_nmos w=0.64u l=0.13u
XNAV2D NAV21 A2 NAV22 VSS sg13_lv_nmos w=0.64u l=0.13u
XNATV2 NAV22 CC VSS VSS sg13_lv_nmos w=0.64u l=0.13u
XPAV2C B2 CLKB PAV21 VDD sg13_lv_pmos w=1.15u l=0.13u
XPAV2D PAV21 A2 PAV22 VDD sg13_lv_pmos w=1.15u l=0.13u
XPATV2 PAV22 CB VDD VDD sg13_lv_pmos w=1.15u l=0.13u

* slave DICE latch, the stages of B0 and B2 clocked on while CLK is low
XNT0C B0 CLKB NT0 VSS sg13_lv_nmos w=0.30u l=0.13u
XNT0D NT0 B1 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XPT0C B0 CLKI PT0 VDD sg13_lv_pmos w=0.55u l=0.13u
XPT0D PT0 B3 VDD VDD sg13_lv_pmos w=0.55u l=0.13u
XNT2C B2 CLKB NT2 VSS sg13_lv_nmos w=0.30u l=0.13u
XNT2D NT2 B3 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XPT2C B2 CLKI PT2 VDD sg13_lv_pmos w=0.55u l=0.13u
XPT2D PT2 B1 VDD VDD sg13_lv_pmos w=0.55u l=0.13u
XNT1 B1 B2 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XPT1 B1 B0 VDD VDD sg13_lv_pmos w=0.55u l=0.13u
XNT3 B3 B0 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XPT3 B3 B2 VDD VDD sg13_lv_pmos w=0.55u l=0.13u

* guard gate, G follows B0 and B2 only while they agree
XNGA G B0 NG VSS sg13_lv_nmos w=0.46u l=0.13u
XNGB NG B2 VSS VSS sg13_lv_nmos w=0.46u l=0.13u
XPGA G B0 PG VDD sg13_lv_pmos w=0.83u l=0.13u
XPGB PG B2 VDD VDD sg13_lv_pmos w=0.83u l=0.13u

* output
XNQ Q G VSS VSS sg13_lv_nmos w=0.64u l=0.13u
XPQ Q G VDD VDD sg13_lv_pmos w=1.15u l=0.13u
.ends
