TIA feedback pole
.include ../cells/tia_feedback.spice

* outputs driven differentially about the op-amp's output level
Vout_p out_p 0 dc 0.34 ac 0.5
Vout_n out_n 0 dc 0.34 ac 0.5 180

* inputs held at AC ground near their running level
Vin_p in_p 0 dc 0.2 ac 0
Vin_n in_n 0 dc 0.2 ac 0

Xdut 0 in_p in_n out_p out_n tia_feedback

.control
save v(out_p) v(out_n) i(vin_p) i(vin_n)
ac dec 100 100k 10meg

* branch admittance into each input
* RCM and CIN see no AC voltage, so each input source carries only the branch from the opposite output.
let admittance_p = i(vin_p) / v(out_n)
let admittance_n = i(vin_n) / v(out_p)
let phase_p = 180 / pi * cph(admittance_p)
let phase_n = 180 / pi * cph(admittance_n)
meas ac pole_p_hz when phase_p=45
meas ac pole_n_hz when phase_n=45

* pole of each side and their spread
let pole_p_mhz = pole_p_hz / 1e6
let pole_n_mhz = pole_n_hz / 1e6
let pole_difference = abs(pole_p_mhz - pole_n_mhz) / pole_p_mhz
print pole_p_mhz pole_n_mhz pole_difference

* judge both sides
let pole_mhz = pole_p_mhz
print pole_mhz
let pole_mhz = pole_n_mhz
print pole_mhz
.endc
