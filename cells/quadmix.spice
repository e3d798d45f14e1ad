* Quadrature mixer top level
.include bias.spice
.include gm.spice
.include lo_buffer.spice
.include switch_core.spice
.include tia.spice

.subckt quadmix vdd vss en rf_p rf_n lo_ip lo_in lo_qp lo_qn bb_ip bb_in bb_qp bb_qn

* bias
Xbias vdd vss en gm_bias tia_i_bias tia_q_bias bias

* transconductor
Xgm vdd vss rf_p rf_n core_rf_p core_rf_n gm_bias gm

* LO buffers
* Each buffer inverts, so every gate clock is taken from the opposite bench phase.
Xbuffer_ip vdd vss en lo_in gate_ip lo_buffer
Xbuffer_in vdd vss en lo_ip gate_in lo_buffer
Xbuffer_qp vdd vss en lo_qn gate_qp lo_buffer
Xbuffer_qn vdd vss en lo_qp gate_qn lo_buffer

* RF lines between the Gm and the drawn core, estimated
XWIRE_RF_P core_rf_p vss cparasitic c=30f ; about 150 um from the coupling capacitor to the core's RF pin
XWIRE_RF_N core_rf_n vss cparasitic c=30f ; about 150 um from the coupling capacitor to the core's RF pin

* switch core
Xcore vss core_rf_p core_rf_n gate_ip gate_in gate_qp gate_qn core_ip core_in core_qp core_qn switch_core

* baseband lines between the drawn core and the op-amps, estimated
XWIRE_BB_IP core_ip vss cparasitic c=30f ; about 150 um from the core's baseband pin to the op-amp input
XWIRE_BB_IN core_in vss cparasitic c=30f ; about 150 um
XWIRE_BB_QP core_qp vss cparasitic c=30f ; about 150 um
XWIRE_BB_QN core_qn vss cparasitic c=30f ; about 150 um

* I and Q transimpedance stages
Xtia_i vdd vss core_ip core_in bb_ip bb_in tia_i_bias tia
Xtia_q vdd vss core_qp core_qn bb_qp bb_qn tia_q_bias tia

.ends quadmix
