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
op
let idle_ma = -i(vdd)*1e3
let out_cm_v = (v(out_p)+v(out_n))/2
print idle_ma out_cm_v
set bias_live = 0
if idle_ma > 1.0
  if out_cm_v > 0.2
    if out_cm_v < 0.5
      set bias_live = 1
    end
  end
end

ac dec 100 10k 100meg
let zt_db = db(v(out_p) - v(out_n))
meas ac zt_low_db find zt_db at=10k
let zt_edge_db = zt_low_db - 3
meas ac f3db when zt_db=zt_edge_db fall=1
meas ac zt_peak_db max zt_db

* report the bandwidth only from a live operating point
if $bias_live
  let f3db_mhz = f3db/1e6
  print f3db_mhz
else
  echo "operating point outside the design range, no bandwidth reported"
end
.endc
