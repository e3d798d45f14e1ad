* LO buffer
.subckt lo_buffer vdd vss in out

* first stage
XN1 first in vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; 3 fF input, light on the 50 ohm LO source
XP1 first in vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 ; p/n 1.7 holds the output duty near 50.5 % at every corner

* The first stage sees the slow edges of a sine LO, so its threshold sets the duty cycle of the
* gate clock. Widening XP1 by 10 % adds about 0.8 % of duty and makes adjacent windows overlap.

* second stage
XN2 second first vss vss sg13_lv_nmos w=2.0u l=0.13u ng=1 ; fan-out about 4 from the first stage
XP2 second first vdd vdd sg13_lv_pmos w=4.8u l=0.13u ng=2 ; p/n 2.4

* output stage
XN3 out second vss vss sg13_lv_nmos w=6.6u l=0.13u ng=2 ; fan-out about 3.5 into four 29 fF switch gates, the line and its own drains
XP3 out second vdd vdd sg13_lv_pmos w=19.2u l=0.13u ng=4 ; p/n 2.9 for equal rise and fall into the switch gates

* LO line, estimated wire load
XLINE out vss cparasitic c=30f ; about 150 um of line to four switch gates in two rows
.ends lo_buffer
