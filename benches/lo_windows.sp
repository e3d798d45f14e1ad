LO gate clocks and window gaps
.include ../cells/lo_buffer.spice
.include ../cells/switch_core.spice
.include parts/lo_running.sp

Vsupply vdd 0 {vdd}
Venable en 0 {vdd}
.csparam lo_period={1/lo_freq}
.csparam supply_v={vdd}

* quadrature LO, the full-swing sines of every other bench, from 50 ohm
Vlo_ip lo_ip_source 0 sin({lo_ip_level} {lo_swing} {lo_freq} 0 0 0)
Vlo_in lo_in_source 0 sin({lo_in_level} {lo_swing} {lo_freq} 0 0 180)
Vlo_qp lo_qp_source 0 sin({lo_qp_level} {lo_swing} {lo_freq} 0 0 -90)
Vlo_qn lo_qn_source 0 sin({lo_qn_level} {lo_swing} {lo_freq} 0 0 90)
Rlo_ip lo_ip_source lo_ip 50
Rlo_in lo_in_source lo_in 50
Rlo_qp lo_qp_source lo_qp 50
Rlo_qn lo_qn_source lo_qn 50

* LO buffers and the core as their load
Xbuffer_ip vdd 0 en lo_in gate_ip lo_buffer
Xbuffer_in vdd 0 en lo_ip gate_in lo_buffer
Xbuffer_qp vdd 0 en lo_qn gate_qp lo_buffer
Xbuffer_qn vdd 0 en lo_qp gate_qn lo_buffer
Xcore 0 core_rf_p core_rf_n gate_ip gate_in gate_qp gate_qn core_ip core_in core_qp core_qn switch_core

* core nodes at their operating level
* The TIA inputs hold the baseband nodes near 0.19 V, and the RF nodes follow them through the
* closed switches. The RF nodes see 1 kohm each, a stand-in for the Gm's high output impedance.
.param bb_level=0.19
Vrf_level rf_level 0 {bb_level}
Rrf_p core_rf_p rf_level 1k
Rrf_n core_rf_n rf_level 1k
Vground_ip core_ip 0 {bb_level}
Vground_in core_in 0 {bb_level}
Vground_qp core_qp 0 {bb_level}
Vground_qn core_qn 0 {bb_level}

.control
save i(vsupply) v(lo_ip) v(gate_ip) v(gate_in) v(gate_qp) v(gate_qn)
tran 1p 8.7n 0 2p
let t_end = time[length(time)-1]
if t_end < 8.69e-9
  echo "error: the window run stopped at $&t_end s"
end

* buffer supply over the last four LO periods
let window_start = 4 * lo_period
let window_stop = 8 * lo_period
meas tran supply_avg avg i(vsupply) from=$&window_start to=$&window_stop
let buffer_supply_ma = -supply_avg * 1e3
print buffer_supply_ma

* LO edge rate at a buffer input as it passes mid-supply
* Timed between 45 and 55 % of the supply on the rising edge at the window's start.
let edge_start = window_start - lo_period / 4
let lower_level = 0.45 * supply_v
let upper_level = 0.55 * supply_v
meas tran lo_lower_time when v(lo_ip)=$&lower_level rise=1 td=$&edge_start
meas tran lo_upper_time when v(lo_ip)=$&upper_level rise=1 td=$&edge_start
let lo_edge_v_per_ns = 0.1 * supply_v / (lo_upper_time - lo_lower_time) * 1e-9
print lo_edge_v_per_ns

* hand the gate clocks to scripts/windows.py
wrdata gates.txt v(gate_ip) v(gate_in) v(gate_qp) v(gate_qn)
.endc
