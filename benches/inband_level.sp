TIA output level under a strong in-band signal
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
* The gain bench's 14.7 dB at tt is 5.4 V/V into the TIA's 900 ohm, so the Gm and core deliver
* about 6 mS from the block input to the TIA. Available power P from 100 ohm into the
* high-impedance input is sqrt(8*100*P) peak, so -40 dBm is 8.94 mV and 54 uA peak, and -10 dBm
* is 0.283 V and 1.70 mA peak.
Isignal in_n in_p dc 0
Xsource in_p in_n core_source

* loads
Cload_p out_p 0 2p
Cload_n out_n 0 2p

.control
op
let idle_ma = -i(vdd)*1e3
let out_cm_v = (v(out_p)+v(out_n))/2
print idle_ma out_cm_v
if idle_ma < 2.0
  echo "error: the TIA draws $&idle_ma mA, so its bias is dead"
end
if out_cm_v < 0.2
  echo "error: the output level of $&out_cm_v V is below the design range"
end
if out_cm_v > 0.5
  echo "error: the output level of $&out_cm_v V is above the design range"
end

* sweep the tone's instantaneous current
* The sweep reads the TIA's transfer curve, which a tone far below the TIA bandwidth follows. A
* tone's peak would hide a fold, because the output passes the curve's top on every cycle.
dc isignal 0 1.7m 10u
let level = v(out_p) - v(out_n)
meas dc low_level find level at=54u

* find the largest fall below the running peak
let count = length(level)
let peak = level[0]
let fall = 0
let index = 1
while index < count
  if level[index] > peak
    let peak = level[index]
  end
  if peak - level[index] > fall
    let fall = peak - level[index]
  end
  let index = index + 1
end
let out_peak_mv = peak * 1e3
let out_high_mv = level[count - 1] * 1e3
let inband_fall_mv = fall * 1e3
let out_low_mv = low_level * 1e3
print out_low_mv out_peak_mv out_high_mv inband_fall_mv
.endc
