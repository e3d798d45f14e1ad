Conversion gain at the LO frequency
.include ../cells/quadmix.spice
.include parts/rig.sp
.include parts/lo_running.sp

* RF at the LO frequency, -40 dBm available
* The phase steps by 180 degrees at 0.5 us, a whole number of LO periods, so the step falls on a zero crossing.
.param rf_amp=8.944m
.param step_time=0.5u
Brf_p rf_source_p 0 v = {rf_amp/2} * sin(2*pi*{lo_freq}*time) * (time < {step_time} ? 1 : -1)
Brf_n rf_source_n 0 v = {-rf_amp/2} * sin(2*pi*{lo_freq}*time) * (time < {step_time} ? 1 : -1)

.control
* refuse a schematic core
* Only the extracted core holds wiring capacitors, so this line stops a run on the schematic.
let core_wiring_ff = @c.xdut.xcore.cw0[capacitance] * 1e15
print core_wiring_ff

* integrate with trapezoids
* Trapezoidal steps with a wider truncation tolerance take a third of the Newton iterations of
* Gear here, and the step then sits at its 50 ps limit. The gain agreed with Gear within 0.05 dB
* at tt, slow_hot and fast_cold, but the output phase moves by about 3 degrees, so the LO timing
* benches keep Gear.
option method=trap trtol=20

save v(bb_ip) v(bb_in) v(bb_qp) v(bb_qn) v(rf_p) v(rf_n) i(vsupply)
save v(xdut.xgm.drain_p) v(xdut.xgm.source_p) v(xdut.xgm.drain_n) v(xdut.xgm.source_n)
tran 50p 1.0u

* check the stop time
let t_end = time[length(time)-1]
if t_end < 0.999e-6
  echo "error: the gain run stopped at $&t_end s"
end

* window averages before and after the step
* Each window holds 92 whole LO periods. Three windows end at the step and three at the stop time.
let i_out = v(bb_ip) - v(bb_in)
let q_out = v(bb_qp) - v(bb_qn)
meas tran i_first_a avg i_out from=0.2u to=0.3u
meas tran i_first_b avg i_out from=0.3u to=0.4u
meas tran i_first_c avg i_out from=0.4u to=0.5u
meas tran q_first_a avg q_out from=0.2u to=0.3u
meas tran q_first_b avg q_out from=0.3u to=0.4u
meas tran q_first_c avg q_out from=0.4u to=0.5u
meas tran i_second_a avg i_out from=0.7u to=0.8u
meas tran i_second_b avg i_out from=0.8u to=0.9u
meas tran i_second_c avg i_out from=0.9u to=1.0u
meas tran q_second_a avg q_out from=0.7u to=0.8u
meas tran q_second_b avg q_out from=0.8u to=0.9u
meas tran q_second_c avg q_out from=0.9u to=1.0u

* extrapolate the settled levels
* The TIA settles with one dominant time constant, so successive window averages close on the
* settled level as a geometric series. Its ratio comes from the I and Q steps together.
let first_ratio = ((i_first_c - i_first_b)*(i_first_b - i_first_a) + (q_first_c - q_first_b)*(q_first_b - q_first_a)) / ((i_first_b - i_first_a)^2 + (q_first_b - q_first_a)^2)
let second_ratio = ((i_second_c - i_second_b)*(i_second_b - i_second_a) + (q_second_c - q_second_b)*(q_second_b - q_second_a)) / ((i_second_b - i_second_a)^2 + (q_second_b - q_second_a)^2)
print first_ratio second_ratio
if first_ratio < 0.1 | first_ratio > 0.8 | second_ratio < 0.1 | second_ratio > 0.8
  echo "error: the settling ratios $&first_ratio and $&second_ratio are not those of the TIA"
end
let i_first = i_first_c + (i_first_c - i_first_b) * first_ratio / (1 - first_ratio)
let q_first = q_first_c + (q_first_c - q_first_b) * first_ratio / (1 - first_ratio)
let i_second = i_second_c + (i_second_c - i_second_b) * second_ratio / (1 - second_ratio)
let q_second = q_second_c + (q_second_c - q_second_b) * second_ratio / (1 - second_ratio)

* RF amplitude at the block input
let rf_in = v(rf_p) - v(rf_n)
let rf_sine = rf_in * sin(2*pi*lo_freq*time)
let rf_cosine = rf_in * cos(2*pi*lo_freq*time)
meas tran rf_sine_area integ rf_sine from=0.3u to=0.5u
meas tran rf_cosine_area integ rf_cosine from=0.3u to=0.5u
let rf_amp_v = 2 * sqrt(rf_sine_area^2 + rf_cosine_area^2) / 0.2u

* gain from the stepped phase
* The settling correction is the gain from the extrapolated levels over that of the last windows.
let swing = sqrt((i_first - i_second)^2 + (q_first - q_second)^2) / 2
let window_swing = sqrt((i_first_c - i_second_c)^2 + (q_first_c - q_second_c)^2) / 2
let gain_db = 20 * log10(swing / rf_amp_v)
let settling_correction_db = 20 * log10(swing / window_swing)

* supply current and output level
meas tran supply_avg avg i(vsupply) from=0.3u to=0.5u
let supply_ma = -supply_avg * 1e3
meas tran out_cm_v avg v(bb_ip) from=0.3u to=0.5u

* Gm pair headroom
let gm_vds_p = v(xdut.xgm.drain_p) - v(xdut.xgm.source_n)
let gm_vds_n = v(xdut.xgm.drain_n) - v(xdut.xgm.source_p)
meas tran gm_vds_p_v avg gm_vds_p from=0.3u to=0.5u
meas tran gm_vds_n_v avg gm_vds_n from=0.3u to=0.5u
if supply_ma < 5
  echo "error: the supply current of $&supply_ma mA is below the design's, so the bias is dead"
end
print rf_amp_v supply_ma settling_correction_db gain_db
rusage time
.endc
