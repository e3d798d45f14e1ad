Input-referred noise at 300 kHz
.include ../cells/quadmix.spice
.include ../cells/bias.spice
.include parts/rig.sp
.include parts/core_source.sp

* LO running for the gain run, then held in window W0
* W0 needs gate_ip and gate_qn high, so lo_in and lo_qp sit low and lo_ip and lo_qn high.
.param lo_held=0
.param lo_freq=920e6
.param lo_swing={vdd/2*(1-lo_held)}
.param lo_ip_level={vdd/2*(1+lo_held)} lo_in_level={vdd/2*(1-lo_held)}
.param lo_qp_level={vdd/2*(1-lo_held)} lo_qn_level={vdd/2*(1+lo_held)}
.csparam lo_freq={lo_freq}

* RF tone 300 kHz above the LO, -40 dBm available, with a unit AC drive for the held runs
.param rf_amp=8.944m
.param tone_offset=300k
.csparam rf_freq={lo_freq+tone_offset}
.csparam tone_offset={tone_offset}
Vrf_p rf_source_p 0 dc 0 ac 0.5 sin(0 {rf_amp/2} {lo_freq+tone_offset})
Vrf_n rf_source_n 0 dc 0 ac 0.5 180 sin(0 {-rf_amp/2} {lo_freq+tone_offset})

* lone TIA for the baseband part
* It has a bias and a supply of its own, so that its current is checked apart from the mixer's,
* and sees the core's baseband source impedance.
Vsupply_alone vdd_alone 0 {vdd}
Xbias_alone vdd_alone 0 en alone_gm_bias alone_bias alone_spare_bias bias
Ralone_gm vdd_alone alone_gm_bias 10k
Ralone_spare vdd_alone alone_spare_bias 10k
Xtia_alone vdd_alone 0 alone_in_p alone_in_n alone_out_p alone_out_n alone_bias tia
Xsource_alone alone_in_p alone_in_n core_source
Inorton alone_in_n alone_in_p dc 0 ac 1
Cload_alone_p alone_out_p 0 2p
Cload_alone_n alone_out_n 0 2p

.control
* integrate with trapezoids
* Trapezoidal steps with a wider truncation tolerance take a third of the Newton iterations of
* Gear here. The referral gain read 14.38 dB at tt against 14.40 dB with Gear.
option method=trap trtol=20

save v(bb_ip) v(bb_in) v(bb_qp) v(bb_qn) v(rf_p) v(rf_n) i(vsupply) i(vsupply_alone) v(alone_out_p) v(alone_out_n)

* measure the conversion gain at 300 kHz
* A least-squares fit of DC and the 300 kHz tone over 0.3 of its period replaces whole-period
* integrals. The fit starts 0.5 us in, four TIA time constants after the tone starts.
tran 1n 1.5u 0 50p
let gain_end = time[length(time)-1]
if gain_end < 1.499e-6
  echo "error: the gain run stopped at $&gain_end s"
end
let fit_start = 0.5e-6
let fit_stop = 1.5e-6
let fit_middle = (fit_start + fit_stop) / 2
let i_out = v(bb_ip) - v(bb_in)
let q_out = v(bb_qp) - v(bb_qn)
let rf_in = v(rf_p) - v(rf_n)

* basis sums at the baseband tone
let unit = time * 0 + 1
let base_cosine = cos(2*pi*tone_offset*(time - fit_middle))
let base_sine = sin(2*pi*tone_offset*(time - fit_middle))
let base_cc = base_cosine * base_cosine
let base_cs = base_cosine * base_sine
let base_ss = base_sine * base_sine
meas tran s_one integ unit from=$&fit_start to=$&fit_stop
meas tran s_c integ base_cosine from=$&fit_start to=$&fit_stop
meas tran s_s integ base_sine from=$&fit_start to=$&fit_stop
meas tran s_cc integ base_cc from=$&fit_start to=$&fit_stop
meas tran s_cs integ base_cs from=$&fit_start to=$&fit_stop
meas tran s_ss integ base_ss from=$&fit_start to=$&fit_stop
let fit_det = s_one*(s_cc*s_ss - s_cs^2) - s_c*(s_c*s_ss - s_cs*s_s) + s_s*(s_c*s_cs - s_cc*s_s)

* fit the I output
let i_c = i_out * base_cosine
let i_s = i_out * base_sine
meas tran i_sum integ i_out from=$&fit_start to=$&fit_stop
meas tran i_sum_c integ i_c from=$&fit_start to=$&fit_stop
meas tran i_sum_s integ i_s from=$&fit_start to=$&fit_stop
let i_cos = (s_one*(i_sum_c*s_ss - s_cs*i_sum_s) - i_sum*(s_c*s_ss - s_cs*s_s) + s_s*(s_c*i_sum_s - i_sum_c*s_s)) / fit_det
let i_sin = (s_one*(s_cc*i_sum_s - i_sum_c*s_cs) - s_c*(s_c*i_sum_s - i_sum_c*s_s) + i_sum*(s_c*s_cs - s_cc*s_s)) / fit_det

* fit the Q output
let q_c = q_out * base_cosine
let q_s = q_out * base_sine
meas tran q_sum integ q_out from=$&fit_start to=$&fit_stop
meas tran q_sum_c integ q_c from=$&fit_start to=$&fit_stop
meas tran q_sum_s integ q_s from=$&fit_start to=$&fit_stop
let q_cos = (s_one*(q_sum_c*s_ss - s_cs*q_sum_s) - q_sum*(s_c*s_ss - s_cs*s_s) + s_s*(s_c*q_sum_s - q_sum_c*s_s)) / fit_det
let q_sin = (s_one*(s_cc*q_sum_s - q_sum_c*s_cs) - s_c*(s_c*q_sum_s - q_sum_c*s_s) + q_sum*(s_c*s_cs - s_cc*s_s)) / fit_det

* wanted sideband of I + jQ
* With I = A cos(wt + p) and Q = A sin(wt + p), i_cos = q_sin and q_cos = -i_sin.
let wanted_amp_v = sqrt((i_cos + q_sin)^2 + (q_cos - i_sin)^2) / 2
let image_amp_v = sqrt((i_cos - q_sin)^2 + (q_cos + i_sin)^2) / 2

* RF amplitude over whole LO periods of the same window
let rf_sine = rf_in * sin(2*pi*rf_freq*time)
let rf_cosine = rf_in * cos(2*pi*rf_freq*time)
meas tran rf_sine_area integ rf_sine from=$&fit_start to=$&fit_stop
meas tran rf_cosine_area integ rf_cosine from=$&fit_start to=$&fit_stop
let rf_amp_v = 2 * sqrt(rf_sine_area^2 + rf_cosine_area^2) / (fit_stop - fit_start)
let referral_gain = wanted_amp_v / rf_amp_v
let referral_gain_db = 20 * log10(referral_gain)
let image_db = 20 * log10(image_amp_v / wanted_amp_v)
print rf_amp_v referral_gain_db image_db
set referral_gain = "$&referral_gain"

* hold the switches in W0
alterparam lo_held=1
reset
op
let idle_ma = -i(vsupply) * 1e3
let alone_ma = -i(vsupply_alone) * 1e3
let alone_level_v = (v(alone_out_p) + v(alone_out_n)) / 2
print idle_ma alone_ma alone_level_v
if idle_ma < 5
  echo "error: the held supply current of $&idle_ma mA is below the design's, so the bias is dead"
end

* check the lone TIA
* It sets the baseband part, so a dead op-amp or an output off its level voids the figure. The
* floor and the level range are those of the TIA benches.
if alone_ma < 2 | alone_level_v < 0.2 | alone_level_v > 0.5
  echo "error: the lone TIA draws $&alone_ma mA at an output level of $&alone_level_v V, outside the design range"
end

* RF part at the LO frequency
* Noise and signal are both taken across the I TIA inputs, so their ratio is a ratio of the
* currents that reach the TIA. The TIA's own devices are left out here: their noise near the LO
* never reaches the 300 kHz output, and the baseband part counts them at 300 kHz.
ac lin 1 920e6 920e6
let rf_transfer = mag((v(xdut.core_ip) - v(xdut.core_in)) / (v(rf_p) - v(rf_n)))
set rf_transfer = "$&rf_transfer"
noise v(xdut.core_ip, xdut.core_in) vrf_p lin 1 920e6 920e6 1

* sum the RF-side devices
* What is left out (the TIA, the LO buffers and the rest of the bias) is printed apart.
* RF-side sources are translated by the whole 25% window of the I path, pi/2 in voltage.
let rf_referral = pi / 2 / $rf_transfer * 1e9
let rf_gm_power = 0
foreach device onoise_n.xdut.xgm.xmnp.nsg13_lv_nmos onoise_n.xdut.xgm.xmnn.nsg13_lv_nmos onoise_n.xdut.xgm.xmpp.nsg13_lv_pmos onoise_n.xdut.xgm.xmpn.nsg13_lv_pmos onoise_n.xdut.xgm.xrsp.nr1 onoise_n.xdut.xgm.xrsn.nr1 onoise_n.xdut.xgm.xrfp.nr1 onoise_n.xdut.xgm.xrfn.nr1 onoise_n.xdut.xgm.xrlp.nr1 onoise_n.xdut.xgm.xrln.nr1 onoise_n.xdut.xgm.xrgp.nr1 onoise_n.xdut.xgm.xrgn.nr1 onoise_n.xdut.xgm.xmpr.nsg13_lv_pmos onoise_n.xdut.xgm.xrpr.nr1 onoise_n.xdut.xgm.xmpb.nsg13_lv_pmos onoise_n.xdut.xgm.xrpb.nr1 onoise_n.xdut.xgm.xmnb.nsg13_lv_nmos onoise_n.xdut.xgm.xrnb.nr1
  let rf_gm_power = rf_gm_power + $device^2
end
let rf_switch_power = 0
foreach device onoise_n.xdut.xcore.xp0rf.nsg13_lv_nmos onoise_n.xdut.xcore.xp0bb.nsg13_lv_nmos onoise_n.xdut.xcore.xn0rf.nsg13_lv_nmos onoise_n.xdut.xcore.xn0bb.nsg13_lv_nmos onoise_n.xdut.xcore.xp1rf.nsg13_lv_nmos onoise_n.xdut.xcore.xp1bb.nsg13_lv_nmos onoise_n.xdut.xcore.xn1rf.nsg13_lv_nmos onoise_n.xdut.xcore.xn1bb.nsg13_lv_nmos onoise_n.xdut.xcore.xp2rf.nsg13_lv_nmos onoise_n.xdut.xcore.xp2bb.nsg13_lv_nmos onoise_n.xdut.xcore.xn2rf.nsg13_lv_nmos onoise_n.xdut.xcore.xn2bb.nsg13_lv_nmos onoise_n.xdut.xcore.xp3rf.nsg13_lv_nmos onoise_n.xdut.xcore.xp3bb.nsg13_lv_nmos onoise_n.xdut.xcore.xn3rf.nsg13_lv_nmos onoise_n.xdut.xcore.xn3bb.nsg13_lv_nmos
  let rf_switch_power = rf_switch_power + $device^2
end
let rf_bias_power = 0
foreach device onoise_n.xdut.xbias.xmp1.nsg13_lv_pmos onoise_n.xdut.xbias.xmp2.nsg13_lv_pmos onoise_n.xdut.xbias.xmn1.nsg13_lv_nmos onoise_n.xdut.xbias.xmn2.nsg13_lv_nmos onoise_n.xdut.xbias.xr1.nr1 onoise_n.xdut.xbias.xmo1.nsg13_lv_nmos onoise_n.xdut.xbias.xms1.nsg13_lv_nmos
  let rf_bias_power = rf_bias_power + $device^2
end
let rf_gm_nv = sqrt(rf_gm_power) * rf_referral
let rf_switch_nv = sqrt(rf_switch_power) * rf_referral
let rf_bias_nv = sqrt(rf_bias_power) * rf_referral
let rf_left_out_nv = sqrt(onoise_spectrum^2 - rf_gm_power - rf_switch_power - rf_bias_power) * rf_referral
print rf_gm_nv rf_switch_nv rf_bias_nv rf_left_out_nv
let vn_rf_nv = sqrt(rf_gm_nv^2 + rf_switch_nv^2 + rf_bias_nv^2)
set vn_rf_nv = "$&vn_rf_nv"

* name the five largest RF-side devices
let top_nv = vector(5) * 0
let top_index = vector(5) * 0
set device_names = ( gm.xmnp gm.xmnn gm.xmpp gm.xmpn gm.xrsp gm.xrsn gm.xrfp gm.xrfn gm.xrlp gm.xrln gm.xrgp gm.xrgn gm.xmpr gm.xrpr gm.xmpb gm.xrpb gm.xmnb gm.xrnb core.xp0rf core.xp0bb core.xn0rf core.xn0bb core.xp1rf core.xp1bb core.xn1rf core.xn1bb core.xp2rf core.xp2bb core.xn2rf core.xn2bb core.xp3rf core.xp3bb core.xn3rf core.xn3bb bias.xmp1 bias.xmp2 bias.xmn1 bias.xmn2 bias.xr1 bias.xmo1 bias.xms1 )
let number = 0
foreach device onoise_n.xdut.xgm.xmnp.nsg13_lv_nmos onoise_n.xdut.xgm.xmnn.nsg13_lv_nmos onoise_n.xdut.xgm.xmpp.nsg13_lv_pmos onoise_n.xdut.xgm.xmpn.nsg13_lv_pmos onoise_n.xdut.xgm.xrsp.nr1 onoise_n.xdut.xgm.xrsn.nr1 onoise_n.xdut.xgm.xrfp.nr1 onoise_n.xdut.xgm.xrfn.nr1 onoise_n.xdut.xgm.xrlp.nr1 onoise_n.xdut.xgm.xrln.nr1 onoise_n.xdut.xgm.xrgp.nr1 onoise_n.xdut.xgm.xrgn.nr1 onoise_n.xdut.xgm.xmpr.nsg13_lv_pmos onoise_n.xdut.xgm.xrpr.nr1 onoise_n.xdut.xgm.xmpb.nsg13_lv_pmos onoise_n.xdut.xgm.xrpb.nr1 onoise_n.xdut.xgm.xmnb.nsg13_lv_nmos onoise_n.xdut.xgm.xrnb.nr1 onoise_n.xdut.xcore.xp0rf.nsg13_lv_nmos onoise_n.xdut.xcore.xp0bb.nsg13_lv_nmos onoise_n.xdut.xcore.xn0rf.nsg13_lv_nmos onoise_n.xdut.xcore.xn0bb.nsg13_lv_nmos onoise_n.xdut.xcore.xp1rf.nsg13_lv_nmos onoise_n.xdut.xcore.xp1bb.nsg13_lv_nmos onoise_n.xdut.xcore.xn1rf.nsg13_lv_nmos onoise_n.xdut.xcore.xn1bb.nsg13_lv_nmos onoise_n.xdut.xcore.xp2rf.nsg13_lv_nmos onoise_n.xdut.xcore.xp2bb.nsg13_lv_nmos onoise_n.xdut.xcore.xn2rf.nsg13_lv_nmos onoise_n.xdut.xcore.xn2bb.nsg13_lv_nmos onoise_n.xdut.xcore.xp3rf.nsg13_lv_nmos onoise_n.xdut.xcore.xp3bb.nsg13_lv_nmos onoise_n.xdut.xcore.xn3rf.nsg13_lv_nmos onoise_n.xdut.xcore.xn3bb.nsg13_lv_nmos onoise_n.xdut.xbias.xmp1.nsg13_lv_pmos onoise_n.xdut.xbias.xmp2.nsg13_lv_pmos onoise_n.xdut.xbias.xmn1.nsg13_lv_nmos onoise_n.xdut.xbias.xmn2.nsg13_lv_nmos onoise_n.xdut.xbias.xr1.nr1 onoise_n.xdut.xbias.xmo1.nsg13_lv_nmos onoise_n.xdut.xbias.xms1.nsg13_lv_nmos
  let number = number + 1
  let candidate = $device * rf_referral
  let slot = 0
  while slot < 5
    if candidate > top_nv[slot]
      let move = 4
      while move > slot
        let top_nv[move] = top_nv[move-1]
        let top_index[move] = top_index[move-1]
        let move = move - 1
      end
      let top_nv[slot] = candidate
      let top_index[slot] = number
      let slot = 5
    end
    let slot = slot + 1
  end
end
let rank = 0
while rank < 5
  let which = top_index[rank]
  let size = top_nv[rank]
  let place = rank + 1
  set which = "$&which"
  echo "RF contributor $&place: $device_names[$which] at $&size nV/rtHz"
  let rank = rank + 1
end

* baseband part at 300 kHz
noise v(alone_out_p, alone_out_n) inorton lin 1 300k 300k 1
let bb_output_nv = onoise_spectrum * 1e9

* split the baseband part
let bb_referral = 1e9 / $referral_gain
let bb_pair_nv = sqrt(onoise_n.xtia_alone.xamp.xpin_p.nsg13_lv_pmos^2 + onoise_n.xtia_alone.xamp.xpin_n.nsg13_lv_pmos^2) * bb_referral
let bb_pair_thermal_nv = sqrt(onoise_n.xtia_alone.xamp.xpin_p.nsg13_lv_pmos_idid^2 + onoise_n.xtia_alone.xamp.xpin_n.nsg13_lv_pmos_idid^2) * bb_referral
let bb_pair_flicker_nv = sqrt(bb_pair_nv^2 - bb_pair_thermal_nv^2)
let bb_feedback_nv = sqrt(onoise_n.xtia_alone.xfeedback.xrf_p.nr1^2 + onoise_n.xtia_alone.xfeedback.xrf_n.nr1^2) * bb_referral
let bb_return_nv = sqrt(onoise_n.xtia_alone.xfeedback.xrcm_p.nr1^2 + onoise_n.xtia_alone.xfeedback.xrcm_n.nr1^2) * bb_referral
let bb_load_nv = sqrt(onoise_n.xtia_alone.xamp.xnload_p.nsg13_lv_nmos^2 + onoise_n.xtia_alone.xamp.xnload_n.nsg13_lv_nmos^2) * bb_referral
let bb_rest_nv = sqrt(bb_output_nv^2 * 1e-18 * bb_referral^2 - bb_pair_nv^2 - bb_feedback_nv^2 - bb_return_nv^2 - bb_load_nv^2)
print bb_pair_thermal_nv bb_pair_flicker_nv bb_feedback_nv bb_return_nv bb_load_nv bb_rest_nv

* refer both parts to the input
let vn_rf_nv = $vn_rf_nv
let vn_bb_nv = bb_output_nv / $referral_gain
let vn_nv = sqrt(vn_rf_nv^2 + vn_bb_nv^2)
print bb_output_nv vn_rf_nv vn_bb_nv vn_nv

* sweep the lone TIA's transimpedance
* An ac sweep spreads its points evenly up to its stop, while a noise sweep steps up from its start
* and may end short of it. So the ac sweep stops at the noise sweep's last point, 30k*10^(20/11).
let sweep_stop = 30e3 * 10^(20/11)
ac dec 11 30k $&sweep_stop
let tia_response = mag(v(alone_out_p) - v(alone_out_n))
meas ac response_300k find tia_response at=300k
set response_300k = "$&response_300k"
set response_plot = $curplot

* baseband part against offset
* A swept .noise adds a plot of integrated noise after the spectrum, so step back to the spectrum.
noise v(alone_out_p, alone_out_n) inorton dec 11 30k 2meg
setplot previous
let offset_gain = $referral_gain * {$response_plot}.tia_response / $response_300k
if length(offset_gain) <> length(onoise_spectrum)
  echo "error: the response and the noise sweeps differ in length"
else
  let grid_error = maximum(abs(frequency / real({$response_plot}.frequency) - 1))
  if grid_error > 1e-5
    echo "error: the response and the noise sweeps differ in frequency by $&grid_error"
  end
end

* refer each offset through its own gain
* The transient gives the conversion gain at 300 kHz alone. At another offset that gain is scaled by
* the lone TIA's transimpedance there over its value at 300 kHz, as the TIA with the core's source
* impedance sets the baseband shape. The RF part is taken at f_LO, so it is the same at every offset.
let output_noise_nv = onoise_spectrum * 1e9
let baseband_part_nv = output_noise_nv / offset_gain
let rf_part_nv = baseband_part_nv * 0 + $vn_rf_nv
let total_nv = sqrt(rf_part_nv^2 + baseband_part_nv^2)
wrdata noise_offset.txt output_noise_nv offset_gain rf_part_nv baseband_part_nv total_nv
rusage
.endc
