* hb_pair with its node B renamed, as an extraction that lost the net would write it
.subckt hb_pair D VDD VSS
X0 A D VSS VSS sg13_lv_nmos w=0.5u l=0.13u
X1 A D VDD VDD sg13_lv_pmos w=0.5u l=0.13u
X2 B_OPEN D VSS VSS sg13_lv_nmos w=0.5u l=0.13u
X3 B_OPEN D VDD VDD sg13_lv_pmos w=0.5u l=0.13u
.ends
