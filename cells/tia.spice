* Baseband transimpedance amplifier
.include opamp.spice
.include tia_feedback.spice

.subckt tia vdd vss in_p in_n out_p out_n bias
Xamp vdd vss in_p in_n out_p out_n bias opamp
Xfeedback vss in_p in_n out_p out_n tia_feedback

* output lines between the drawn op-amp and feedback network, estimated
XWIRE_OUT_P out_p vss cparasitic c=30f ; about 150 um from the op-amp output to the network and the pin
XWIRE_OUT_N out_n vss cparasitic c=30f ; about 150 um
.ends tia
