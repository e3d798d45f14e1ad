Image rejection from LO-path skew and TIA gain
.include ../cells/bias.spice
.include ../cells/lo_buffer.spice
.include ../cells/switch_core.spice
.include ../cells/tia.spice
.include parts/core_source.sp

Vsupply vdd 0 {vdd}
Venable en 0 {vdd}

* quadrature LO, the full-swing sines of every other bench, from 50 ohm
* At mid-supply each phase slews at about 2*pi*f_LO*vdd/2, 3.42 V/ns at a buffer input at 1.2 V.
.include parts/lo_running.sp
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

* DC RF current through the windows
* A Norton drive of 100 uA and 1 kohm per side stands for the Gm, so the current in each baseband
* virtual ground traces its window.
Irf core_rf_n core_rf_p dc 100u
Rrf_p core_rf_p rf_level 1k
Rrf_n core_rf_n rf_level 1k
Vrf_level rf_level 0 0.18
Vground_ip core_ip 0 0.18
Vground_in core_in 0 0.18
Vground_qp core_qp 0 0.18
Vground_qn core_qn 0 0.18

* both TIAs on one bias, each seeing the core's baseband source impedance
Xbias vdd 0 en gm_bias tia_i_bias tia_q_bias bias
Rgm_bias vdd gm_bias 10k
Xtia_i vdd 0 tia_i_in_p tia_i_in_n tia_i_out_p tia_i_out_n tia_i_bias tia
Xtia_q vdd 0 tia_q_in_p tia_q_in_n tia_q_out_p tia_q_out_n tia_q_bias tia
Xsource_i tia_i_in_p tia_i_in_n core_source
Xsource_q tia_q_in_p tia_q_in_n core_source
Itest_i tia_i_in_n tia_i_in_p dc 0 ac 1
Itest_q tia_q_in_n tia_q_in_p dc 0 ac 1
Cload_i_p tia_i_out_p 0 2p
Cload_i_n tia_i_out_n 0 2p
Cload_q_p tia_q_out_p 0 2p
Cload_q_n tia_q_out_n 0 2p

.control
* set the virtual grounds to the TIA input level
op
let idle_ma = -i(vsupply) * 1e3
let input_level = v(tia_i_in_p)
if idle_ma < 2
  echo "error: the supply current of $&idle_ma mA is below the design's, so the bias is dead"
end
alter vground_ip dc = input_level
alter vground_in dc = input_level
alter vground_qp dc = input_level
alter vground_qn dc = input_level
alter vrf_level dc = input_level
print idle_ma input_level

* LO-path windows over eight periods, with the RF current of each sign
* The gates couple LO charge into the virtual grounds whatever the RF current is. Half the
* difference of the two runs keeps only the part that the RF current carries through the windows.
save i(vground_ip) i(vground_in) i(vground_qp) i(vground_qn)
tran 1p 8.7n 0 2p
let positive_end = time[length(time)-1]
if positive_end < 8.69e-9
  echo "error: the window run with positive current stopped at $&positive_end s"
end
let window_i = i(vground_ip) - i(vground_in)
let window_q = i(vground_qp) - i(vground_qn)
wrdata windows_positive.txt window_i window_q
alter irf dc = -100u
tran 1p 8.7n 0 2p
let negative_end = time[length(time)-1]
if negative_end < 8.69e-9
  echo "error: the window run with negative current stopped at $&negative_end s"
end
let window_i = i(vground_ip) - i(vground_in)
let window_q = i(vground_qp) - i(vground_qn)
wrdata windows_negative.txt window_i window_q

* TIA gains at 300 kHz
save all
ac lin 1 300k 300k
let gain_i = v(tia_i_out_p) - v(tia_i_out_n)
let gain_q = v(tia_q_out_p) - v(tia_q_out_n)
let gain_i_real = real(gain_i)
let gain_i_imaginary = imag(gain_i)
let gain_q_real = real(gain_q)
let gain_q_imaginary = imag(gain_q)
wrdata tia_gain.txt gain_i_real gain_i_imaginary gain_q_real gain_q_imaginary
.endc
