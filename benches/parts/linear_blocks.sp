* Linear stand-ins for the blocker side study

* transconductor
* A linear transconductance with the Gm's output impedance at 920 MHz (355-505j ohm, 1073 ohm
* in parallel with 229 fF per side) and its 8 pF coupling capacitors. The input is the block
* input itself.
.subckt gm_linear rf_p rf_n out_p out_n
Rinput rf_p rf_n 100meg
Gout_p 0 drain_p rf_p rf_n {linear_transconductance/2}
Gout_nn 0 drain_n rf_n rf_p {linear_transconductance/2}
Vlevel level 0 0.6
Rout_p drain_p level 1073
Rout_n drain_n level 1073
Cout_p drain_p 0 229f
Cout_n drain_n 0 229f
Ccouple_p drain_p out_p 8p
Ccouple_n drain_n out_n 8p
.ends gm_linear

* op-amp
* A two-pole differential gain about a fixed output level. The TIA built on it keeps the
* feedback network, and its poles can be set to give the real TIA's input impedance at the
* blocker offset, without the real one's limits.
.subckt opamp_linear in_p in_n out_p out_n
Gintegrate 0 internal in_p in_n 1
Rintegrate internal 0 {linear_dc_gain}
Cintegrate internal 0 {1/(6.2831853*linear_gbw)}
Gsecond 0 second internal 0 1
Rsecond second 0 1
Csecond second 0 {1/(6.2831853*linear_second_pole)}
Eout_p out_p output_level second 0 0.5
Eout_n out_n output_level second 0 -0.5
Vlevel output_level 0 {linear_output_level}
.ends opamp_linear

.subckt tia_linear in_p in_n out_p out_n
Xamp in_p in_n out_p out_n opamp_linear
Xfeedback 0 in_p in_n out_p out_n tia_feedback
.ends tia_linear
