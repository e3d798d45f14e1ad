Injected tones against the held noise referral
.include ../cells/quadmix.spice

* A tone at f_LO + 300 kHz placed where a noise source sits must reach the 300 kHz output as the
* held W0 .ac transfer of the same source predicts, before the pi/2 folding of white noise.
* The switch tone is a voltage in series with the RF-side switch of the I+ path in W0 (XP0RF), in
* a copy of the core below. The degeneration tone is a current across one degeneration half,
* which is the Norton form of a voltage in series with it.

* switch core with a source in series with one switch
* A copy of cells/switch_core.spice; keep the two in step.
.subckt injection_core vss rf_p rf_n gate_ip gate_in gate_qp gate_qn bb_ip bb_in bb_qp bb_qn
Vinjected rf_p injected_drain dc 0 ac {switch_ac} sin(0 {switch_amp} {lo_freq+tone_offset})
XP0RF injected_drain gate_ip stack_p0 vss sg13_lv_nmos w=48u l=0.13u ng=16 ; as in switch_core
XP0BB stack_p0 gate_qn bb_ip vss sg13_lv_nmos w=48u l=0.13u ng=16 ; as in switch_core
XN0RF rf_n gate_ip stack_n0 vss sg13_lv_nmos w=48u l=0.13u ng=16 ; as in switch_core
XN0BB stack_n0 gate_qn bb_in vss sg13_lv_nmos w=48u l=0.13u ng=16 ; as in switch_core
XP1RF rf_p gate_qp stack_p1 vss sg13_lv_nmos w=48u l=0.13u ng=16 ; as in switch_core
XP1BB stack_p1 gate_ip bb_qn vss sg13_lv_nmos w=48u l=0.13u ng=16 ; as in switch_core
XN1RF rf_n gate_qp stack_n1 vss sg13_lv_nmos w=48u l=0.13u ng=16 ; as in switch_core
XN1BB stack_n1 gate_ip bb_qp vss sg13_lv_nmos w=48u l=0.13u ng=16 ; as in switch_core
XP2RF rf_p gate_in stack_p2 vss sg13_lv_nmos w=48u l=0.13u ng=16 ; as in switch_core
XP2BB stack_p2 gate_qp bb_in vss sg13_lv_nmos w=48u l=0.13u ng=16 ; as in switch_core
XN2RF rf_n gate_in stack_n2 vss sg13_lv_nmos w=48u l=0.13u ng=16 ; as in switch_core
XN2BB stack_n2 gate_qp bb_ip vss sg13_lv_nmos w=48u l=0.13u ng=16 ; as in switch_core
XP3RF rf_p gate_qn stack_p3 vss sg13_lv_nmos w=48u l=0.13u ng=16 ; as in switch_core
XP3BB stack_p3 gate_in bb_qp vss sg13_lv_nmos w=48u l=0.13u ng=16 ; as in switch_core
XN3RF rf_n gate_qn stack_n3 vss sg13_lv_nmos w=48u l=0.13u ng=16 ; as in switch_core
XN3BB stack_n3 gate_in bb_qn vss sg13_lv_nmos w=48u l=0.13u ng=16 ; as in switch_core
.ends injection_core

* mixer with the injection core
* A copy of cells/quadmix.spice with the core above; keep the two in step.
.subckt injection_mixer vdd vss en rf_p rf_n lo_ip lo_in lo_qp lo_qn bb_ip bb_in bb_qp bb_qn
Xbias vdd vss en gm_bias tia_i_bias tia_q_bias bias
Xgm vdd vss rf_p rf_n core_rf_p core_rf_n gm_bias gm
Xbuffer_ip vdd vss en lo_in gate_ip lo_buffer
Xbuffer_in vdd vss en lo_ip gate_in lo_buffer
Xbuffer_qp vdd vss en lo_qn gate_qp lo_buffer
Xbuffer_qn vdd vss en lo_qp gate_qn lo_buffer
XWIRE_RF_P core_rf_p vss cparasitic c=30f ; as in quadmix
XWIRE_RF_N core_rf_n vss cparasitic c=30f ; as in quadmix
Xcore vss core_rf_p core_rf_n gate_ip gate_in gate_qp gate_qn core_ip core_in core_qp core_qn injection_core
Xtia_i vdd vss core_ip core_in bb_ip bb_in tia_i_bias tia
Xtia_q vdd vss core_qp core_qn bb_qp bb_qn tia_q_bias tia
.ends injection_mixer

* supply, LO and RF source as in benches/parts/rig.sp, around the injection mixer
Vsupply vdd 0 {vdd}
Venable en 0 {vdd}
Vlo_ip lo_ip_source 0 sin({lo_ip_level} {lo_swing} {lo_freq} 0 0 0)
Vlo_in lo_in_source 0 sin({lo_in_level} {lo_swing} {lo_freq} 0 0 180)
Vlo_qp lo_qp_source 0 sin({lo_qp_level} {lo_swing} {lo_freq} 0 0 -90)
Vlo_qn lo_qn_source 0 sin({lo_qn_level} {lo_swing} {lo_freq} 0 0 90)
Rlo_ip lo_ip_source lo_ip 50
Rlo_in lo_in_source lo_in 50
Rlo_qp lo_qp_source lo_qp 50
Rlo_qn lo_qn_source lo_qn 50
Rsource_p rf_source_p rf_p 50 noisy=0
Rsource_n rf_source_n rf_n 50 noisy=0
Xinjected vdd 0 en rf_p rf_n lo_ip lo_in lo_qp lo_qn bb_ip bb_in bb_qp bb_qn injection_mixer
Cload_ip bb_ip 0 2p
Cload_in bb_in 0 2p
Cload_qp bb_qp 0 2p
Cload_qn bb_qn 0 2p

* LO running, then held in window W0
.param lo_held=0
.param lo_freq=920e6
.param lo_swing={vdd/2*(1-lo_held)}
.param lo_ip_level={vdd/2*(1+lo_held)} lo_in_level={vdd/2*(1-lo_held)}
.param lo_qp_level={vdd/2*(1-lo_held)} lo_qn_level={vdd/2*(1+lo_held)}
.csparam lo_freq={lo_freq}

* tones
* RF sits 300 kHz below the LO, so it lands on the other sideband of I + jQ from the
* degeneration tone, and one run measures both.
.param tone_offset=300k
.param rf_amp=0 switch_amp=0 degeneration_amp=0
.param rf_ac=0 switch_ac=0 degeneration_ac=0
.csparam tone_offset={tone_offset}
.csparam rf_freq={lo_freq-tone_offset}
Vrf_p rf_source_p 0 dc 0 ac {rf_ac/2} sin(0 {rf_amp/2} {lo_freq-tone_offset})
Vrf_n rf_source_n 0 dc 0 ac {rf_ac/2} 180 sin(0 {-rf_amp/2} {lo_freq-tone_offset})
Idegeneration 0 xinjected.xgm.source_p dc 0 ac {degeneration_ac} sin(0 {degeneration_amp} {lo_freq+tone_offset})

.control
save v(bb_ip) v(bb_in) v(bb_qp) v(bb_qn) v(rf_p) v(rf_n) i(vsupply)
let fit_start = 0.4e-6
let fit_stop = 1.0e-6
set fit_start = "$&fit_start"
set fit_stop = "$&fit_stop"

* run the RF and degeneration tones together
alterparam rf_amp=8.944m
alterparam degeneration_amp=20u
reset
tran 1n 1u 0 50p
let run_end = time[length(time)-1]
if run_end < 0.999e-6
  echo "error: the RF and degeneration run stopped at $&run_end s"
end
meas tran supply_avg avg i(vsupply) from=$fit_start to=$fit_stop
let supply_ma = -supply_avg * 1e3
if supply_ma < 5
  echo "error: the supply current of $&supply_ma mA is below the design's, so the bias is dead"
end

* fit DC and the 300 kHz tone to I and Q
* A least-squares fit over 0.18 of the tone's period; the window starts three TIA time
* constants after the tones start.
let fit_middle = ($fit_start + $fit_stop) / 2
let unit = time * 0 + 1
let base_cosine = cos(2*pi*tone_offset*(time - fit_middle))
let base_sine = sin(2*pi*tone_offset*(time - fit_middle))
let base_cc = base_cosine * base_cosine
let base_cs = base_cosine * base_sine
let base_ss = base_sine * base_sine
meas tran s_one integ unit from=$fit_start to=$fit_stop
meas tran s_c integ base_cosine from=$fit_start to=$fit_stop
meas tran s_s integ base_sine from=$fit_start to=$fit_stop
meas tran s_cc integ base_cc from=$fit_start to=$fit_stop
meas tran s_cs integ base_cs from=$fit_start to=$fit_stop
meas tran s_ss integ base_ss from=$fit_start to=$fit_stop
let fit_det = s_one*(s_cc*s_ss - s_cs^2) - s_c*(s_c*s_ss - s_cs*s_s) + s_s*(s_c*s_cs - s_cc*s_s)
let i_out = v(bb_ip) - v(bb_in)
let i_c = i_out * base_cosine
let i_s = i_out * base_sine
meas tran i_sum integ i_out from=$fit_start to=$fit_stop
meas tran i_sum_c integ i_c from=$fit_start to=$fit_stop
meas tran i_sum_s integ i_s from=$fit_start to=$fit_stop
let i_cos = (s_one*(i_sum_c*s_ss - s_cs*i_sum_s) - i_sum*(s_c*s_ss - s_cs*s_s) + s_s*(s_c*i_sum_s - i_sum_c*s_s)) / fit_det
let i_sin = (s_one*(s_cc*i_sum_s - i_sum_c*s_cs) - s_c*(s_c*i_sum_s - i_sum_c*s_s) + i_sum*(s_c*s_cs - s_cc*s_s)) / fit_det
let q_out = v(bb_qp) - v(bb_qn)
let q_c = q_out * base_cosine
let q_s = q_out * base_sine
meas tran q_sum integ q_out from=$fit_start to=$fit_stop
meas tran q_sum_c integ q_c from=$fit_start to=$fit_stop
meas tran q_sum_s integ q_s from=$fit_start to=$fit_stop
let q_cos = (s_one*(q_sum_c*s_ss - s_cs*q_sum_s) - q_sum*(s_c*s_ss - s_cs*s_s) + s_s*(s_c*q_sum_s - q_sum_c*s_s)) / fit_det
let q_sin = (s_one*(s_cc*q_sum_s - q_sum_c*s_cs) - s_c*(s_c*q_sum_s - q_sum_c*s_s) + q_sum*(s_c*s_cs - s_cc*s_s)) / fit_det

* split the sidebands of I + jQ
* The degeneration tone lands above, the RF tone below.
let degeneration_out_v = sqrt((i_cos + q_sin)^2 + (q_cos - i_sin)^2) / 2
let rf_out_v = sqrt((i_cos - q_sin)^2 + (q_cos + i_sin)^2) / 2
let rf_in = v(rf_p) - v(rf_n)
let rf_sine = rf_in * sin(2*pi*rf_freq*time)
let rf_cosine = rf_in * cos(2*pi*rf_freq*time)
meas tran rf_sine_area integ rf_sine from=$fit_start to=$fit_stop
meas tran rf_cosine_area integ rf_cosine from=$fit_start to=$fit_stop
let rf_amp_v = 2 * sqrt(rf_sine_area^2 + rf_cosine_area^2) / ($fit_stop - $fit_start)
let conversion_gain = rf_out_v / rf_amp_v
let conversion_gain_db = 20 * log10(conversion_gain)
print rf_amp_v conversion_gain_db degeneration_out_v
set conversion_gain = "$&conversion_gain"
set degeneration_out_v = "$&degeneration_out_v"

* run the switch tone alone
alterparam rf_amp=0
alterparam degeneration_amp=0
alterparam switch_amp=10m
reset
tran 1n 1u 0 50p
let run_end = time[length(time)-1]
if run_end < 0.999e-6
  echo "error: the switch run stopped at $&run_end s"
end

* fit the I output
* The switch reaches only the I+ input, so the tone is fitted on I alone.
let fit_middle = ($fit_start + $fit_stop) / 2
let unit = time * 0 + 1
let base_cosine = cos(2*pi*tone_offset*(time - fit_middle))
let base_sine = sin(2*pi*tone_offset*(time - fit_middle))
let base_cc = base_cosine * base_cosine
let base_cs = base_cosine * base_sine
let base_ss = base_sine * base_sine
meas tran s_one integ unit from=$fit_start to=$fit_stop
meas tran s_c integ base_cosine from=$fit_start to=$fit_stop
meas tran s_s integ base_sine from=$fit_start to=$fit_stop
meas tran s_cc integ base_cc from=$fit_start to=$fit_stop
meas tran s_cs integ base_cs from=$fit_start to=$fit_stop
meas tran s_ss integ base_ss from=$fit_start to=$fit_stop
let fit_det = s_one*(s_cc*s_ss - s_cs^2) - s_c*(s_c*s_ss - s_cs*s_s) + s_s*(s_c*s_cs - s_cc*s_s)
let i_out = v(bb_ip) - v(bb_in)
let i_c = i_out * base_cosine
let i_s = i_out * base_sine
meas tran i_sum integ i_out from=$fit_start to=$fit_stop
meas tran i_sum_c integ i_c from=$fit_start to=$fit_stop
meas tran i_sum_s integ i_s from=$fit_start to=$fit_stop
let i_cos = (s_one*(i_sum_c*s_ss - s_cs*i_sum_s) - i_sum*(s_c*s_ss - s_cs*s_s) + s_s*(s_c*i_sum_s - i_sum_c*s_s)) / fit_det
let i_sin = (s_one*(s_cc*i_sum_s - i_sum_c*s_cs) - s_c*(s_c*i_sum_s - i_sum_c*s_s) + i_sum*(s_c*s_cs - s_cc*s_s)) / fit_det
let switch_out_v = sqrt(i_cos^2 + i_sin^2)
print switch_out_v
set switch_out_v = "$&switch_out_v"

* hold the switches in W0 and take each source's transfer to the I TIA inputs
alterparam switch_amp=0
alterparam lo_held=1
alterparam rf_ac=1
reset
ac lin 1 920e6 920e6
let rf_transfer = mag((v(xinjected.core_ip) - v(xinjected.core_in)) / (v(rf_p) - v(rf_n)))
set rf_transfer = "$&rf_transfer"
alterparam rf_ac=0
alterparam switch_ac=1
reset
ac lin 1 920e6 920e6
let switch_transfer = mag(v(xinjected.core_ip) - v(xinjected.core_in))
set switch_transfer = "$&switch_transfer"
alterparam switch_ac=0
alterparam degeneration_ac=1
reset
ac lin 1 920e6 920e6
let degeneration_transfer = mag(v(xinjected.core_ip) - v(xinjected.core_in))

* compare each output with its held prediction
* The switch carries the I path in W0 alone, one of the two windows that sqrt(2)/pi stands
* for, so its tone reaches the output at half the conversion gain.
let degeneration_input_v = 20u * degeneration_transfer / $rf_transfer
let degeneration_predicted_v = degeneration_input_v * $conversion_gain
let degeneration_error_db = 20 * log10($degeneration_out_v / degeneration_predicted_v)
let switch_input_v = 10m * $switch_transfer / $rf_transfer
let switch_predicted_v = switch_input_v * $conversion_gain / 2
let switch_error_db = 20 * log10($switch_out_v / switch_predicted_v)
print degeneration_predicted_v degeneration_error_db switch_predicted_v switch_error_db
if abs(degeneration_error_db) > 1
  echo "error: the degeneration tone is $&degeneration_error_db dB from its held prediction"
end
if abs(switch_error_db) > 1
  echo "error: the switch tone is $&switch_error_db dB from its held prediction"
end
rusage
.endc
