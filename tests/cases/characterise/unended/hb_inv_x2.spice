* hb_inv_x2 cut off before its .ends
.subckt hb_inv_x2 A Y VDD VSS
X0 Y A VDD VDD sg13_lv_pmos ad=0.228p pd=1.58u as=0.408p ps=3.08u w=1.2u l=0.13u pre_layout=0
X1 VDD A Y VDD sg13_lv_pmos ad=0.408p pd=3.08u as=0.228p ps=1.58u w=1.2u l=0.13u pre_layout=0
X2 Y A VSS VSS sg13_lv_nmos ad=0.1748p pd=1.3u as=0.3128p ps=2.52u w=0.92u l=0.13u pre_layout=0
