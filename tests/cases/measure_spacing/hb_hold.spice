.subckt hb_hold IN CK VDD VSS
XNH A CK NH VSS sg13_lv_nmos w=0.50u l=0.13u
XND NH IN VSS VSS sg13_lv_nmos w=0.50u l=0.13u
XPH A CK PH VDD sg13_lv_pmos w=0.50u l=0.13u
XPD PH IN VDD VDD sg13_lv_pmos w=0.50u l=0.13u
XNB B IN VSS VSS sg13_lv_nmos w=0.50u l=0.13u
XPB B IN VDD VDD sg13_lv_pmos w=0.50u l=0.13u
.ends
