* TIA feedback network
.subckt tia_feedback vss in_p in_n out_p out_n

* feedback
XRf_p in_p out_n vss rppd w=4u l=13.73u b=0 ; 900 ohm, sets the gain
XRf_n in_n out_p vss rppd w=4u l=13.73u b=0 ; 900 ohm
XCf_p in_p out_n cap_cmim w=28.82u l=28.82u m=108 ; 135 pF, 1.3 MHz with RF, in units the kit's generator draws
XCf_n in_n out_p cap_cmim w=28.82u l=28.82u m=108 ; 135 pF, interleaved with XCf_p about one centre

* input common-mode return
XRcm_p in_p vss vss rppd w=4u l=20.74u b=0 ; 1.35 kohm, inputs at 0.6 of the output level
XRcm_n in_n vss vss rppd w=4u l=20.74u b=0 ; 1.35 kohm

* input filter
XCin in_p in_n cap_cmim w=73u l=73u ; 8 pF
.ends tia_feedback
