Whole mixer at the LO frequency

* RF at the LO frequency from 0.2 us
* The RF starts on a zero crossing, after 184 whole LO periods, and the quiet output before it is
* the level that the RF moves.
.param start_time=0.2u
Brf_p rf_source_p 0 v = {rf_amp/2} * sin(2*pi*{lo_freq}*time) * (time < {start_time} ? 0 : 1)
Brf_n rf_source_n 0 v = {-rf_amp/2} * sin(2*pi*{lo_freq}*time) * (time < {start_time} ? 0 : 1)

.control
set num_threads=1
* refuse a schematic core
* Only the extracted core holds wiring capacitors, so this line stops a run on the schematic.
let core_wiring_ff = @c.xdut.xcore.cw0[capacitance] * 1e15
print core_wiring_ff

* integrate with trapezoids
* The gain bench reads the same magnitudes within 0.05 dB with trapezoids at a wide truncation
* tolerance as with Gear, in a third of the time.
option method=trap trtol=20

save v(bb_ip) v(bb_in) v(bb_qp) v(bb_qn) v(rf_p) v(rf_n) i(vsupply)
save v(xdut.core_rf_p) v(xdut.core_rf_n) @r.xdut.xgm.xccp.r1[i] @r.xdut.xgm.xccn.r1[i]
tran 50p 0.7u

* check the stop time
let t_end = time[length(time)-1]
if t_end < 0.699e-6
  echo "error: the level run stopped at $&t_end s"
end

* window averages
* Each window holds 92 whole LO periods.
let i_out = v(bb_ip) - v(bb_in)
let q_out = v(bb_qp) - v(bb_qn)
meas tran i_quiet avg i_out from=0.1u to=0.2u
meas tran q_quiet avg q_out from=0.1u to=0.2u
meas tran i_a avg i_out from=0.4u to=0.5u
meas tran i_b avg i_out from=0.5u to=0.6u
meas tran i_c avg i_out from=0.6u to=0.7u
meas tran q_a avg q_out from=0.4u to=0.5u
meas tran q_b avg q_out from=0.5u to=0.6u
meas tran q_c avg q_out from=0.6u to=0.7u

* extrapolate the settled level
* The TIA settles with one dominant time constant, so successive window averages close on the
* settled level as a geometric series with a ratio near 0.45. A level that clips settles faster,
* and a small overshoot gives a small negative ratio, which the same series handles.
let ratio = ((i_c - i_b)*(i_b - i_a) + (q_c - q_b)*(q_b - q_a)) / ((i_b - i_a)^2 + (q_b - q_a)^2)

* take a level that moves by under 0.5% between the last windows as settled
* A clipped output can be that still, and the ratio of its tiny steps means nothing.
let last_change = sqrt((i_c - i_b)^2 + (q_c - q_b)^2)
let last_size = sqrt((i_c - i_quiet)^2 + (q_c - q_quiet)^2)
if last_change < 0.005 * last_size
  let ratio = 0
end
print ratio
if ratio < -0.3 | ratio > 0.8
  echo "error: the settling ratio $&ratio is not that of the TIA"
end
let i_level = i_c + (i_c - i_b) * ratio / (1 - ratio) - i_quiet
let q_level = q_c + (q_c - q_b) * ratio / (1 - ratio) - q_quiet

* RF amplitude at the block input
let rf_in = v(rf_p) - v(rf_n)
let rf_sine = rf_in * sin(2*pi*lo_freq*time)
let rf_cosine = rf_in * cos(2*pi*lo_freq*time)
meas tran rf_sine_area integ rf_sine from=0.3u to=0.7u
meas tran rf_cosine_area integ rf_cosine from=0.3u to=0.7u
let rf_amp_v = 2 * sqrt(rf_sine_area^2 + rf_cosine_area^2) / 0.4u

* core input impedance at the LO frequency
* The Gm's current enters the core through the output coupling capacitors, whose series
* resistor carries it from the Gm's drain to the core's RF pin.
let core_v = v(xdut.core_rf_p) - v(xdut.core_rf_n)
let core_i = @r.xdut.xgm.xccp.r1[i] - @r.xdut.xgm.xccn.r1[i]
let core_v_sine = core_v * sin(2*pi*lo_freq*time)
let core_v_cosine = core_v * cos(2*pi*lo_freq*time)
let core_i_sine = core_i * sin(2*pi*lo_freq*time)
let core_i_cosine = core_i * cos(2*pi*lo_freq*time)
meas tran core_v_sine_area integ core_v_sine from=0.3u to=0.7u
meas tran core_v_cosine_area integ core_v_cosine from=0.3u to=0.7u
meas tran core_i_sine_area integ core_i_sine from=0.3u to=0.7u
meas tran core_i_cosine_area integ core_i_cosine from=0.3u to=0.7u
print core_v_sine_area core_v_cosine_area core_i_sine_area core_i_cosine_area

* supply current
meas tran supply_avg avg i(vsupply) from=0.1u to=0.2u
let supply_ma = -supply_avg * 1e3
if supply_ma < 5
  echo "error: the supply current of $&supply_ma mA is below the design's, so the bias is dead"
end
print rf_amp_v supply_ma i_quiet q_quiet i_level q_level
rusage time
.endc
