Conversion gain at the LO frequency
.include ../cells/quadmix.spice
.include parts/rig.sp
.include parts/lo_running.sp

* RF at the LO frequency, -40 dBm available
* The phase steps by 180 degrees at 0.8 us, a whole number of LO periods, so the step falls on a zero crossing.
.param rf_amp=8.944m
.param step_time=0.8u
Brf_p rf_source_p 0 v = {rf_amp/2} * sin(2*pi*{lo_freq}*time) * (time < {step_time} ? 1 : -1)
Brf_n rf_source_n 0 v = {-rf_amp/2} * sin(2*pi*{lo_freq}*time) * (time < {step_time} ? 1 : -1)

.control
* refuse a schematic core
* Only the extracted core holds wiring capacitors, so this line stops a run on the schematic.
let core_wiring_ff = @c.xdut.xcore.cw0[capacitance] * 1e15
print core_wiring_ff

save v(bb_ip) v(bb_in) v(bb_qp) v(bb_qn) v(rf_p) v(rf_n) i(vsupply)
save v(xdut.xgm.drain_p) v(xdut.xgm.source_p) v(xdut.xgm.drain_n) v(xdut.xgm.source_n)
tran 50p 1.6u

* check the stop time
let t_end = time[length(time)-1]
if t_end < 1.599e-6
  echo "error: the gain run stopped at $&t_end s"
end

* settled I and Q levels
* Each window holds 184 whole LO periods and ends 0.8 us after the last change, about six
* time constants of the TIA, which leaves 0.05 dB of settling in the gain.
let i_out = v(bb_ip) - v(bb_in)
let q_out = v(bb_qp) - v(bb_qn)
meas tran i_first avg i_out from=0.6u to=0.8u
meas tran i_second avg i_out from=1.4u to=1.6u
meas tran q_first avg q_out from=0.6u to=0.8u
meas tran q_second avg q_out from=1.4u to=1.6u

* RF amplitude at the block input
let rf_in = v(rf_p) - v(rf_n)
let rf_sine = rf_in * sin(2*pi*lo_freq*time)
let rf_cosine = rf_in * cos(2*pi*lo_freq*time)
meas tran rf_sine_area integ rf_sine from=0.6u to=0.8u
meas tran rf_cosine_area integ rf_cosine from=0.6u to=0.8u
let rf_amp_v = 2 * sqrt(rf_sine_area^2 + rf_cosine_area^2) / 0.2u

* gain from the stepped phase
let swing = sqrt((i_first - i_second)^2 + (q_first - q_second)^2) / 2
let gain_db = 20 * log10(swing / rf_amp_v)

* supply current and output level
meas tran supply_avg avg i(vsupply) from=0.6u to=0.8u
let supply_ma = -supply_avg * 1e3
meas tran out_cm_v avg v(bb_ip) from=0.6u to=0.8u

* Gm pair headroom
let gm_vds_p = v(xdut.xgm.drain_p) - v(xdut.xgm.source_n)
let gm_vds_n = v(xdut.xgm.drain_n) - v(xdut.xgm.source_p)
meas tran gm_vds_p_v avg gm_vds_p from=0.6u to=0.8u
meas tran gm_vds_n_v avg gm_vds_n from=0.6u to=0.8u
if supply_ma < 5
  echo "error: the supply current of $&supply_ma mA is below the design's, so the bias is dead"
end
print rf_amp_v supply_ma gain_db
rusage time
.endc
