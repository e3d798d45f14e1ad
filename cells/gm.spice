* Degenerated transconductor
.subckt gm vdd vss rf_p rf_n out_p out_n bias

* current reference
XMPR bias bias reference_source vdd sg13_lv_pmos w=6u l=0.25u ng=2 ; two 3 um fingers take the bias current
XRPR vdd reference_source vss rppd w=0.5u l=5.44u b=0 ; 3 kohm, 0.15 V at the bias current

* gate bias replica
XMPB gate_bias bias replica_source vdd sg13_lv_pmos w=6u l=0.25u ng=2 ; copy of the reference
XRPB vdd replica_source vss rppd w=0.5u l=5.44u b=0 ; as XRPR
XMNB gate_bias gate_bias replica_degen vss sg13_lv_nmos w=4u l=0.13u ng=1 ; one finger of the pair, 1/64
XRNB replica_degen vss vss rppd w=0.5u l=3.28u b=0 ; 64 times the degeneration half
XRGP gate_bias gate_p vss rppd w=0.5u l=18.7u b=0 ; 10 kohm, corner well below 920 MHz
XRGN gate_bias gate_n vss rppd w=0.5u l=18.7u b=0 ; as XRGP

* input coupling
XCIP rf_p gate_p cap_cmim w=58u l=58u ; 5 pF
XCIN rf_n gate_n cap_cmim w=58u l=58u ; as XCIP

* input pair
XMNP drain_n gate_p source_p vss sg13_lv_nmos w=256u l=0.13u ng=64 ; 3.3 mA at gm/ID near 12
XMNN drain_p gate_n source_n vss sg13_lv_nmos w=256u l=0.13u ng=64 ; as XMNP
XRSP source_p vss vss rppd w=32u l=3.28u b=0 ; 29 ohm, sets IIP3 above +3.5 dBm at slow_cold
XRSN source_n vss vss rppd w=32u l=3.28u b=0 ; as XRSP

* current sources
XMPP drain_p bias feed_p vdd sg13_lv_pmos w=324u l=0.25u ng=108 ; 54 times the reference, 84% of the pair
XMPN drain_n bias feed_n vdd sg13_lv_pmos w=324u l=0.25u ng=108 ; as XMPP
XRFP vdd feed_p vss rppd w=27u l=5.44u b=0 ; 54 times as wide as the reference resistor
XRFN vdd feed_n vss rppd w=27u l=5.44u b=0 ; as XRFP

* level resistors
XRLP vdd drain_p vss rppd w=1u l=5.06u b=0 ; 1.4 kohm carries the rest, drains near 0.6 V
XRLN vdd drain_n vss rppd w=1u l=5.06u b=0 ; as XRLP

* output coupling
XCCP drain_p out_p cap_cmim w=73u l=73u ; 8 pF, 22 ohm at 920 MHz
XCCN drain_n out_n cap_cmim w=73u l=73u ; as XCCP

.ends gm
