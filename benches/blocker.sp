Gain under a 5 MHz blocker
.include ../cells/quadmix.spice
.include parts/rig.sp
.include parts/lo_running.sp

* wanted tone at the LO frequency, -40 dBm available
* The tone starts at 0.5 us, on a whole number of LO periods at a zero crossing, once the
* blocker's own start has settled.
.param rf_amp=8.944m
.param tone_start=0.5u
Brf_p rf_mid_p 0 v = {rf_amp/2} * sin(2*pi*{lo_freq}*time) * (time < {tone_start} ? 0 : 1)
Brf_n rf_mid_n 0 v = {-rf_amp/2} * sin(2*pi*{lo_freq}*time) * (time < {tone_start} ? 0 : 1)

* blocker 5 MHz from the LO
* 0.2245 V peak differential is -12 dBm available from 100 ohm into a high-impedance input.
* A blocker_offset of -5 MHz puts it below the LO, and a blocker_amp of 0 gives the quiet run.
.param blocker_amp=0.2245
.param blocker_offset=5e6
.csparam blocker_frequency={lo_freq+blocker_offset}
.csparam offset_frequency={abs(blocker_offset)}
Vblocker_p rf_source_p rf_mid_p sin(0 {blocker_amp/2} {lo_freq+blocker_offset})
Vblocker_n rf_source_n rf_mid_n sin(0 {-blocker_amp/2} {lo_freq+blocker_offset})

.control
* refuse a schematic core
* Only the extracted core holds wiring capacitors, so this line stops a run on the schematic.
let core_wiring_ff = @c.xdut.xcore.cw0[capacitance] * 1e15
print core_wiring_ff

save v(bb_ip) v(bb_in) v(bb_qp) v(bb_qn) v(rf_p) v(rf_n) i(vsupply)
save v(xdut.core_ip) v(xdut.core_in) v(xdut.core_qp) v(xdut.core_qn)
save v(xdut.core_rf_p) v(xdut.core_rf_n)
save @r.xdut.xgm.xccp.r1[i] @r.xdut.xgm.xccn.r1[i]

* Both runs keep Gear at the default tolerance. Under the blocker trapezoids rang, so that the
* settled level moved by 10% from one window to the next, and Gear with a wider tolerance spread
* it by 2%. The quiet run read 0.08 dB more gain with trapezoids at trtol=20 than with Gear at
* slow_cold, which would have counted as loss.
tran 50p 1.0u
let run_end = time[length(time)-1]
if run_end < 0.999e-6
  echo "error: the run stopped at $&run_end s"
end

* window averages after the tone starts
* Each window holds one blocker period (200 ns, 184 LO periods), so the blocker's beat and its
* harmonics average out. The three windows start 0.1, 0.2 and 0.3 us after the tone.
let i_out = v(bb_ip) - v(bb_in)
let q_out = v(bb_qp) - v(bb_qn)
let i_in = v(xdut.core_ip) - v(xdut.core_in)
let q_in = v(xdut.core_qp) - v(xdut.core_qn)
let gm_out = @r.xdut.xgm.xccp.r1[i] - @r.xdut.xgm.xccn.r1[i]
let gm_sine = gm_out * sin(2*pi*lo_freq*time)
let gm_cosine = gm_out * cos(2*pi*lo_freq*time)
meas tran i_out_a avg i_out from=0.6u to=0.8u
meas tran i_out_b avg i_out from=0.7u to=0.9u
meas tran i_out_c avg i_out from=0.8u to=1.0u
meas tran q_out_a avg q_out from=0.6u to=0.8u
meas tran q_out_b avg q_out from=0.7u to=0.9u
meas tran q_out_c avg q_out from=0.8u to=1.0u
meas tran i_in_b avg i_in from=0.7u to=0.9u
meas tran i_in_c avg i_in from=0.8u to=1.0u
meas tran q_in_b avg q_in from=0.7u to=0.9u
meas tran q_in_c avg q_in from=0.8u to=1.0u
meas tran gm_sine_b avg gm_sine from=0.7u to=0.9u
meas tran gm_sine_c avg gm_sine from=0.8u to=1.0u
meas tran gm_cosine_b avg gm_cosine from=0.7u to=0.9u
meas tran gm_cosine_c avg gm_cosine from=0.8u to=1.0u

* extrapolate the settled levels
* The outputs close on their settled levels as a geometric series with the TIA's time constant.
* The TIA inputs and the Gm current, which settle with the same loop, take the same ratio.
let ratio = ((i_out_c - i_out_b)*(i_out_b - i_out_a) + (q_out_c - q_out_b)*(q_out_b - q_out_a)) / ((i_out_b - i_out_a)^2 + (q_out_b - q_out_a)^2)
print ratio
if ratio < 0.1 | ratio > 0.8
  echo "error: the settling ratio $&ratio is not that of the TIA"
end
let rest = ratio / (1 - ratio)
let i_out_level = i_out_c + (i_out_c - i_out_b) * rest
let q_out_level = q_out_c + (q_out_c - q_out_b) * rest
let i_in_level = i_in_c + (i_in_c - i_in_b) * rest
let q_in_level = q_in_c + (q_in_c - q_in_b) * rest
let gm_sine_level = gm_sine_c + (gm_sine_c - gm_sine_b) * rest
let gm_cosine_level = gm_cosine_c + (gm_cosine_c - gm_cosine_b) * rest

* RF amplitude at the block input
let rf_in = v(rf_p) - v(rf_n)
let rf_sine = rf_in * sin(2*pi*lo_freq*time)
let rf_cosine = rf_in * cos(2*pi*lo_freq*time)
meas tran rf_sine_level avg rf_sine from=0.8u to=1.0u
meas tran rf_cosine_level avg rf_cosine from=0.8u to=1.0u
let rf_amp_v = 2 * sqrt(rf_sine_level^2 + rf_cosine_level^2)

* split the gain into Gm, core and TIA
* The TIA input current times RF is the output level plus (1 + RF/RCM) times the input level,
* with RF/RCM = 900/1350.
let output_level = sqrt(i_out_level^2 + q_out_level^2)
let tia_current_level = sqrt((i_out_level + 1.667 * i_in_level)^2 + (q_out_level + 1.667 * q_in_level)^2)
let gm_current = 2 * sqrt(gm_sine_level^2 + gm_cosine_level^2)
let gm_ms = gm_current / rf_amp_v * 1e3
let gain_db = 20 * log10(output_level / rf_amp_v)
let core_db = 20 * log10(tia_current_level / gm_current)
let tia_db = 20 * log10(output_level / tia_current_level)
meas tran supply_avg avg i(vsupply) from=0.8u to=1.0u
let supply_ma = -supply_avg * 1e3
if supply_ma < 5
  echo "error: the supply current of $&supply_ma mA is below the design's, so the bias is dead"
end

* blocker levels at the RF nodes and the TIA inputs
* Both are differential peak levels, at the blocker frequency and at its offset.
let rf_node = v(xdut.core_rf_p) - v(xdut.core_rf_n)
let rf_blocker_sine = rf_node * sin(2*pi*blocker_frequency*time)
let rf_blocker_cosine = rf_node * cos(2*pi*blocker_frequency*time)
meas tran rf_blocker_sine_avg avg rf_blocker_sine from=0.8u to=1.0u
meas tran rf_blocker_cosine_avg avg rf_blocker_cosine from=0.8u to=1.0u
let tia_blocker_sine = i_in * sin(2*pi*offset_frequency*time)
let tia_blocker_cosine = i_in * cos(2*pi*offset_frequency*time)
meas tran tia_blocker_sine_avg avg tia_blocker_sine from=0.8u to=1.0u
meas tran tia_blocker_cosine_avg avg tia_blocker_cosine from=0.8u to=1.0u
let rf_blocker_mv = 2e3 * sqrt(rf_blocker_sine_avg^2 + rf_blocker_cosine_avg^2)
let tia_blocker_mv = 2e3 * sqrt(tia_blocker_sine_avg^2 + tia_blocker_cosine_avg^2)

* peak swings
meas tran rf_node_min min v(xdut.core_rf_p) from=0.8u to=1.0u
meas tran rf_node_max max v(xdut.core_rf_p) from=0.8u to=1.0u
meas tran tia_input_min min v(xdut.core_ip) from=0.8u to=1.0u
meas tran tia_input_max max v(xdut.core_ip) from=0.8u to=1.0u
meas tran output_min min v(bb_ip) from=0.8u to=1.0u
meas tran output_max max v(bb_ip) from=0.8u to=1.0u
print rf_amp_v gain_db gm_ms core_db tia_db supply_ma rf_blocker_mv tia_blocker_mv
print rf_node_min rf_node_max tia_input_min tia_input_max output_min output_max
let time_points = length(time)
print time_points
rusage time
.endc
