Core baseband impedance with the LO running
.include ../cells/bias.spice
.include ../cells/gm.spice
.include ../cells/lo_buffer.spice
.include ../cells/switch_core.spice
.include parts/lo_running.sp

Vsupply vdd 0 {vdd}
Venable en 0 {vdd}
.param lo_ip_level={vdd/2} lo_in_level={vdd/2} lo_qp_level={vdd/2} lo_qn_level={vdd/2}

* quadrature LO from 50 ohm
Vlo_ip lo_ip_source 0 sin({lo_ip_level} {lo_swing} {lo_freq} 0 0 0)
Vlo_in lo_in_source 0 sin({lo_in_level} {lo_swing} {lo_freq} 0 0 180)
Vlo_qp lo_qp_source 0 sin({lo_qp_level} {lo_swing} {lo_freq} 0 0 -90)
Vlo_qn lo_qn_source 0 sin({lo_qn_level} {lo_swing} {lo_freq} 0 0 90)
Rlo_ip lo_ip_source lo_ip 50
Rlo_in lo_in_source lo_in 50
Rlo_qp lo_qp_source lo_qp 50
Rlo_qn lo_qn_source lo_qn 50

* Gm with a quiet 100 ohm source, buffers and core
Rsource_p 0 rf_p 50
Rsource_n 0 rf_n 50
Xbias vdd 0 en gm_bias tia_i_bias tia_q_bias bias
Rtia_i_bias vdd tia_i_bias 10k
Rtia_q_bias vdd tia_q_bias 10k
Xgm vdd 0 rf_p rf_n core_rf_p core_rf_n gm_bias gm
Xbuffer_ip vdd 0 en lo_in gate_ip lo_buffer
Xbuffer_in vdd 0 en lo_ip gate_in lo_buffer
Xbuffer_qp vdd 0 en lo_qn gate_qp lo_buffer
Xbuffer_qn vdd 0 en lo_qp gate_qn lo_buffer
Xcore 0 core_rf_p core_rf_n gate_ip gate_in gate_qp gate_qn core_ip core_in core_qp core_qn switch_core

* baseband virtual grounds, with a 1 mV differential test tone at 300 kHz on I
.param bb_level=0.19
.csparam tone=300k
Vground_ip core_ip 0 sin({bb_level} 0.5m 300k)
Vground_in core_in 0 sin({bb_level} -0.5m 300k)
Vground_qp core_qp 0 {bb_level}
Vground_qn core_qn 0 {bb_level}

.control
save i(vground_ip) i(vground_in) i(vsupply)
tran 1n 3.9u 0 50p
let t_end = time[length(time)-1]
if t_end < 3.899e-6
  echo "error: the impedance run stopped at $&t_end s"
end

* loop current at the tone, over one tone period
* Current leaves the ip source into the core and returns through the in source.
let current = (i(vground_in) - i(vground_ip)) / 2
let current_real = current * cos(2*pi*tone*time)
let current_imaginary = -current * sin(2*pi*tone*time)
meas tran current_real_area integ current_real from=0.56667u to=3.9u
meas tran current_imaginary_area integ current_imaginary from=0.56667u to=3.9u
let current_amp = 2 * sqrt(current_real_area^2 + current_imaginary_area^2) / 3.33333u
let current_phase_deg = 180 / pi * atan(current_real_area / current_imaginary_area)
let impedance_diff_ohm = 1m / current_amp
meas tran supply_avg avg i(vsupply) from=0.5u to=3.9u
let supply_ma = -supply_avg * 1e3
print supply_ma current_amp current_phase_deg impedance_diff_ohm
.endc
