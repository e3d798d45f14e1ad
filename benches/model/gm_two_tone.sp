Transconductor two-tone response at RF

Vsupply vdd 0 {vdd}
Venable en 0 {vdd}

* bias block, its TIA outputs loaded
Xbias vdd 0 en gm_bias tia_i_bias tia_q_bias bias
Rtia_i_bias vdd tia_i_bias 10k
Rtia_q_bias vdd tia_q_bias 10k

* two tones from the 100 ohm differential source
* The tones sit 5 MHz either side of the LO frequency, so the tones and both third-order products
* repeat every 200 ns.
.param tone_low=915e6 tone_high=925e6
Vlow_p rf_source_p high_p sin(0 {tone_amp/2} {tone_low})
Vhigh_p high_p 0 sin(0 {tone_amp/2} {tone_high})
Vlow_n rf_source_n high_n sin(0 {-tone_amp/2} {tone_low})
Vhigh_n high_n 0 sin(0 {-tone_amp/2} {tone_high})
Rsource_p rf_source_p rf_p 50
Rsource_n rf_source_n rf_n 50

* transconductor into a stand-in of the core
* Each side sees the core's input impedance at the LO frequency, read from the whole mixer at the
* same corner, as a resistor in series with a capacitor.
Xdut vdd 0 rf_p rf_n out_p out_n gm_bias gm
Rload_p out_p load_p {load_r}
Rload_n out_n load_n {load_r}
Cload_p load_p 0 {load_c}
Cload_n load_n 0 {load_c}

.control
set num_threads=1
save v(rf_p) v(rf_n) @rload_p[i] @rload_n[i] i(vsupply)
tran 20p 300n 0 20p

* check the stop time
let t_end = time[length(time)-1]
if t_end < 299.9e-9
  echo "error: the two-tone run stopped at $&t_end s"
end

* check the bias
* The gm block and the bias draw 4.2 to 8.1 mA over the corners.
meas tran supply_avg avg i(vsupply) from=100n to=300n
let supply_ma = -supply_avg * 1e3
if supply_ma < 3
  echo "error: the supply current of $&supply_ma mA is below the design's, so the bias is dead"
end
print supply_ma

* write the input voltage and the load current on an even grid
let rf_in = v(rf_p) - v(rf_n)
let out_current = (@rload_p[i] - @rload_n[i]) / 2
linearize rf_in out_current
wrdata two_tone.txt rf_in out_current
rusage time
.endc
