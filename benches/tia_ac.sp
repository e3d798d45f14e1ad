TIA transimpedance bandwidth
.include ../cells/tia.spice
.include ../cells/bias.spice
.include parts/core_source.sp

Vdd vdd 0 {vdd}
Venable en 0 {vdd}

* bias block, its other outputs loaded
Xbias vdd 0 en gm_bias bias spare_bias bias
Rgm_bias vdd gm_bias 10k
Rspare_bias vdd spare_bias 10k
Xdut vdd 0 in_p in_n out_p out_n bias tia

* mixer core baseband source, Norton form
Isignal in_n in_p dc 0 ac 1
Xsource in_p in_n core_source

* loads
Cload_p out_p 0 2p
Cload_n out_n 0 2p

.control
* The TIA is judged with the core's lowest and highest baseband resistance over the corners, and
* each run prints the same figures, so both are held to the limits.

* run with the lowest source resistance
alterparam core_source_r = {core_source_r_low}
reset
op
let idle_ma = -i(vdd)*1e3
let out_cm_v = (v(out_p)+v(out_n))/2
print idle_ma out_cm_v
set low_live = 0
if idle_ma > 2.0
  if out_cm_v > 0.2
    if out_cm_v < 0.5
      set low_live = 1
    end
  end
end
ac dec 100 10k 100meg
let zt_db = db(v(out_p) - v(out_n))
wrdata tia_response_low.txt zt_db
meas ac low_zt_db find zt_db at=10k
let low_edge_db = low_zt_db - 3
meas ac low_f3db when zt_db=low_edge_db fall=1
meas ac low_peak_db max zt_db
if $low_live
  let f3db_mhz = low_f3db/1e6
  print f3db_mhz
else
  echo "error: operating point outside the design range with the lowest source resistance"
end

* run with the highest source resistance
alterparam core_source_r = {core_source_r_high}
reset
op
let idle_ma = -i(vdd)*1e3
let out_cm_v = (v(out_p)+v(out_n))/2
print idle_ma out_cm_v
set high_live = 0
if idle_ma > 2.0
  if out_cm_v > 0.2
    if out_cm_v < 0.5
      set high_live = 1
    end
  end
end
ac dec 100 10k 100meg
let zt_db = db(v(out_p) - v(out_n))
wrdata tia_response_high.txt zt_db
meas ac high_zt_db find zt_db at=10k
let high_edge_db = high_zt_db - 3
meas ac high_f3db when zt_db=high_edge_db fall=1
meas ac high_peak_db max zt_db
if $high_live
  let f3db_mhz = high_f3db/1e6
  print f3db_mhz
else
  echo "error: operating point outside the design range with the highest source resistance"
end

.endc
