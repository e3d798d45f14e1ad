Blocker side study
.include ../cells/quadmix.spice
.include parts/linear_blocks.sp
.include parts/lo_running.sp

* wanted tone at the LO frequency and blocker
.param rf_amp=8.944m
.param wanted_sign=1
.param tone_start=0.5u
.param blocker_amp=0.2245
.param blocker_offset=5e6
.csparam blocker_offset={blocker_offset}

* study switches
* window_order of -1 swaps the Q phases, so the windows turn the other way. gm_stand_in and
* tia_stand_in of 1 put the linear stand-ins of parts/linear_blocks.sp in place of the Gm and of
* both TIAs. cm_stand_in, a conductance in siemens, holds each TIA's output common mode at
* cm_level from outside, as a far faster common-mode loop would.
.param window_order=1 gm_stand_in=0 tia_stand_in=0 cm_stand_in=0 cm_level=0.292
.param linear_transconductance=12.5m linear_dc_gain=1000 linear_gbw=190e6 linear_second_pole=10e9 linear_output_level=0.32

* supply and LO
Vsupply vdd 0 {vdd}
Venable en 0 {vdd}
Vlo_ip lo_ip_source 0 sin({lo_ip_level} {lo_swing} {lo_freq} 0 0 0)
Vlo_in lo_in_source 0 sin({lo_in_level} {lo_swing} {lo_freq} 0 0 180)
Vlo_qp lo_qp_source 0 sin({lo_qp_level} {lo_swing} {lo_freq} 0 0 {-90*window_order})
Vlo_qn lo_qn_source 0 sin({lo_qn_level} {lo_swing} {lo_freq} 0 0 {90*window_order})
Rlo_ip lo_ip_source lo_ip 50
Rlo_in lo_in_source lo_in 50
Rlo_qp lo_qp_source lo_qp 50
Rlo_qn lo_qn_source lo_qn 50

* RF source
Brf_p rf_mid_p 0 v = {wanted_sign*rf_amp/2} * sin(2*pi*{lo_freq}*time) * (time < {tone_start} ? 0 : 1)
Brf_n rf_mid_n 0 v = {-wanted_sign*rf_amp/2} * sin(2*pi*{lo_freq}*time) * (time < {tone_start} ? 0 : 1)
Vblocker_p rf_source_p rf_mid_p sin(0 {blocker_amp/2} {lo_freq+blocker_offset})
Vblocker_n rf_source_n rf_mid_n sin(0 {-blocker_amp/2} {lo_freq+blocker_offset})
Rsource_p rf_source_p rf_p 50
Rsource_n rf_source_n rf_n 50

* mixer built from its blocks
* The resistor only carries the switches, which signoff requires every deck to use.
Rswitches switches 0 {1k*(1 + gm_stand_in + tia_stand_in + cm_stand_in)}
Xbias vdd 0 en gm_bias tia_i_bias tia_q_bias bias
.if (gm_stand_in == 1)
Xgm rf_p rf_n gm_out_p gm_out_n gm_linear
.else
Xgm vdd 0 rf_p rf_n gm_out_p gm_out_n gm_bias gm
.endif
Vcore_p gm_out_p core_rf_p 0
Vcore_n gm_out_n core_rf_n 0
Xbuffer_ip vdd 0 en lo_in gate_ip lo_buffer
Xbuffer_in vdd 0 en lo_ip gate_in lo_buffer
Xbuffer_qp vdd 0 en lo_qn gate_qp lo_buffer
Xbuffer_qn vdd 0 en lo_qp gate_qn lo_buffer
Cwire_p core_rf_p 0 30f
Cwire_n core_rf_n 0 30f
Xcore 0 core_rf_p core_rf_n gate_ip gate_in gate_qp gate_qn core_ip core_in core_qp core_qn switch_core
.if (tia_stand_in == 1)
Xtia_i core_ip core_in bb_ip bb_in tia_linear
Xtia_q core_qp core_qn bb_qp bb_qn tia_linear
.else
Xtia_i vdd 0 core_ip core_in bb_ip bb_in tia_i_bias tia
Xtia_q vdd 0 core_qp core_qn bb_qp bb_qn tia_q_bias tia
.endif
.if (cm_stand_in > 0)
Bcm_ip bb_ip 0 i = {cm_stand_in} * ((v(bb_ip) + v(bb_in))/2 - {cm_level})
Bcm_in bb_in 0 i = {cm_stand_in} * ((v(bb_ip) + v(bb_in))/2 - {cm_level})
Bcm_qp bb_qp 0 i = {cm_stand_in} * ((v(bb_qp) + v(bb_qn))/2 - {cm_level})
Bcm_qn bb_qn 0 i = {cm_stand_in} * ((v(bb_qp) + v(bb_qn))/2 - {cm_level})
.endif
Cload_ip bb_ip 0 2p
Cload_in bb_in 0 2p
Cload_qp bb_qp 0 2p
Cload_qn bb_qn 0 2p

.control
let core_wiring_ff = @c.xcore.cw0[capacitance] * 1e15
print core_wiring_ff
save v(bb_ip) v(bb_in) v(bb_qp) v(bb_qn) v(rf_p) v(rf_n)
save v(core_ip) v(core_in) v(core_qp) v(core_qn) v(core_rf_p) v(core_rf_n)
save i(vsupply) i(vcore_p) i(vcore_n)
tran 50p 1.0u

* wanted levels in three windows
let i_out = v(bb_ip) - v(bb_in)
let q_out = v(bb_qp) - v(bb_qn)
let i_in = v(core_ip) - v(core_in)
let q_in = v(core_qp) - v(core_qn)
meas tran i_out_a avg i_out from=0.6u to=0.8u
meas tran i_out_b avg i_out from=0.7u to=0.9u
meas tran i_out_c avg i_out from=0.8u to=1.0u
meas tran q_out_a avg q_out from=0.6u to=0.8u
meas tran q_out_b avg q_out from=0.7u to=0.9u
meas tran q_out_c avg q_out from=0.8u to=1.0u
meas tran i_in_c avg i_in from=0.8u to=1.0u
meas tran q_in_c avg q_in from=0.8u to=1.0u

* RF node voltage at the LO frequency
let rf_node = v(core_rf_p) - v(core_rf_n)
let rf_node_sine = rf_node * sin(2*pi*lo_freq*time)
let rf_node_cosine = rf_node * cos(2*pi*lo_freq*time)
meas tran rf_node_sine_c avg rf_node_sine from=0.8u to=1.0u
meas tran rf_node_cosine_c avg rf_node_cosine from=0.8u to=1.0u

* blocker levels into the core, at its RF nodes and at the TIA inputs
* The core current is the differential peak of the current that circulates through the core.
let blocker_frequency = lo_freq + blocker_offset
let rf_blocker_sine = rf_node * sin(2*pi*blocker_frequency*time)
let rf_blocker_cosine = rf_node * cos(2*pi*blocker_frequency*time)
meas tran rf_blocker_sine_c avg rf_blocker_sine from=0.8u to=1.0u
meas tran rf_blocker_cosine_c avg rf_blocker_cosine from=0.8u to=1.0u
let offset_frequency = abs(blocker_offset)
let tia_blocker_sine = i_in * sin(2*pi*offset_frequency*time)
let tia_blocker_cosine = i_in * cos(2*pi*offset_frequency*time)
meas tran tia_blocker_sine_c avg tia_blocker_sine from=0.8u to=1.0u
meas tran tia_blocker_cosine_c avg tia_blocker_cosine from=0.8u to=1.0u
let out_blocker_sine = i_out * sin(2*pi*offset_frequency*time)
let out_blocker_cosine = i_out * cos(2*pi*offset_frequency*time)
meas tran out_blocker_sine_c avg out_blocker_sine from=0.8u to=1.0u
meas tran out_blocker_cosine_c avg out_blocker_cosine from=0.8u to=1.0u
let core_current = (i(vcore_p) - i(vcore_n)) / 2
let core_blocker_sine = core_current * sin(2*pi*blocker_frequency*time)
let core_blocker_cosine = core_current * cos(2*pi*blocker_frequency*time)
meas tran core_blocker_sine_c avg core_blocker_sine from=0.8u to=1.0u
meas tran core_blocker_cosine_c avg core_blocker_cosine from=0.8u to=1.0u
let core_blocker_ma = 2e3 * sqrt(core_blocker_sine_c^2 + core_blocker_cosine_c^2)
let rf_blocker_mv = 2e3 * sqrt(rf_blocker_sine_c^2 + rf_blocker_cosine_c^2)
let tia_blocker_mv = 2e3 * sqrt(tia_blocker_sine_c^2 + tia_blocker_cosine_c^2)
let out_blocker_mv = 2e3 * sqrt(out_blocker_sine_c^2 + out_blocker_cosine_c^2)
meas tran rf_node_max max v(core_rf_p) from=0.8u to=1.0u
meas tran rf_node_min min v(core_rf_p) from=0.8u to=1.0u
print core_blocker_ma rf_blocker_mv tia_blocker_mv out_blocker_mv
rusage time
.endc
