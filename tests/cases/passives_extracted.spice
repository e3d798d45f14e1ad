* the same, extracted, with the coupling capacitor's ends in the other order, the wide resistor in
* four units, two capacitor units and two wiring capacitors
.subckt couple vss a b c
X3 b a cap_cmim l=73u w=73u
X4 a vss cap_cmim l=12u w=12u
X5 b vss cap_cmim l=12u w=12u
X6 b c vss rppd l=5.44u w=0.5u
X7 c vss vss rppd l=2u w=0.5u
X8 a vss a vss sg13_lv_nmos w=1u l=0.13u pre_layout=0
X9 c vss vss rppd l=3.28u w=8u
X10 c vss vss rppd l=3.28u w=8u
X11 c vss vss rppd l=3.28u w=8u
X12 c vss vss rppd l=3.28u w=8u
X13 b a cap_cmim l=30u w=30u
X14 b a cap_cmim l=30u w=30u
C0 a b 0.4f
C1 a c 2f
.ends
