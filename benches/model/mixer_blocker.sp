Whole mixer with a blocker 5 MHz from the LO

* wanted tone at the LO frequency
* The tone starts at 0.5 us, on a whole number of LO periods at a zero crossing, once the
* blocker's own start has settled.
.param tone_start=0.5u
Brf_p rf_mid_p 0 v = {rf_amp/2} * sin(2*pi*{lo_freq}*time) * (time < {tone_start} ? 0 : 1)
Brf_n rf_mid_n 0 v = {-rf_amp/2} * sin(2*pi*{lo_freq}*time) * (time < {tone_start} ? 0 : 1)

* blocker at blocker_offset from the LO, none in the quiet run
Vblocker_p rf_source_p rf_mid_p sin(0 {blocker_amp/2} {lo_freq+blocker_offset})
Vblocker_n rf_source_n rf_mid_n sin(0 {-blocker_amp/2} {lo_freq+blocker_offset})
.csparam trapezoids={trapezoids}

.control
set num_threads=1
* refuse a schematic core
* Only the extracted core holds wiring capacitors, so this line stops a run on the schematic.
let core_wiring_ff = @c.xdut.xcore.cw0[capacitance] * 1e15
print core_wiring_ff

* choose the integration
* The quiet run takes trapezoids at a wide tolerance, as the gain bench does. A run with the
* blocker keeps Gear, because trapezoids rang under the blocker.
if trapezoids > 0.5
  option method=trap trtol=20
end

save v(bb_ip) v(bb_in) v(bb_qp) v(bb_qn) v(rf_p) v(rf_n) i(vsupply)
tran 50p 1.0u

* check the stop time
let run_end = time[length(time)-1]
if run_end < 0.999e-6
  echo "error: the blocker run stopped at $&run_end s"
end

* window averages after the tone starts
* Each window holds one blocker period (200 ns, 184 LO periods), so the blocker's beat and its
* harmonics average out.
let i_out = v(bb_ip) - v(bb_in)
let q_out = v(bb_qp) - v(bb_qn)
meas tran i_a avg i_out from=0.6u to=0.8u
meas tran i_b avg i_out from=0.7u to=0.9u
meas tran i_c avg i_out from=0.8u to=1.0u
meas tran q_a avg q_out from=0.6u to=0.8u
meas tran q_b avg q_out from=0.7u to=0.9u
meas tran q_c avg q_out from=0.8u to=1.0u

* extrapolate the settled level
let ratio = ((i_c - i_b)*(i_b - i_a) + (q_c - q_b)*(q_b - q_a)) / ((i_b - i_a)^2 + (q_b - q_a)^2)
print ratio
if ratio < 0.1 | ratio > 0.8
  echo "error: the settling ratio $&ratio is not that of the TIA"
end
let i_level = i_c + (i_c - i_b) * ratio / (1 - ratio)
let q_level = q_c + (q_c - q_b) * ratio / (1 - ratio)
let output_level = sqrt(i_level^2 + q_level^2)

* wanted amplitude at the block input
let rf_in = v(rf_p) - v(rf_n)
let rf_sine = rf_in * sin(2*pi*lo_freq*time)
let rf_cosine = rf_in * cos(2*pi*lo_freq*time)
meas tran rf_sine_level avg rf_sine from=0.8u to=1.0u
meas tran rf_cosine_level avg rf_cosine from=0.8u to=1.0u
let rf_amp_v = 2 * sqrt(rf_sine_level^2 + rf_cosine_level^2)
let gain_db = 20 * log10(output_level / rf_amp_v)

* supply current
meas tran supply_avg avg i(vsupply) from=0.8u to=1.0u
let supply_ma = -supply_avg * 1e3
if supply_ma < 5
  echo "error: the supply current of $&supply_ma mA is below the design's, so the bias is dead"
end
print rf_amp_v output_level gain_db supply_ma
rusage time
.endc
