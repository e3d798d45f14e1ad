* LO buffer
.subckt lo_buffer vdd vss in out

* first stage
XN1 first in vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1 ; 4 fF input, light on the 50 ohm LO source
XP1 first in vdd vdd sg13_lv_pmos w=1.7u l=0.13u ng=1 ; p/n 1.7 held the duty near 50.5 % at every corner on the 24 um sizes

* The first stage sees the slow edges of a sine LO, so its threshold sets the duty cycle of the
* gate clock. Widening XP1 by 10 % adds about 0.8 % of duty and makes adjacent windows overlap.

* second stage
XN2 second first vss vss sg13_lv_nmos w=3.4u l=0.13u ng=2 ; fan-out about 4.3 from the first stage
XP2 second first vdd vdd sg13_lv_pmos w=8.2u l=0.13u ng=4 ; p/n 2.4

* output stage
XN3 out second vss vss sg13_lv_nmos w=13.2u l=0.13u ng=4 ; fan-out about 4.5 into four 58 fF switch gates, the line and its own drains
XP3 out second vdd vdd sg13_lv_pmos w=38.4u l=0.13u ng=8 ; p/n 2.9 for equal rise and fall into the switch gates

* LO line, estimated wire load
XLINE out vss cparasitic c=40f ; about 200 um of line to four switch gates in two rows
.ends lo_buffer
