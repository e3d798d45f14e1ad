* Quadrature switch core
.subckt switch_core vss rf_p rf_n gate_ip gate_in gate_qp gate_qn bb_ip bb_in bb_qp bb_qn

* Every switch is 48 um in sixteen 3 um fingers: shared diffusion cuts the junction load on the
* stack nodes, and the short fingers keep the gate resistance small against the LO edges.
* A 24 um path saturates near 1.2 mA at slow_cold, below the 1.5 mA peak of the blocker current.

* window 0, ip opens, qn closes
XP0RF rf_p gate_ip stack_p0 vss sg13_lv_nmos w=48u l=0.13u ng=16 ; 48 um: half the 57 ohm of a 24 um switch at slow_cold, 58 fF of gate
XP0BB stack_p0 gate_qn bb_ip vss sg13_lv_nmos w=48u l=0.13u ng=16 ; matches the rf-side switch
XN0RF rf_n gate_ip stack_n0 vss sg13_lv_nmos w=48u l=0.13u ng=16 ; 48 um: half the 57 ohm of a 24 um switch at slow_cold, 58 fF of gate
XN0BB stack_n0 gate_qn bb_in vss sg13_lv_nmos w=48u l=0.13u ng=16 ; matches the rf-side switch

* window 1, qp opens, ip closes
XP1RF rf_p gate_qp stack_p1 vss sg13_lv_nmos w=48u l=0.13u ng=16 ; 48 um: half the 57 ohm of a 24 um switch at slow_cold, 58 fF of gate
XP1BB stack_p1 gate_ip bb_qn vss sg13_lv_nmos w=48u l=0.13u ng=16 ; matches the rf-side switch
XN1RF rf_n gate_qp stack_n1 vss sg13_lv_nmos w=48u l=0.13u ng=16 ; 48 um: half the 57 ohm of a 24 um switch at slow_cold, 58 fF of gate
XN1BB stack_n1 gate_ip bb_qp vss sg13_lv_nmos w=48u l=0.13u ng=16 ; matches the rf-side switch

* window 2, in opens, qp closes
XP2RF rf_p gate_in stack_p2 vss sg13_lv_nmos w=48u l=0.13u ng=16 ; 48 um: half the 57 ohm of a 24 um switch at slow_cold, 58 fF of gate
XP2BB stack_p2 gate_qp bb_in vss sg13_lv_nmos w=48u l=0.13u ng=16 ; matches the rf-side switch
XN2RF rf_n gate_in stack_n2 vss sg13_lv_nmos w=48u l=0.13u ng=16 ; 48 um: half the 57 ohm of a 24 um switch at slow_cold, 58 fF of gate
XN2BB stack_n2 gate_qp bb_ip vss sg13_lv_nmos w=48u l=0.13u ng=16 ; matches the rf-side switch

* window 3, qn opens, in closes
XP3RF rf_p gate_qn stack_p3 vss sg13_lv_nmos w=48u l=0.13u ng=16 ; 48 um: half the 57 ohm of a 24 um switch at slow_cold, 58 fF of gate
XP3BB stack_p3 gate_in bb_qp vss sg13_lv_nmos w=48u l=0.13u ng=16 ; matches the rf-side switch
XN3RF rf_n gate_qn stack_n3 vss sg13_lv_nmos w=48u l=0.13u ng=16 ; 48 um: half the 57 ohm of a 24 um switch at slow_cold, 58 fF of gate
XN3BB stack_n3 gate_in bb_qn vss sg13_lv_nmos w=48u l=0.13u ng=16 ; matches the rf-side switch
.ends switch_core
