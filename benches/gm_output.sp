Gm output impedance
.include ../cells/bias.spice

Vsupply vdd 0 {vdd}
Venable en 0 {vdd}

* bias block, its op-amp outputs each into the op-amp's input mirror
Xbias vdd 0 en gm_bias tia_i_bias tia_q_bias bias
XPtia_i_bias tia_i_bias tia_i_bias vdd vdd sg13_lv_pmos w=16u l=1u ng=2
XPtia_q_bias tia_q_bias tia_q_bias vdd vdd sg13_lv_pmos w=16u l=1u ng=2

* Gm on its own supply branch, so that its current can be read
Vgm_supply vdd gm_vdd 0
Xdut gm_vdd 0 rf_p rf_n out_p out_n gm_bias gm

* quiet 100 ohm differential source at the RF level of the mixer benches
Vrf_level rf_level 0 0
Rsource_p rf_level rf_p 50
Rsource_n rf_level rf_n 50

* The core takes the outputs through Cc, so at DC they see nothing; these only give the
* operating point a level and are far above the impedance read.
Rhold_p out_p 0 1meg
Rhold_n out_n 0 1meg

* differential test current
Itest_p 0 out_p dc 0 ac 1
Itest_n 0 out_n dc 0 ac 1 180

.control
* operating point
op
let gm_ma = i(vgm_supply) * 1e3
let drain_p_v = v(xdut.drain_p)
let drain_n_v = v(xdut.drain_n)
print gm_ma drain_p_v drain_n_v

* check the bias
* The Gm draws 4.1 mA at slow_cold and 7.9 mA at fast_cold; a dead bias leaves it near zero.
set bias_live = 0
if gm_ma > 3.0
  set bias_live = 1
else
  echo "error: the Gm draws $&gm_ma mA, below the design's, so its bias is dead"
end

* output impedance of one side, half the differential one
ac lin 1 920meg 920meg
let zout = (v(out_p) - v(out_n)) / 2
let zout_real_ohm = real(zout)
let zout_imaginary_ohm = imag(zout)
if $bias_live
  let zout_ohm = abs(zout)
  print zout_ohm zout_real_ohm zout_imaginary_ohm
end
.endc
