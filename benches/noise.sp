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
* It has a bias of its own and sees the core's baseband source impedance.
Xbias_alone vdd 0 en alone_gm_bias alone_bias alone_spare_bias bias
Ralone_gm vdd alone_gm_bias 10k
Ralone_spare vdd alone_spare_bias 10k
Xtia_alone vdd 0 alone_in_p alone_in_n alone_out_p alone_out_n alone_bias tia
Xsource_alone alone_in_p alone_in_n core_source
Inorton alone_in_n alone_in_p dc 0 ac 1
Cload_alone_p alone_out_p 0 2p
Cload_alone_n alone_out_n 0 2p

.control
save v(bb_ip) v(bb_in) v(bb_qp) v(bb_qn) v(rf_p) v(rf_n) i(vsupply)

* measure the conversion gain at 300 kHz
tran 1n 4.5u 0 50p
let gain_end = time[length(time)-1]
if gain_end < 4.499e-6
  echo "error: the gain run stopped at $&gain_end s"
end
let rf_in = v(rf_p) - v(rf_n)
let i_out = v(bb_ip) - v(bb_in)
let q_out = v(bb_qp) - v(bb_qn)
let rf_sine = rf_in * sin(2*pi*rf_freq*time)
let rf_cosine = rf_in * cos(2*pi*rf_freq*time)
let wanted_real = i_out * cos(2*pi*tone_offset*time) + q_out * sin(2*pi*tone_offset*time)
let wanted_imaginary = q_out * cos(2*pi*tone_offset*time) - i_out * sin(2*pi*tone_offset*time)
meas tran rf_sine_area integ rf_sine from=1.16667u to=4.5u
meas tran rf_cosine_area integ rf_cosine from=1.16667u to=4.5u
meas tran wanted_real_area integ wanted_real from=1.16667u to=4.5u
meas tran wanted_imaginary_area integ wanted_imaginary from=1.16667u to=4.5u
let rf_amp_v = 2 * sqrt(rf_sine_area^2 + rf_cosine_area^2) / 3.33333u
let wanted_amp_v = sqrt(wanted_real_area^2 + wanted_imaginary_area^2) / 3.33333u
let referral_gain = wanted_amp_v / rf_amp_v
let referral_gain_db = 20 * log10(referral_gain)
print rf_amp_v referral_gain_db
set referral_gain = "$&referral_gain"

* hold the switches in W0
alterparam lo_held=1
reset
op
let idle_ma = -i(vsupply) * 1e3
print idle_ma
if idle_ma < 5
  echo "error: the held supply current of $&idle_ma mA is below the design's, so the bias is dead"
end

* RF part at the LO frequency
ac lin 1 920e6 920e6
let rf_transfer = mag((v(xdut.core_rf_p) - v(xdut.core_rf_n)) / (v(rf_p) - v(rf_n)))
set rf_transfer = "$&rf_transfer"
noise v(xdut.core_rf_p, xdut.core_rf_n) vrf_p lin 1 920e6 920e6
let rf_output_nv = onoise_spectrum * 1e9
set rf_output_nv = "$&rf_output_nv"

* baseband part at 300 kHz
noise v(alone_out_p, alone_out_n) inorton lin 1 300k 300k
let bb_output_nv = onoise_spectrum * 1e9

* refer both parts to the input
* RF-side sources are translated by the whole 25% window of the I path, pi/2 in voltage.
let vn_rf_nv = $rf_output_nv / $rf_transfer * pi / 2
let vn_bb_nv = bb_output_nv / $referral_gain
let vn_nv = sqrt(vn_rf_nv^2 + vn_bb_nv^2)
print bb_output_nv vn_rf_nv vn_bb_nv vn_nv
.endc
