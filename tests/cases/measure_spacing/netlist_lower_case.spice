* hb_pair as an extraction that lowers the case of inner nets writes it, with wiring capacitance
.subckt hb_pair D VDD VSS
X0 VSS D a VSS sg13_lv_nmos ad=0.1p pd=1.2u as=0.1p ps=1.2u w=0.5u l=0.13u
X1 VDD D a VDD sg13_lv_pmos ad=0.1p pd=1.2u as=0.1p ps=1.2u w=0.5u l=0.13u
X2 b D VSS VSS sg13_lv_nmos ad=0.1p pd=1.2u
+ as=0.1p ps=1.2u w=0.5u l=0.13u
X3 b D VDD VDD sg13_lv_pmos ad=0.1p pd=1.2u as=0.1p ps=1.2u w=0.5u l=0.13u
Cw0 a VSS 1.2e-16
Cw1 b VSS 1.1e-16
.ends
