* Fully differential two-stage op-amp
.subckt opamp vdd vss in_p in_n out_p out_n bias

* bias mirrors
XPbias bias bias vdd vdd sg13_lv_pmos w=16u l=1u ng=2 ; 20 uA in weak inversion, 8 um fingers as in every PMOS mirror
XPtail tail bias vdd vdd sg13_lv_pmos w=880u l=1u ng=110 ; 55 x 20 uA, saturated at 0.1 V
XPnbias nbias bias vdd vdd sg13_lv_pmos w=16u l=1u ng=2 ; 20 uA
XNnbias nbias nbias vss vss sg13_lv_nmos w=4u l=1u ; 4 um fingers as in the NMOS mirrors
XPload_bias load_bias bias vdd vdd sg13_lv_pmos w=16u l=1u ng=2 ; 20 uA
XNload_bias load_bias load_bias vss vss sg13_lv_nmos w=4u l=4u ; matches the first-stage load fingers

* input pair
XPin_p first_p in_p tail tail sg13_lv_pmos w=2000u l=0.5u ng=100 ; weak inversion at 0.55 mA, area for flicker noise
XPin_n first_n in_n tail tail sg13_lv_pmos w=2000u l=0.5u ng=100 ; weak inversion at 0.55 mA, area for flicker noise

* first-stage loads
* The fixed loads carry three quarters of the current with long channels for low flicker noise.
* The trim loads carry the rest under common-mode control and keep the cmfb node fast.
XNload_p first_p load_bias vss vss sg13_lv_nmos w=80u l=4u ng=20 ; 20 x 20 uA
XNload_n first_n load_bias vss vss sg13_lv_nmos w=80u l=4u ng=20 ; 20 x 20 uA
XNtrim_p first_p cmfb vss vss sg13_lv_nmos w=19.2u l=2u ng=8 ; 4 x the cmfb diode
XNtrim_n first_n cmfb vss vss sg13_lv_nmos w=19.2u l=2u ng=8 ; 4 x the cmfb diode

* start-up clamps
* If the outputs are driven high, RF and RCM lift the inputs until the input pair turns off.
* Each clamp sees its output's level at the opposite input and pulls that output down until
* the pair conducts again. At the normal input level of 0.25 V or less it is off.
XNclamp_p out_p in_n vss vss sg13_lv_nmos w=40u l=0.13u ng=4 ; about 1 mA with the input at 0.65 V, slow_cold
XNclamp_n out_n in_p vss vss sg13_lv_nmos w=40u l=0.13u ng=4 ; about 1 mA with the input at 0.65 V, slow_cold

* start-up steering
* With the outputs near the supply, the inputs rise far enough to turn the input pair off, the
* first stage falls, and the class-AB stage would hold the outputs high. These devices then take
* the tail current into both first-stage nodes, which turns the output NMOS on. Their gates sit at
* the reference tap, well above the input level, so in normal operation they are off.
* Each must carry half the tail current while the tail stays 0.2 V below the supply. A weaker one
* lifts the tail until the tail source gives less than the fixed loads sink, and the outputs stay
* high at slow_cold. The same path feeds a first-stage node when a strong in-band signal cuts off
* its half of the pair, which keeps that side's output NMOS on.
XPsteer_p first_p ref_tap tail vdd sg13_lv_pmos w=320u l=0.5u ng=32 ; 0.58 mA with the tail 0.2 V below the supply at slow_cold, 0.6 uA or less in normal operation
XPsteer_n first_n ref_tap tail vdd sg13_lv_pmos w=320u l=0.5u ng=32 ; as XPsteer_p

* class-AB output stage
* Each PMOS gate sits on a diode fed by a fixed sink less a copy of its own NMOS current, so the
* PMOS current falls as the NMOS current rises and reaches its full value as the NMOS turns off,
* at DC as well as at the blocker frequency. The coupling capacitor carries the gate above the
* diode's pole. The replica current is filtered because, integrated on the coupling capacitor near
* the loop's crossover, it lags the gate by 90 degrees and costs phase margin.
XNout_p out_p first_p vss vss sg13_lv_nmos w=72u l=0.5u ng=12 ; gate near 0.43 V, below the pair drain
XNout_n out_n first_n vss vss sg13_lv_nmos w=72u l=0.5u ng=12 ; gate near 0.43 V, below the pair drain
XPout_p out_p gate_p vdd vdd sg13_lv_pmos w=40u l=0.13u ng=20 ; 20 x the gate diode, 0.48 mA idle and 0.94 mA at full in-band drive, tt
XPout_n out_n gate_n vdd vdd sg13_lv_pmos w=40u l=0.13u ng=20 ; as XPout_p
XNreplica_p replica_p first_p vss vss sg13_lv_nmos w=12u l=0.5u ng=2 ; two output NMOS fingers, 1/6 of its current
XNreplica_n replica_n first_n vss vss sg13_lv_nmos w=12u l=0.5u ng=2 ; two output NMOS fingers, 1/6 of its current
XPreplica_p replica_p replica_p vdd vdd sg13_lv_pmos w=4u l=1u ; mirror input, long for matching
XPreplica_n replica_n replica_n vdd vdd sg13_lv_pmos w=4u l=1u ; mirror input, long for matching
XPreturn_p gate_p replica_p vdd vdd sg13_lv_pmos w=4u l=1u ; returns the replica current to the gate
XPreturn_n gate_n replica_n vdd vdd sg13_lv_pmos w=4u l=1u ; returns the replica current to the gate
XPgate_p gate_p gate_p vdd vdd sg13_lv_pmos w=2u l=0.13u ; one output PMOS finger
XPgate_n gate_n gate_n vdd vdd sg13_lv_pmos w=2u l=0.13u ; one output PMOS finger
XNgate_p gate_p nbias vss vss sg13_lv_nmos w=10u l=1u ; 2.5 x the bias mirror, sets the PMOS current with the NMOS off
XNgate_n gate_n nbias vss vss sg13_lv_nmos w=10u l=1u ; as XNgate_p
XCreplica_p replica_p vdd cap_cmim w=26u l=26u ; 1 pF, keeps the replica path out of the loop's crossover
XCreplica_n replica_n vdd cap_cmim w=26u l=26u ; 1 pF, keeps the replica path out of the loop's crossover
XCab_p first_p gate_p cap_cmim w=52u l=52u ; 4 pF, 40 x the PMOS gate
XCab_n first_n gate_n cap_cmim w=52u l=52u ; 4 pF, 40 x the PMOS gate

* miller compensation
XRz_p first_p zero_p vss rppd w=4u l=4.2u b=0 ; 290 ohm, zero near the output pole
XRz_n first_n zero_n vss rppd w=4u l=4.2u b=0 ; 290 ohm, zero near the output pole
XCc_p zero_p out_p cap_cmim w=95u l=95u ; 13.5 pF
XCc_n zero_n out_n cap_cmim w=95u l=95u ; 13.5 pF

* divider supply
* The dividers hang from a switch that opens when the bias current stops, so a disabled
* op-amp draws no current through them.
XPsupply cmfb_supply enable_n vdd vdd sg13_lv_pmos w=4u l=0.13u ; 500 ohm against 40 kohm dividers
XRen enable_n vdd vss rppd w=0.5u l=1940u b=0 ; 1 Mohm, 1 uA when enabled
XNen enable_n nbias vss vss sg13_lv_nmos w=2u l=1u ; 10 uA, pulls the switch gate low

* output sense divider
* Both outputs meet at one divider node, so the sense device sees their mean and none of the
* differential swing. With a divider node and a sense device for each output, the exponential
* law of the sense pair turned a blocker's differential swing into a false common mode at twice
* its offset, 11 mV at the outputs in tia_common_mode at slow_cold with 0.5 mA of baseband blocker.
XRlo_p out_p sense vss rppd w=0.5u l=78u b=0 ; 40 kohm, with XRlo_n the mean of the outputs
XRlo_n out_n sense vss rppd w=0.5u l=78u b=0 ; 40 kohm
XRhi_p sense cmfb_supply vss rppd w=0.5u l=78u b=0 ; 40 kohm, halves the way to vdd
XRhi_n sense cmfb_supply vss rppd w=0.5u l=78u b=0 ; 40 kohm
XClo_p out_p sense cap_cmim w=12u l=12u ; 0.2 pF keeps the divider flat
XClo_n out_n sense cap_cmim w=12u l=12u ; 0.2 pF
XChi_p sense cmfb_supply cap_cmim w=12u l=12u ; 0.2 pF
XChi_n sense cmfb_supply cap_cmim w=12u l=12u ; 0.2 pF

* reference divider, a replica of the sense divider
XRbot ref_tap vss vss rppd w=1u l=65.5u b=0 ; ref_tap at 0.3 of the supply
XRlo_ref_p ref_tap ref vss rppd w=0.5u l=78u b=0 ; as XRlo_p
XRlo_ref_n ref_tap ref vss rppd w=0.5u l=78u b=0 ; as XRlo_n
XRhi_ref_p ref cmfb_supply vss rppd w=0.5u l=78u b=0 ; as XRhi_p
XRhi_ref_n ref cmfb_supply vss rppd w=0.5u l=78u b=0 ; as XRhi_n
XClo_ref_p ref_tap ref cap_cmim w=12u l=12u ; as XClo_p
XClo_ref_n ref_tap ref cap_cmim w=12u l=12u ; as XClo_n
XChi_ref_p ref cmfb_supply cap_cmim w=12u l=12u ; as XChi_p
XChi_ref_n ref cmfb_supply cap_cmim w=12u l=12u ; as XChi_n

* common-mode error amplifier
XNcm_tail cmfb_tail nbias vss vss sg13_lv_nmos w=16u l=1u ng=4 ; 80 uA
XNsense sense_drain sense cmfb_tail vss sg13_lv_nmos w=16u l=0.5u ng=2 ; 40 uA, gate near 0.7 V
XNref ref_drain ref cmfb_tail vss sg13_lv_nmos w=16u l=0.5u ng=2 ; as XNsense
XPsense sense_drain sense_drain vdd vdd sg13_lv_pmos w=8u l=0.5u ; 40 uA
XPref ref_drain ref_drain vdd vdd sg13_lv_pmos w=8u l=0.5u ; 40 uA
XPcmfb cmfb ref_drain vdd vdd sg13_lv_pmos w=8u l=0.5u ; 1:1 into the cmfb diode
XNcmfb cmfb cmfb vss vss sg13_lv_nmos w=4.8u l=2u ng=2 ; 40 uA, trim fingers

.ends opamp
