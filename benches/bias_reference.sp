Op-amp bias reference current
.include ../cells/bias.spice

* supply ramp with enable following it
Vsupply vdd 0 pwl(0 0 1u {vdd})
Venable en 0 pwl(0 0 1u {vdd})

Xdut vdd 0 en gm_bias tia_i_bias tia_q_bias bias

* op-amp bias diodes, each behind a current probe
XPload_i load_i load_i vdd vdd sg13_lv_pmos w=16u l=1u ng=2
Vprobe_i load_i tia_i_bias 0
XPload_q load_q load_q vdd vdd sg13_lv_pmos w=16u l=1u ng=2
Vprobe_q load_q tia_q_bias 0

* Gm reference branch
XPload_gm load_gm load_gm load_gm_source vdd sg13_lv_pmos w=6u l=0.25u ng=2
XRload_gm vdd load_gm_source 0 rppd w=0.5u l=5.44u b=0
Vprobe_gm load_gm gm_bias 0

.control
save i(vsupply) i(vprobe_i) i(vprobe_q) i(vprobe_gm)
tran 10n 20u 0 20n

* check the stop time
let t_end = time[length(time)-1]
if t_end < 19.999e-6
  echo "error: the bias run stopped at $&t_end s"
end

* settled currents over the last microsecond
meas tran tia_i_a avg i(vprobe_i) from=19u to=20u
meas tran tia_q_a avg i(vprobe_q) from=19u to=20u
meas tran gm_a avg i(vprobe_gm) from=19u to=20u
let tia_bias_ua = tia_i_a * 1e6
let tia_q_bias_ua = tia_q_a * 1e6
let gm_bias_ua = gm_a * 1e6
print tia_bias_ua tia_q_bias_ua gm_bias_ua
.endc
