Gain change under a 5 MHz blocker
.include ../cells/quadmix.spice
.include parts/rig.sp
.include parts/lo_running.sp

* wanted tone at the LO frequency, -40 dBm available, phase stepped at 1.5 us
.param rf_amp=8.944m
.param step_time=1.5u
Brf_p rf_mid_p 0 v = {rf_amp/2} * sin(2*pi*{lo_freq}*time) * (time < {step_time} ? 1 : -1)
Brf_n rf_mid_n 0 v = {-rf_amp/2} * sin(2*pi*{lo_freq}*time) * (time < {step_time} ? 1 : -1)

* blocker at 5 MHz offset
* 0.2245 V peak differential is -12 dBm available from 100 ohm into a high-impedance input.
.param blocker_amp=0
Vblocker_p rf_source_p rf_mid_p sin(0 {blocker_amp/2} {lo_freq+5e6})
Vblocker_n rf_source_n rf_mid_n sin(0 {-blocker_amp/2} {lo_freq+5e6})

.control
save v(bb_ip) v(bb_in) v(bb_qp) v(bb_qn) v(rf_p) v(rf_n) i(vsupply)

* run without the blocker
tran 50p 3u
let quiet_end = time[length(time)-1]
if quiet_end < 2.999e-6
  echo "error: the run without blocker stopped at $&quiet_end s"
end
let i_out = v(bb_ip) - v(bb_in)
let q_out = v(bb_qp) - v(bb_qn)
let rf_in = v(rf_p) - v(rf_n)
let rf_sine = rf_in * sin(2*pi*lo_freq*time)
let rf_cosine = rf_in * cos(2*pi*lo_freq*time)
meas tran quiet_i_first avg i_out from=1.1u to=1.5u
meas tran quiet_i_second avg i_out from=2.6u to=3.0u
meas tran quiet_q_first avg q_out from=1.1u to=1.5u
meas tran quiet_q_second avg q_out from=2.6u to=3.0u
meas tran quiet_rf_sine integ rf_sine from=1.1u to=1.5u
meas tran quiet_rf_cosine integ rf_cosine from=1.1u to=1.5u
let quiet_amp = 2 * sqrt(quiet_rf_sine^2 + quiet_rf_cosine^2) / 0.4u
let quiet_swing = sqrt((quiet_i_first - quiet_i_second)^2 + (quiet_q_first - quiet_q_second)^2) / 2
let gain_quiet_db = 20 * log10(quiet_swing / quiet_amp)
meas tran quiet_supply avg i(vsupply) from=1.1u to=1.5u
let supply_quiet_ma = -quiet_supply * 1e3

* run with the blocker
* Windows hold whole blocker periods (200 ns), so the blocker's own beat averages out.
alterparam blocker_amp=0.2245
reset
tran 50p 3u
let blocked_end = time[length(time)-1]
if blocked_end < 2.999e-6
  echo "error: the run with blocker stopped at $&blocked_end s"
end
let i_out = v(bb_ip) - v(bb_in)
let q_out = v(bb_qp) - v(bb_qn)
let rf_in = v(rf_p) - v(rf_n)
let rf_sine = rf_in * sin(2*pi*lo_freq*time)
let rf_cosine = rf_in * cos(2*pi*lo_freq*time)
meas tran blocked_i_first avg i_out from=1.1u to=1.5u
meas tran blocked_i_second avg i_out from=2.6u to=3.0u
meas tran blocked_q_first avg q_out from=1.1u to=1.5u
meas tran blocked_q_second avg q_out from=2.6u to=3.0u
meas tran blocked_rf_sine integ rf_sine from=1.1u to=1.5u
meas tran blocked_rf_cosine integ rf_cosine from=1.1u to=1.5u
let blocked_amp = 2 * sqrt(blocked_rf_sine^2 + blocked_rf_cosine^2) / 0.4u
let blocked_swing = sqrt((blocked_i_first - blocked_i_second)^2 + (blocked_q_first - blocked_q_second)^2) / 2
let gain_blocked_db = 20 * log10(blocked_swing / blocked_amp)
meas tran blocked_peak max i_out from=1.1u to=1.5u
meas tran blocked_supply avg i(vsupply) from=1.1u to=1.5u
let supply_blocked_ma = -blocked_supply * 1e3

* gain change
* The first run's vectors live in its own plot, tran1.
let supply_quiet_ma = tran1.supply_quiet_ma
let gain_quiet_db = tran1.gain_quiet_db
if supply_quiet_ma < 5
  echo "error: the supply current of $&supply_quiet_ma mA is below the design's, so the bias is dead"
end
let gain_change_db = gain_blocked_db - gain_quiet_db
print supply_quiet_ma supply_blocked_ma gain_quiet_db gain_blocked_db gain_change_db
.endc
