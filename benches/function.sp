Whole mixer with a tone above the LO
.include ../cells/quadmix.spice
.include parts/rig.sp
.include parts/lo_running.sp

* wanted tone 300 kHz above the LO, -40 dBm available
.param rf_amp=8.944m
.param tone_offset=300k
.csparam rf_freq={lo_freq+tone_offset}
Vrf_p rf_source_p 0 sin(0 {rf_amp/2} {lo_freq+tone_offset})
Vrf_n rf_source_n 0 sin(0 {-rf_amp/2} {lo_freq+tone_offset})

.control
* integrate with trapezoids
* Trapezoids with steps of at most 25 ps take half of Gear's time here. Against Gear they read
* the gain within 0.05 dB and a sideband ratio of 53.3 and 56.5 dB at tt and slow_cold where Gear
* reads 64.2 and 50.0 dB. The ratio's floor is numerical: 50 ps trapezoid steps read 36.6 dB at
* slow_cold, and Gear at trtol=10 read 38.6 dB.
option method=trap

save v(bb_ip) v(bb_in) v(bb_qp) v(bb_qn) v(rf_p) v(rf_n) i(vsupply)
tran 1n 1.3u 0 25p

* check the stop time
let t_end = time[length(time)-1]
if t_end < 1.299e-6
  echo "error: the function run stopped at $&t_end s"
end

* RF amplitude over the analysis window
* The window from 0.3 us to 1.3 us holds about 920 RF periods and under a third of a period of
* the 300 kHz tone, which the script fits by least squares together with a level and the TIA's
* settling tail.
let rf_in = v(rf_p) - v(rf_n)
let rf_sine = rf_in * sin(2*pi*rf_freq*time)
let rf_cosine = rf_in * cos(2*pi*rf_freq*time)
meas tran rf_sine_area integ rf_sine from=0.3u to=1.3u
meas tran rf_cosine_area integ rf_cosine from=0.3u to=1.3u
let rf_amp_v = 2 * sqrt(rf_sine_area^2 + rf_cosine_area^2) / 1.0u
echo "$&rf_amp_v" > rf_amplitude.txt

* supply current
meas tran supply_avg avg i(vsupply) from=0.3u to=1.3u
let supply_ma = -supply_avg * 1e3
if supply_ma < 5
  echo "error: the supply current of $&supply_ma mA is below the design's, so the bias is dead"
end
print rf_amp_v supply_ma

* write I and Q at every time point
* The script averages them over each LO period, because a uniform grid would alias the LO ripple.
let i_out = v(bb_ip) - v(bb_in)
let q_out = v(bb_qp) - v(bb_qn)
wrdata baseband.txt i_out q_out
rusage time
.endc
