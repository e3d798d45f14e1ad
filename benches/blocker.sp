Gain change under a 5 MHz blocker
.include ../cells/quadmix.spice
.include parts/rig.sp
.include parts/lo_running.sp

* wanted tone at the LO frequency, -40 dBm available, phase stepped by 180 degrees
* The step falls on a whole number of LO periods, at a zero crossing.
.param rf_amp=8.944m
.param step_time=0.8u
.csparam step_time={step_time}
Brf_p rf_mid_p 0 v = {rf_amp/2} * sin(2*pi*{lo_freq}*time) * (time < {step_time} ? 1 : -1)
Brf_n rf_mid_n 0 v = {-rf_amp/2} * sin(2*pi*{lo_freq}*time) * (time < {step_time} ? 1 : -1)

* blocker 5 MHz from the LO
* 0.2245 V peak differential is -12 dBm available from 100 ohm into a high-impedance input.
* blocker_offset of -5 MHz puts it below the LO, for the study of the side.
.param blocker_amp=0.2245
.param blocker_offset=5e6
.csparam blocker_half={blocker_amp/2}
.csparam blocker_freq={lo_freq+blocker_offset}
Vblocker_p rf_source_p rf_mid_p sin(0 0 {lo_freq+blocker_offset})
Vblocker_n rf_source_n rf_mid_n sin(0 0 {lo_freq+blocker_offset})

.control
* refuse a schematic core
* Only the extracted core holds wiring capacitors, so this line stops a run on the schematic.
let core_wiring_ff = @c.xdut.xcore.cw0[capacitance] * 1e15
print core_wiring_ff

save v(bb_ip) v(bb_in) v(bb_qp) v(bb_qn) v(rf_p) v(rf_n) i(vsupply)
save v(xdut.core_ip) v(xdut.core_in) v(xdut.core_qp) v(xdut.core_qn)
save v(xdut.core_rf_p) v(xdut.core_rf_n)
save @r.xdut.xgm.xccp.r1[i] @r.xdut.xgm.xccn.r1[i]

* windows
* Each window holds one blocker period (200 ns, 184 LO periods), so the blocker's beat and its
* harmonics average out. The first ends at the step, the second at the stop time.
let stop_time = 1.6e-6
let first_start = step_time - 0.2e-6
let second_start = stop_time - 0.2e-6
set stop_time = "$&stop_time"
set step_time = "$&step_time"
set first_start = "$&first_start"
set second_start = "$&second_start"

* run without the blocker
tran 50p $stop_time
let run_end = time[length(time)-1]
if run_end < $stop_time - 1e-12
  echo "error: the run without blocker stopped at $&run_end s"
end
let rf_in = v(rf_p) - v(rf_n)
let rf_sine = rf_in * sin(2*pi*lo_freq*time)
let rf_cosine = rf_in * cos(2*pi*lo_freq*time)
meas tran rf_sine_area integ rf_sine from=$first_start to=$step_time
meas tran rf_cosine_area integ rf_cosine from=$first_start to=$step_time
let rf_amp_v = 2 * sqrt(rf_sine_area^2 + rf_cosine_area^2) / 0.2e-6

* settled outputs and TIA inputs
let i_out = v(bb_ip) - v(bb_in)
let q_out = v(bb_qp) - v(bb_qn)
let i_in = v(xdut.core_ip) - v(xdut.core_in)
let q_in = v(xdut.core_qp) - v(xdut.core_qn)
meas tran i_out_first avg i_out from=$first_start to=$step_time
meas tran i_out_second avg i_out from=$second_start to=$stop_time
meas tran q_out_first avg q_out from=$first_start to=$step_time
meas tran q_out_second avg q_out from=$second_start to=$stop_time
meas tran i_in_first avg i_in from=$first_start to=$step_time
meas tran i_in_second avg i_in from=$second_start to=$stop_time
meas tran q_in_first avg q_in from=$first_start to=$step_time
meas tran q_in_second avg q_in from=$second_start to=$stop_time

* Gm current at the LO frequency through the coupling capacitors
* The current is that of the series resistor inside the kit's cap_cmim.
let gm_out = @r.xdut.xgm.xccp.r1[i] - @r.xdut.xgm.xccn.r1[i]
let gm_sine = gm_out * sin(2*pi*lo_freq*time)
let gm_cosine = gm_out * cos(2*pi*lo_freq*time)
meas tran gm_sine_first integ gm_sine from=$first_start to=$step_time
meas tran gm_cosine_first integ gm_cosine from=$first_start to=$step_time
meas tran gm_sine_second integ gm_sine from=$second_start to=$stop_time
meas tran gm_cosine_second integ gm_cosine from=$second_start to=$stop_time

* split the gain into Gm, core and TIA
* The TIA input current times RF is the output swing plus (1 + RF/RCM) times the input swing,
* with RF/RCM = 900/1350.
let output_swing = sqrt((i_out_first - i_out_second)^2 + (q_out_first - q_out_second)^2) / 2
let tia_current_swing = sqrt((i_out_first - i_out_second + 1.667 * (i_in_first - i_in_second))^2 + (q_out_first - q_out_second + 1.667 * (q_in_first - q_in_second))^2) / 2
let gm_current = sqrt((gm_sine_first - gm_sine_second)^2 + (gm_cosine_first - gm_cosine_second)^2) / 0.2e-6
let gm_quiet_ms = gm_current / rf_amp_v * 1e3
let gain_quiet_db = 20 * log10(output_swing / rf_amp_v)
let core_quiet_db = 20 * log10(tia_current_swing / gm_current)
let tia_quiet_db = 20 * log10(output_swing / tia_current_swing)
meas tran supply_avg avg i(vsupply) from=$first_start to=$step_time
let supply_quiet_ma = -supply_avg * 1e3
if supply_quiet_ma < 5
  echo "error: the supply current of $&supply_quiet_ma mA is below the design's, so the bias is dead"
end
print gm_quiet_ms gain_quiet_db supply_quiet_ma
set gain_quiet_db = "$&gain_quiet_db"
set gm_quiet_ms = "$&gm_quiet_ms"
set core_quiet_db = "$&core_quiet_db"
set tia_quiet_db = "$&tia_quiet_db"

* run with the blocker
* alter keeps the saved capacitor currents; after reset ngspice stops updating them.
let blocker_low = -blocker_half
alter vblocker_p sin = [ 0 $&blocker_half $&blocker_freq ]
alter vblocker_n sin = [ 0 $&blocker_low $&blocker_freq ]
tran 50p $stop_time
let run_end = time[length(time)-1]
if run_end < $stop_time - 1e-12
  echo "error: the run with blocker stopped at $&run_end s"
end
let rf_in = v(rf_p) - v(rf_n)
let rf_sine = rf_in * sin(2*pi*lo_freq*time)
let rf_cosine = rf_in * cos(2*pi*lo_freq*time)
meas tran rf_sine_area integ rf_sine from=$first_start to=$step_time
meas tran rf_cosine_area integ rf_cosine from=$first_start to=$step_time
let rf_amp_v = 2 * sqrt(rf_sine_area^2 + rf_cosine_area^2) / 0.2e-6
let i_out = v(bb_ip) - v(bb_in)
let q_out = v(bb_qp) - v(bb_qn)
let i_in = v(xdut.core_ip) - v(xdut.core_in)
let q_in = v(xdut.core_qp) - v(xdut.core_qn)
meas tran i_out_first avg i_out from=$first_start to=$step_time
meas tran i_out_second avg i_out from=$second_start to=$stop_time
meas tran q_out_first avg q_out from=$first_start to=$step_time
meas tran q_out_second avg q_out from=$second_start to=$stop_time
meas tran i_in_first avg i_in from=$first_start to=$step_time
meas tran i_in_second avg i_in from=$second_start to=$stop_time
meas tran q_in_first avg q_in from=$first_start to=$step_time
meas tran q_in_second avg q_in from=$second_start to=$stop_time
let gm_out = @r.xdut.xgm.xccp.r1[i] - @r.xdut.xgm.xccn.r1[i]
let gm_sine = gm_out * sin(2*pi*lo_freq*time)
let gm_cosine = gm_out * cos(2*pi*lo_freq*time)
meas tran gm_sine_first integ gm_sine from=$first_start to=$step_time
meas tran gm_cosine_first integ gm_cosine from=$first_start to=$step_time
meas tran gm_sine_second integ gm_sine from=$second_start to=$stop_time
meas tran gm_cosine_second integ gm_cosine from=$second_start to=$stop_time
let output_swing = sqrt((i_out_first - i_out_second)^2 + (q_out_first - q_out_second)^2) / 2
let tia_current_swing = sqrt((i_out_first - i_out_second + 1.667 * (i_in_first - i_in_second))^2 + (q_out_first - q_out_second + 1.667 * (q_in_first - q_in_second))^2) / 2
let gm_current = sqrt((gm_sine_first - gm_sine_second)^2 + (gm_cosine_first - gm_cosine_second)^2) / 0.2e-6
let gm_blocked_ms = gm_current / rf_amp_v * 1e3
let gain_blocked_db = 20 * log10(output_swing / rf_amp_v)
let core_blocked_db = 20 * log10(tia_current_swing / gm_current)
let tia_blocked_db = 20 * log10(output_swing / tia_current_swing)
meas tran supply_avg avg i(vsupply) from=$first_start to=$step_time
let supply_blocked_ma = -supply_avg * 1e3

* peak swings under the blocker
meas tran rf_node_min min v(xdut.core_rf_p) from=$first_start to=$step_time
meas tran rf_node_max max v(xdut.core_rf_p) from=$first_start to=$step_time
meas tran tia_input_min min v(xdut.core_ip) from=$first_start to=$step_time
meas tran tia_input_max max v(xdut.core_ip) from=$first_start to=$step_time
meas tran output_min min v(bb_ip) from=$first_start to=$step_time
meas tran output_max max v(bb_ip) from=$first_start to=$step_time

* gain change and its shares
let gain_quiet_db = $gain_quiet_db
let gain_change_db = gain_blocked_db - gain_quiet_db
let gm_change_db = 20 * log10(gm_blocked_ms / $gm_quiet_ms)
let core_change_db = core_blocked_db - $core_quiet_db
let tia_change_db = tia_blocked_db - $tia_quiet_db
print supply_blocked_ma gm_blocked_ms gain_quiet_db gain_blocked_db
print gm_change_db core_change_db tia_change_db gain_change_db
let time_points = length(time)
print time_points
rusage
.endc
