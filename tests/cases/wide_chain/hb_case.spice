.subckt hb_case A Y VDD VSS
XN0 N1 A VSS VSS sg13_lv_nmos w=0.64u l=0.13u
XP0 N1 A VDD VDD sg13_lv_pmos w=1.15u l=0.13u
XN1 N2 N1 VSS VSS sg13_lv_nmos w=0.64u l=0.13u
XP1 N2 N1 VDD VDD sg13_lv_pmos w=1.15u l=0.13u
XN2 N3 N2 VSS VSS sg13_lv_nmos w=0.64u l=0.13u
XP2 N3 N2 VDD VDD sg13_lv_pmos w=1.15u l=0.13u
XN3 N4 N3 VSS VSS sg13_lv_nmos w=0.64u l=0.13u
XP3 N4 N3 VDD VDD sg13_lv_pmos w=1.15u l=0.13u
XN4 N5 N4 VSS VSS sg13_lv_nmos w=0.64u l=0.13u
XP4 N5 N4 VDD VDD sg13_lv_pmos w=1.15u l=0.13u
XN5 N6 N5 VSS VSS sg13_lv_nmos w=0.64u l=0.13u
XP5 N6 N5 VDD VDD sg13_lv_pmos w=1.15u l=0.13u
XN6 N7 N6 VSS VSS sg13_lv_nmos w=0.64u l=0.13u
XP6 N7 N6 VDD VDD sg13_lv_pmos w=1.15u l=0.13u
XN7 N8 N7 VSS VSS sg13_lv_nmos w=0.64u l=0.13u
XP7 N8 N7 VDD VDD sg13_lv_pmos w=1.15u l=0.13u
XN8 N9 N8 VSS VSS sg13_lv_nmos w=0.64u l=0.13u
XP8 N9 N8 VDD VDD sg13_lv_pmos w=1.15u l=0.13u
XN9 N10 N9 VSS VSS sg13_lv_nmos w=0.64u l=0.13u
XP9 N10 N9 VDD VDD sg13_lv_pmos w=1.15u l=0.13u
XN10 N11 N10 VSS VSS sg13_lv_nmos w=0.64u l=0.13u
XP10 N11 N10 VDD VDD sg13_lv_pmos w=1.15u l=0.13u
XN11 N12 N11 VSS VSS sg13_lv_nmos w=0.64u l=0.13u
XP11 N12 N11 VDD VDD sg13_lv_pmos w=1.15u l=0.13u
XN12 N13 N12 VSS VSS sg13_lv_nmos w=0.64u l=0.13u
XP12 N13 N12 VDD VDD sg13_lv_pmos w=1.15u l=0.13u
XN13 N14 N13 VSS VSS sg13_lv_nmos w=0.64u l=0.13u
XP13 N14 N13 VDD VDD sg13_lv_pmos w=1.15u l=0.13u
XN14 N15 N14 VSS VSS sg13_lv_nmos w=0.64u l=0.13u
XP14 N15 N14 VDD VDD sg13_lv_pmos w=1.15u l=0.13u
XN15 N16 N15 VSS VSS sg13_lv_nmos w=0.64u l=0.13u
XP15 N16 N15 VDD VDD sg13_lv_pmos w=1.15u l=0.13u
XN16 N17 N16 VSS VSS sg13_lv_nmos w=0.64u l=0.13u
XP16 N17 N16 VDD VDD sg13_lv_pmos w=1.15u l=0.13u
XN17 N18 N17 VSS VSS sg13_lv_nmos w=0.64u l=0.13u
XP17 N18 N17 VDD VDD sg13_lv_pmos w=1.15u l=0.13u
XN18 N19 N18 VSS VSS sg13_lv_nmos w=0.64u l=0.13u
XP18 N19 N18 VDD VDD sg13_lv_pmos w=1.15u l=0.13u
XN19 N20 N19 VSS VSS sg13_lv_nmos w=0.64u l=0.13u
XP19 N20 N19 VDD VDD sg13_lv_pmos w=1.15u l=0.13u
XN20 N21 N20 VSS VSS sg13_lv_nmos w=0.64u l=0.13u
XP20 N21 N20 VDD VDD sg13_lv_pmos w=1.15u l=0.13u
XN21 N22 N21 VSS VSS sg13_lv_nmos w=0.64u l=0.13u
XP21 N22 N21 VDD VDD sg13_lv_pmos w=1.15u l=0.13u
XN22 N23 N22 VSS VSS sg13_lv_nmos w=0.64u l=0.13u
XP22 N23 N22 VDD VDD sg13_lv_pmos w=1.15u l=0.13u
XN23 N24 N23 VSS VSS sg13_lv_nmos w=0.64u l=0.13u
XP23 N24 N23 VDD VDD sg13_lv_pmos w=1.15u l=0.13u
XN24 N25 N24 VSS VSS sg13_lv_nmos w=0.64u l=0.13u
XP24 N25 N24 VDD VDD sg13_lv_pmos w=1.15u l=0.13u
XN25 N26 N25 VSS VSS sg13_lv_nmos w=0.64u l=0.13u
XP25 N26 N25 VDD VDD sg13_lv_pmos w=1.15u l=0.13u
XN26 N27 N26 VSS VSS sg13_lv_nmos w=0.64u l=0.13u
XP26 N27 N26 VDD VDD sg13_lv_pmos w=1.15u l=0.13u
XN27 N28 N27 VSS VSS sg13_lv_nmos w=0.64u l=0.13u
XP27 N28 N27 VDD VDD sg13_lv_pmos w=1.15u l=0.13u
XN28 Y N28 VSS VSS sg13_lv_nmos w=0.64u l=0.13u
XP28 Y N28 VDD VDD sg13_lv_pmos w=1.15u l=0.13u
.ends
