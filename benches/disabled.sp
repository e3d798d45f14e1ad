Supply current while disabled
.include ../cells/quadmix.spice
.include parts/rig.sp
.include parts/lo_running.sp

* RF input quiet
Vrf_p rf_source_p 0 0
Vrf_n rf_source_n 0 0
.csparam lo_period={1/lo_freq}

* With en low most nodes of the bias, the Gm and the TIAs float, and at slow_cold every
* stepping method failed and ngspice fell back to a transient operating point. A 1 Tohm shunt
* at every node lets gmin stepping reach a true one, and costs under 1 nA of supply current.
.options rshunt=1e12

.control
save i(vsupply) v(lo_ip) v(xdut.gate_ip) v(xdut.gate_in) v(xdut.gate_qp) v(xdut.gate_qn)

* disable the block with the LO running
* The rig holds en at the supply, so the deck lowers it here rather than in the rig.
alter venable dc = 0
tran 2p 32.7n 0 5p
let running_end = time[length(time)-1]
if running_end < 32.69e-9
  echo "error: the run with the LO running stopped at $&running_end s"
end

* supply current and gate levels over 20 whole LO periods
let window_start = 10 * lo_period
let window_stop = 30 * lo_period
let window_middle = 20 * lo_period
meas tran running_supply_avg avg i(vsupply) from=$&window_start to=$&window_stop
meas tran gate_ip_max max v(xdut.gate_ip) from=$&window_start to=$&window_stop
meas tran gate_in_max max v(xdut.gate_in) from=$&window_start to=$&window_stop
meas tran gate_qp_max max v(xdut.gate_qp) from=$&window_start to=$&window_stop
meas tran gate_qn_max max v(xdut.gate_qn) from=$&window_start to=$&window_stop
let disabled_supply_ua = -running_supply_avg * 1e6

* check that the current has settled
* The second half of the window must agree with the first within 5% and 0.1 uA, 1% of the row's limit.
meas tran first_half_avg avg i(vsupply) from=$&window_start to=$&window_middle
meas tran second_half_avg avg i(vsupply) from=$&window_middle to=$&window_stop
let running_drift_ua = abs(second_half_avg - first_half_avg) * 1e6
print running_drift_ua
if running_drift_ua > 0.1 + 0.05 * disabled_supply_ua
  echo "error: the disabled supply current moved by $&running_drift_ua uA within the window, so it has not settled"
end
let gate_peaks = vector(4)
let gate_peaks[0] = gate_ip_max
let gate_peaks[1] = gate_in_max
let gate_peaks[2] = gate_qp_max
let gate_peaks[3] = gate_qn_max
let disabled_gate_mv = 1e3 * vecmax(gate_peaks)
print disabled_supply_ua disabled_gate_mv

* park the LO at mid-supply
* The sources keep their mid-supply level with no swing; reset drops the earlier alter, so en is
* lowered again.
alterparam lo_swing = 0
reset
alter venable dc = 0
op
let parked_supply_ua = -i(vsupply) * 1e6
let gate_levels = vector(4)
let gate_levels[0] = v(xdut.gate_ip)
let gate_levels[1] = v(xdut.gate_in)
let gate_levels[2] = v(xdut.gate_qp)
let gate_levels[3] = v(xdut.gate_qn)
let parked_gate_mv = 1e3 * vecmax(gate_levels)
let parked_lo_v = v(lo_ip)
print parked_supply_ua parked_gate_mv parked_lo_v
set parked_supply_ua = "$&parked_supply_ua"

* check the parked operating point
* A true operating point holds still, so a short transient from it must end on the same current.
tran 20p 5n
meas tran parked_end_avg avg i(vsupply) from=4n to=5n
let parked_drift_ua = abs(-parked_end_avg * 1e6 - $parked_supply_ua)
print parked_drift_ua
if parked_drift_ua > 0.1 + 0.05 * $parked_supply_ua
  echo "error: the parked supply current moved by $&parked_drift_ua uA in 5 ns, so the operating point was not settled"
end
.endc
