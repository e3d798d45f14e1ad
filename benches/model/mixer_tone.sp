Whole mixer with a tone above the LO

* tone 300 kHz above the LO
.param tone_offset=300k
.csparam rf_freq={lo_freq+tone_offset}
Vrf_p rf_source_p 0 sin(0 {rf_amp/2} {lo_freq+tone_offset})
Vrf_n rf_source_n 0 sin(0 {-rf_amp/2} {lo_freq+tone_offset})

.control
set num_threads=1
* refuse a schematic core
* Only the extracted core holds wiring capacitors, so this line stops a run on the schematic.
let core_wiring_ff = @c.xdut.xcore.cw0[capacitance] * 1e15
print core_wiring_ff

* integrate with trapezoids of at most 25 ps, as the function bench does
* At trtol=20 with 50 ps steps the tone's level at fast_cold read 0.49 dB above the function
* bench's, once the LO lines were shielded.
option method=trap

save v(bb_ip) v(bb_in) v(bb_qp) v(bb_qn) v(rf_p) v(rf_n) i(vsupply)
tran 1n 1.05u 0 25p

* check the stop time
let t_end = time[length(time)-1]
if t_end < 1.049e-6
  echo "error: the tone run stopped at $&t_end s"
end

* RF amplitude over the analysis window
* The window from 0.2 us to 1.05 us holds 0.255 of a period of the 300 kHz tone, which the bench
* fits by least squares together with a level and the TIA's settling tail. Against the window from
* 0.3 us to 1.2 us it read the gain 0.003 to 0.024 dB higher in the runs of commit c623772.
let rf_in = v(rf_p) - v(rf_n)
let rf_sine = rf_in * sin(2*pi*rf_freq*time)
let rf_cosine = rf_in * cos(2*pi*rf_freq*time)
meas tran rf_sine_area integ rf_sine from=0.2u to=1.05u
meas tran rf_cosine_area integ rf_cosine from=0.2u to=1.05u
let rf_amp_v = 2 * sqrt(rf_sine_area^2 + rf_cosine_area^2) / 0.85u
echo "$&rf_amp_v" > rf_amplitude.txt

* supply current
meas tran supply_avg avg i(vsupply) from=0.2u to=1.05u
let supply_ma = -supply_avg * 1e3
if supply_ma < 5
  echo "error: the supply current of $&supply_ma mA is below the design's, so the bias is dead"
end
print rf_amp_v supply_ma

* write I and Q at every time point
let i_out = v(bb_ip) - v(bb_in)
let q_out = v(bb_qp) - v(bb_qn)
wrdata baseband.txt i_out q_out
rusage time
.endc
