* Mixer bench rig

* supply and enable
Vsupply vdd 0 {vdd}
Venable en 0 {vdd}

* quadrature LO from 50 ohm
* Q lags I by 90 degrees; each phase is a full-swing sine unless a deck holds it at a level.
Vlo_ip lo_ip_source 0 sin({lo_ip_level} {lo_swing} {lo_freq} 0 0 0)
Vlo_in lo_in_source 0 sin({lo_in_level} {lo_swing} {lo_freq} 0 0 180)
Vlo_qp lo_qp_source 0 sin({lo_qp_level} {lo_swing} {lo_freq} 0 0 -90)
Vlo_qn lo_qn_source 0 sin({lo_qn_level} {lo_swing} {lo_freq} 0 0 90)
Rlo_ip lo_ip_source lo_ip 50
Rlo_in lo_in_source lo_in 50
Rlo_qp lo_qp_source lo_qp 50
Rlo_qn lo_qn_source lo_qn 50

* RF source impedance
* The 100 ohm differential source is noiseless, so noise runs see only the block's own noise.
Rsource_p rf_source_p rf_p 50 noisy=0
Rsource_n rf_source_n rf_n 50 noisy=0

* device under test
Xdut vdd 0 en rf_p rf_n lo_ip lo_in lo_qp lo_qn bb_ip bb_in bb_qp bb_qn quadmix

* output loads
Cload_ip bb_ip 0 2p
Cload_in bb_in 0 2p
Cload_qp bb_qp 0 2p
Cload_qn bb_qn 0 2p
