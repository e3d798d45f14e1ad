Conversion gain at the LO frequency
.include ../cells/quadmix.spice
.include parts/rig.sp
.include parts/lo_running.sp

* RF at the LO frequency, -40 dBm available
* The phase steps by 180 degrees at 1.5 us, a whole number of LO periods, so the step falls on a zero crossing.
.param rf_amp=8.944m
.param step_time=1.5u
Brf_p rf_source_p 0 v = {rf_amp/2} * sin(2*pi*{lo_freq}*time) * (time < {step_time} ? 1 : -1)
Brf_n rf_source_n 0 v = {-rf_amp/2} * sin(2*pi*{lo_freq}*time) * (time < {step_time} ? 1 : -1)

.control
save v(bb_ip) v(bb_in) v(bb_qp) v(bb_qn) v(rf_p) v(rf_n) i(vsupply)
save v(xdut.xgm.drain_p) v(xdut.xgm.source_p) v(xdut.xgm.drain_n) v(xdut.xgm.source_n)
tran 50p 3u

* check the stop time
let t_end = time[length(time)-1]
if t_end < 2.999e-6
  echo "error: the gain run stopped at $&t_end s"
end

* settled I and Q levels
let i_out = v(bb_ip) - v(bb_in)
let q_out = v(bb_qp) - v(bb_qn)
meas tran i_first avg i_out from=1.0u to=1.5u
meas tran i_second avg i_out from=2.5u to=3.0u
meas tran q_first avg q_out from=1.0u to=1.5u
meas tran q_second avg q_out from=2.5u to=3.0u

* RF amplitude at the block input
let rf_in = v(rf_p) - v(rf_n)
let rf_sine = rf_in * sin(2*pi*lo_freq*time)
let rf_cosine = rf_in * cos(2*pi*lo_freq*time)
meas tran rf_sine_area integ rf_sine from=1.0u to=1.5u
meas tran rf_cosine_area integ rf_cosine from=1.0u to=1.5u
let rf_amp_v = 2 * sqrt(rf_sine_area^2 + rf_cosine_area^2) / 0.5u

* gain from the stepped phase
let swing = sqrt((i_first - i_second)^2 + (q_first - q_second)^2) / 2
let gain_db = 20 * log10(swing / rf_amp_v)

* supply current and output level
meas tran supply_avg avg i(vsupply) from=1.0u to=1.5u
let supply_ma = -supply_avg * 1e3
meas tran out_cm_v avg v(bb_ip) from=1.0u to=1.5u
* Gm pair headroom
let gm_vds_p = v(xdut.xgm.drain_p) - v(xdut.xgm.source_n)
let gm_vds_n = v(xdut.xgm.drain_n) - v(xdut.xgm.source_p)
meas tran gm_vds_p_v avg gm_vds_p from=1.0u to=1.5u
meas tran gm_vds_n_v avg gm_vds_n from=1.0u to=1.5u
if supply_ma < 5
  echo "error: the supply current of $&supply_ma mA is below the design's, so the bias is dead"
end
print rf_amp_v supply_ma gain_db
.endc
