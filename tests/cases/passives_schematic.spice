* schematic of a coupling capacitor, two equal filter capacitors and two resistors
.subckt couple vss a b c
XCOUPLE a b cap_cmim w=73u l=73u ; 8 pF
XFILTER_A a vss cap_cmim w=12u l=12u
XFILTER_B b vss cap_cmim w=12u l=12u
XSERIES b c vss rppd w=0.5u l=5.44u b=0
XWIDE c vss vss rppd w=32u l=3.28u b=0
.ends couple
