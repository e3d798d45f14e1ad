Switch path on-resistance
.include ../cells/switch_core.spice

Vsupply vdd 0 {vdd}

* window W0 closed, every other gate low, each through 50 ohm
Rgate_ip vdd gate_ip 50
Rgate_qn vdd gate_qn 50
Rgate_in 0 gate_in 50
Rgate_qp 0 gate_qp 50

* baseband nodes at the TIA input level, RF current into each side
* The TIA inputs sit near 0.18 V at slow_cold, which sets the switches' overdrive.
.param bb_level=0.18 path_current=1m
Vbb_ip bb_ip 0 {bb_level}
Vbb_in bb_in 0 {bb_level}
Vbb_qp bb_qp 0 {bb_level}
Vbb_qn bb_qn 0 {bb_level}
Irf_p 0 rf_p {path_current}
Irf_n 0 rf_n {path_current}

Xdut 0 rf_p rf_n gate_ip gate_in gate_qp gate_qn bb_ip bb_in bb_qp bb_qn switch_core

.control
op

* check that the current took the W0 paths
let current_ip = i(vbb_ip)
let current_in = i(vbb_in)
if abs(current_ip - 1m) > 10u
  echo "error: only $&current_ip A of the RF+ current reached bb_ip"
end
if abs(current_in - 1m) > 10u
  echo "error: only $&current_in A of the RF- current reached bb_in"
end

* path resistance
let ron_p = (v(rf_p) - v(bb_ip)) / current_ip
let ron_n = (v(rf_n) - v(bb_in)) / current_in
let path_ron_ohm = max(ron_p, ron_n)
print ron_p ron_n path_ron_ohm
.endc
