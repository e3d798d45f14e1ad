* Constant-gm and op-amp bias
.subckt bias vdd vss en gm_bias tia_i_bias tia_q_bias

* enable inverter
XMPI en_b en vdd vdd sg13_lv_pmos w=1u l=0.13u ; minimum logic inverter, drives only clamp gates
XMNI en_b en vss vss sg13_lv_nmos w=0.5u l=0.13u ; minimum logic inverter

* beta multiplier
XMP1 nbias pbias vdd vdd sg13_lv_pmos w=20u l=1u ng=4 ; long channel for output resistance, 5 um fingers
XMP2 pbias pbias vdd vdd sg13_lv_pmos w=20u l=1u ng=4 ; matches XMP1, 1:1 mirror
XMN1 nbias nbias vss vss sg13_lv_nmos w=20u l=1u ng=8 ; two 10 um units in weak inversion
XMN2 pbias nbias degen vss sg13_lv_nmos w=80u l=1u ng=32 ; four times MN1
XR1 degen vss vss rppd w=1u l=7.45u b=0 ; about 2 kohm, 15 % longer to make up the removed bleeder

* The gate lines follow their own rails while the supply ramps, so the core
* stays off until the start-up branch turns it on.
XCP vdd pbias cap_cmim w=25u l=25u ; 0.9 pF holds pbias at the rail during a supply ramp
XCN nbias vss cap_cmim w=25u l=25u ; 0.9 pF holds nbias at vss during a supply ramp

* start-up
XMPK kick en_b vdd vdd sg13_lv_pmos w=0.3u l=20u ; weak, so MNK trips well below the running nbias
XMNK kick nbias vss vss sg13_lv_nmos w=10u l=1u ; outruns XMPK once nbias nears its running level
XMNKE kick en_b vss vss sg13_lv_nmos w=0.5u l=0.13u ; holds the start-up off while disabled
XMS pbias kick vss vss sg13_lv_nmos w=1u l=1u ; strong at any nbias, so no partial start

* enable clamps
XMPE pbias en vdd vdd sg13_lv_pmos w=1u l=0.13u ; pulls pbias to vdd when disabled
XMNE nbias en_b vss vss sg13_lv_nmos w=1u l=0.13u ; pulls nbias to vss when disabled
XNhold flat_bias en_b vss vss sg13_lv_nmos w=1u l=0.13u ; pulls flat_bias to vss when disabled

* op-amp reference
* The loop holds XNsense at the feed current, so XRreference carries its gate-source voltage plus
* the feed's drop on XRsource. The gate-source voltage falls with temperature and the drop rises
* with it, so the op-amp bias holds within 10% of tt at the four corners and 15% at the crossed
* ones, while the beta multiplier's own current falls by a third at slow_cold. The Gm keeps that
* current.
XPfeed flat_bias pbias vdd vdd sg13_lv_pmos w=1u l=1u ; 1/20 of XMP1, 2.2 uA at tt
XNsense flat_bias flat_reference flat_source vss sg13_lv_nmos w=20u l=1u ng=8 ; as XMN1, deep weak inversion for a steep fall with temperature
XRsource flat_source vss vss rppd w=0.5u l=200u b=0 ; about 100 kohm, 0.22 V at tt, nearly half the reference voltage
XRreference flat_reference vss vss rppd w=0.5u l=160u b=0 ; about 80 kohm, 5.6 uA at tt
XNdrive flat_return flat_bias vss vss sg13_lv_nmos w=2.5u l=4u ; one output finger, long to hold XNsense in saturation at fast_hot_low
XPdiode flat_return flat_return vdd vdd sg13_lv_pmos w=4u l=1u ; mirror input, long for matching
XPreturn flat_reference flat_return vdd vdd sg13_lv_pmos w=4u l=1u ; as XPdiode, returns the drive current to XRreference
XCflat flat_bias vss cap_cmim w=26u l=26u ; 1 pF, dominant pole, over 80 degrees of loop margin

* output mirrors
XMO1 gm_mirror nbias vss vss sg13_lv_nmos w=27.5u l=1u ng=11 ; 2.75 units, 3.3 mA per pair side at tt
XMO2 tia_i_mirror flat_bias vss vss sg13_lv_nmos w=10u l=4u ng=4 ; four XNdrive fingers, 22 uA at tt
XMO3 tia_q_mirror flat_bias vss vss sg13_lv_nmos w=10u l=4u ng=4 ; as XMO2

* output switches
XMS1 gm_bias en gm_mirror vss sg13_lv_nmos w=5u l=0.13u ; short channel, leaks far below 1 nA when off
XMS2 tia_i_bias en tia_i_mirror vss sg13_lv_nmos w=2u l=0.13u ; small drop at 22 uA, leaks far below 1 nA when off
XMS3 tia_q_bias en tia_q_mirror vss sg13_lv_nmos w=2u l=0.13u ; as XMS2
.ends bias
