* LO buffer
.subckt lo_buffer vdd vss en in out

* enable inverter
XNE enable_bar en vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1 ; en is static; 1 um is the narrowest finger whose drawn contacts clear the gate pad
XPE enable_bar en vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 ; en is static, as XNE

* first stage, a NOR of the LO and the inverted enable
* The first stage sees the slow edges of a sine LO, so its threshold sets the duty cycle of the
* gate clock, and threshold mismatch over the sine's slope of 3.4 V/ns at 1.2 V becomes skew.
* Its devices are sized for matching, not for drive.
XP1E head enable_bar vdd vdd sg13_lv_pmos w=27.2u l=0.13u ng=8 ; series enable switch, 2.5 times XP1 so that it costs XP1 little drive
XP1 first in head vdd sg13_lv_pmos w=11u l=0.13u ng=8 ; p/n 1.25 behind the enable switch puts the duty near 47.5 % at tt, so windows keep a gap at 0.5 V under mismatch
XN1 first in vss vss sg13_lv_nmos w=8.8u l=0.13u ng=4 ; 8.8 times the first cut's area: 1.0 um gave 0.23 dB sigma of window gain error
XN1E first enable_bar vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1 ; holds the first stage low while disabled, so the gate clock stays low; as XNE

* second stage
XN2 second first vss vss sg13_lv_nmos w=10.2u l=0.13u ng=6 ; fan-out about 1.8 from the large first stage
XP2 second first vdd vdd sg13_lv_pmos w=24.6u l=0.13u ng=12 ; p/n 2.4

* output stage
XN3 out second vss vss sg13_lv_nmos w=13.2u l=0.13u ng=4 ; drives four 58 fF switch gates, the line and its own drains
XP3 out second vdd vdd sg13_lv_pmos w=38.4u l=0.13u ng=8 ; p/n 2.9 for equal rise and fall into the switch gates
.ends lo_buffer
