Op-amp input offset in its TIA
.include ../cells/tia_feedback.spice
.include ../cells/bias.spice

* supply ramp
* The supply rises in 1 us from zero and enable follows it, so the operating point comes from
* a transient that starts the bias, not from an operating-point search that may fall back.
Vdd vdd 0 pwl(0 0 1u {vdd})
Venable en 0 pwl(0 0 1u {vdd})

* bias block, its other outputs in their stages' input devices
Xbias vdd 0 en gm_bias bias q_bias bias
XRgm_reference vdd gm_source 0 rppd w=0.5u l=5.44u b=0 ; as the Gm's reference resistor
XPgm_reference gm_bias gm_bias gm_source vdd sg13_lv_pmos w=6u l=0.25u ng=2 ; as the Gm's reference diode
XPq_bias q_bias q_bias vdd vdd sg13_lv_pmos w=16u l=1u ng=2 ; as the other op-amp's bias diode

* op-amp with its feedback network
* The inputs have no DC path but the network, since the mixer core reaches them through its
* coupling capacitors.
Xamp vdd 0 in_p in_n out_p out_n bias opamp
Xfeedback 0 in_p in_n out_p out_n tia_feedback
Cload_p out_p 0 2p
Cload_n out_n 0 2p

.control
save v(out_p) v(out_n) v(in_p) v(in_n) i(vdd)
tran 10n 6u 0 10n

* check the stop time
let t_end = time[length(time)-1]
if t_end < 5.999e-6
  echo "error: the run stopped at $&t_end s"
end

* read the settled levels
let out_d = v(out_p) - v(out_n)
let out_cm = (v(out_p) + v(out_n)) / 2
meas tran early_out_d avg out_d from=4u to=5u
meas tran late_out_d avg out_d from=5u to=6u
meas tran output_level_v avg out_cm from=5u to=6u
meas tran supply_avg avg i(vdd) from=5u to=6u
let supply_ma = -supply_avg * 1e3
print supply_ma output_level_v

* check that the bias runs and the output has settled
* The limit on the drift is 1% of the row's limit at the output.
if supply_ma < 2.0
  echo "error: the circuit draws $&supply_ma mA, so the op-amp bias is dead"
end
if output_level_v < 0.2
  echo "error: the output level of $&output_level_v V is below the design range"
end
if output_level_v > 0.5
  echo "error: the output level of $&output_level_v V is above the design range"
end
let drift_mv = abs(late_out_d - early_out_d) * 1e3
print drift_mv
if drift_mv > 0.05
  echo "error: the differential output moved by $&drift_mv mV in the last microsecond"
end

* refer the offset to the input through the noise gain
* RF is 900 ohm and RCM 1350 ohm, so the differential noise gain is 1 + RF/RCM.
let noise_gain = 1 + 900/1350
let offset_signed_mv = late_out_d / noise_gain * 1e3
let offset_mv = abs(offset_signed_mv)
print offset_signed_mv offset_mv
.endc
