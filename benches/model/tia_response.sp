TIA transimpedance for the model

Vdd vdd 0 {vdd}
Venable en 0 {vdd}

* bias block, its other outputs loaded
Xbias vdd 0 en gm_bias bias spare_bias bias
Rgm_bias vdd gm_bias 10k
Rspare_bias vdd spare_bias 10k
Xdut vdd 0 in_p in_n out_p out_n bias tia

* mixer core baseband source, Norton form, at its typical resistance
Isignal in_n in_p dc 0 ac 1
Xsource in_p in_n core_source

* loads
Cload_p out_p 0 2p
Cload_n out_n 0 2p

.control
set num_threads=1
op
let idle_ma = -i(vdd)*1e3
print idle_ma
if idle_ma < 2.0
  echo "error: the TIA supply current of $&idle_ma mA is below the design's, so the bias is dead"
end
ac dec 50 10k 20meg
let transimpedance = v(out_p) - v(out_n)
let real_part = real(transimpedance)
let imaginary_part = imag(transimpedance)
wrdata transimpedance.txt real_part imaginary_part
.endc
