* schematic of the two switches
.subckt pair vss a b gate_a gate_b
XSWITCH_A a gate_a mid vss sg13_lv_nmos w=9u l=0.13u ng=3
XSWITCH_B b gate_b mid vss sg13_lv_nmos w=6u l=0.13u ng=2
.ends pair
