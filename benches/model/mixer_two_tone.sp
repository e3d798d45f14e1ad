Whole mixer with two tones above the LO

* two tones 5.3 and 10.3 MHz above the LO, each of tone_amp peak at the source
* Their third-order product falls 300 kHz above the LO.
.param low_offset=5.3e6 high_offset=10.3e6
.csparam low_freq={lo_freq+low_offset}
.csparam high_freq={lo_freq+high_offset}
Vlow_p rf_source_p high_p sin(0 {tone_amp/2} {lo_freq+low_offset})
Vhigh_p high_p 0 sin(0 {tone_amp/2} {lo_freq+high_offset})
Vlow_n rf_source_n high_n sin(0 {-tone_amp/2} {lo_freq+low_offset})
Vhigh_n high_n 0 sin(0 {-tone_amp/2} {lo_freq+high_offset})

.control
set num_threads=1
* refuse a schematic core
* Only the extracted core holds wiring capacitors, so this line stops a run on the schematic.
let core_wiring_ff = @c.xdut.xcore.cw0[capacitance] * 1e15
print core_wiring_ff

* integrate with trapezoids at the default tolerance and 25 ps steps
* At trtol=20 and 50 ps the numerical floor lay level with the product of two -25 dBm tones.
option method=trap

save v(bb_ip) v(bb_in) v(bb_qp) v(bb_qn) v(rf_p) v(rf_n) i(vsupply)
tran 1n 3.7u 0 25p

* check the stop time
let run_end = time[length(time)-1]
if run_end < 3.699e-6
  echo "error: the two-tone run stopped at $&run_end s"
end

* each tone's amplitude at the block input
* The window holds 16 whole periods of the tones' 5 MHz spacing.
let rf_in = v(rf_p) - v(rf_n)
let low_sine = rf_in * sin(2*pi*low_freq*time)
let low_cosine = rf_in * cos(2*pi*low_freq*time)
let high_sine = rf_in * sin(2*pi*high_freq*time)
let high_cosine = rf_in * cos(2*pi*high_freq*time)
meas tran low_sine_area integ low_sine from=0.5u to=3.7u
meas tran low_cosine_area integ low_cosine from=0.5u to=3.7u
meas tran high_sine_area integ high_sine from=0.5u to=3.7u
meas tran high_cosine_area integ high_cosine from=0.5u to=3.7u
let low_amp_v = 2 * sqrt(low_sine_area^2 + low_cosine_area^2) / 3.2u
let high_amp_v = 2 * sqrt(high_sine_area^2 + high_cosine_area^2) / 3.2u

* supply current
meas tran supply_avg avg i(vsupply) from=0.5u to=3.7u
let supply_ma = -supply_avg * 1e3
if supply_ma < 5
  echo "error: the supply current of $&supply_ma mA is below the design's, so the bias is dead"
end
print low_amp_v high_amp_v supply_ma

* write I and Q at every time point
let i_out = v(bb_ip) - v(bb_in)
let q_out = v(bb_qp) - v(bb_qn)
wrdata baseband.txt i_out q_out
rusage time
.endc
