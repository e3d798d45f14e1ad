TIA common mode under a baseband blocker
.include ../cells/tia.spice
.include ../cells/bias.spice
.include parts/core_source.sp

* I and Q TIAs from one bias block
Vdd vdd 0 {vdd}
Venable en 0 {vdd}
Xbias vdd 0 en gm_bias bias_i bias_q bias
Rgm_bias vdd gm_bias 10k
Xtia_i vdd 0 in_ip in_in out_ip out_in bias_i tia
Xtia_q vdd 0 in_qp in_qn out_qp out_qn bias_q tia
Xsource_i in_ip in_in core_source
Xsource_q in_qp in_qn core_source
Cload_ip out_ip 0 2p
Cload_in out_in 0 2p
Cload_qp out_qp 0 2p
Cload_qn out_qn 0 2p

* baseband currents as the core delivers them
* The wanted tone is DC in I, and the blocker reaches I and Q in quadrature at its offset. 0.5 mA
* is about the baseband blocker current of a -12 dBm blocker at slow_cold. blocker_side of -1
* puts it below the LO.
.param wanted=21u blocker=0.5m blocker_side=1 offset=5e6
.csparam offset={offset}
Iwanted in_in in_ip dc {wanted}
Iblocker_i in_in in_ip dc 0 sin(0 {blocker} {offset} 0 0 0)
Iblocker_q in_qn in_qp dc 0 sin(0 {blocker} {offset} 0 0 {-90*blocker_side})

* common-mode probe
Iprobe_p 0 out_ip dc 0 ac 1
Iprobe_n 0 out_in dc 0 ac 1

.control
save v(out_ip) v(out_in) v(out_qp) v(out_qn) v(in_ip) v(in_in) i(vdd)

* output common-mode impedance at twice the offset
* Each output takes 1 A, so the common-mode level in volts reads in ohms per output.
ac lin 1 10e6 10e6
let common_mode_ohm = mag(v(out_ip) + v(out_in)) / 2
print common_mode_ohm

* blocker run
tran 0.5n 2u
let i_out = v(out_ip) - v(out_in)
let output_level = (v(out_ip) + v(out_in)) / 2
let input_level = (v(in_ip) + v(in_in)) / 2
meas tran wanted_v avg i_out from=1.2u to=2u
meas tran output_level_v avg output_level from=1.2u to=2u
meas tran input_level_v avg input_level from=1.2u to=2u

* ripple at twice the offset
let output_cosine = output_level * cos(4*pi*offset*time)
let output_sine = output_level * sin(4*pi*offset*time)
let input_cosine = input_level * cos(4*pi*offset*time)
let input_sine = input_level * sin(4*pi*offset*time)
meas tran output_cosine_avg avg output_cosine from=1.2u to=2u
meas tran output_sine_avg avg output_sine from=1.2u to=2u
meas tran input_cosine_avg avg input_cosine from=1.2u to=2u
meas tran input_sine_avg avg input_sine from=1.2u to=2u
let output_ripple_mv = 2e3 * sqrt(output_cosine_avg^2 + output_sine_avg^2)
let input_ripple_mv = 2e3 * sqrt(input_cosine_avg^2 + input_sine_avg^2)
meas tran supply_avg avg i(vdd) from=1.2u to=2u
let supply_ma = -supply_avg * 1e3
print wanted_v output_level_v input_level_v output_ripple_mv input_ripple_mv supply_ma
.endc
