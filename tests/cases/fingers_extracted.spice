* two switches of three fingers each, one finger written with drain and source swapped
.subckt pair vss a b gate_a gate_b
X0 a gate_a mid vss sg13_lv_nmos ad=1.02p pd=6.68u as=0.57p ps=3.38u w=3u l=0.13u pre_layout=0
X1 mid gate_a a vss sg13_lv_nmos ad=0.57p pd=3.38u as=0.57p ps=3.38u w=3u l=0.13u pre_layout=0
X2 a gate_a mid vss sg13_lv_nmos ad=0.57p pd=3.38u as=1.02p ps=6.68u w=3u l=0.13u pre_layout=0
X3 mid gate_b b vss sg13_lv_nmos ad=1.02p pd=6.68u as=0.57p ps=3.38u w=3u l=0.13u
+ pre_layout=0
X4 mid gate_b b vss sg13_lv_nmos ad=0.57p pd=3.38u as=0.57p ps=3.38u w=3u l=0.13u pre_layout=0
X5 mid gate_b b vss sg13_lv_nmos ad=0.57p pd=3.38u as=1.02p ps=6.68u w=3u l=0.26u pre_layout=0
C0 a b 1.5f
C1 mid vss 2f
.ends
