Supply power with the LO running
.include ../cells/quadmix.spice
.include parts/rig.sp
.include parts/lo_running.sp

* RF input quiet
Vrf_p rf_source_p 0 0
Vrf_n rf_source_n 0 0
.csparam supply_v={vdd}

.control
* integrate with trapezoids
* Trapezoidal steps with a wider truncation tolerance take a third of the Newton iterations of
* Gear here, and the supply current is a plain average.
option method=trap trtol=20

save i(vsupply) v(bb_ip)
tran 50p 0.5u

* check the stop time
let t_end = time[length(time)-1]
if t_end < 0.499e-6
  echo "error: the power run stopped at $&t_end s"
end

* supply current over 184 whole LO periods
meas tran supply_avg avg i(vsupply) from=0.3u to=0.5u
let supply_ma = -supply_avg * 1e3
let power_mw = supply_ma * supply_v
if supply_ma < 5
  echo "error: the supply current of $&supply_ma mA is below the design's, so the bias is dead"
end
print supply_ma power_mw
rusage time
.endc
