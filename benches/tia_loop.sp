TIA loop gain, differential and common mode
.include ../cells/tia.spice
.include ../cells/bias.spice
.include parts/core_source.sp

Vdd vdd 0 {vdd}
Venable en 0 {vdd}

* bias block, its other outputs loaded
Xbias vdd 0 en gm_bias bias spare_bias bias
Rgm_bias vdd gm_bias 10k
Rspare_bias vdd spare_bias 10k
Xamp vdd 0 in_p in_n amp_p amp_n bias opamp
Xfeedback 0 in_p in_n out_p out_n tia_feedback

* mixer core baseband source
Xsource in_p in_n core_source

* loads, with the output lines of tia.spice
Cload_p out_p 0 2p
Cload_n out_n 0 2p
XWIRE_OUT_P out_p 0 cparasitic c=30f
XWIRE_OUT_N out_n 0 cparasitic c=30f

* differential probe at the op-amp outputs
Vprobe_p out_p amp_p dc 0 ac 0
Vprobe_n out_n amp_n dc 0 ac 0
Iprobe_p 0 amp_p dc 0 ac 0
Iprobe_n 0 amp_n dc 0 ac 0

* common-mode reference injection
* The common-mode loop closes inside the op-amp, out of reach of a probe, so it is measured from
* the reference. The reference divider is a replica of the output sense dividers, so the loop
* gain at the sense input is H/(1 - H), where H is the output common mode over the tap voltage.
Iref 0 xamp.ref_tap dc 0 ac 0

.control
* The TIA is judged with the core's lowest and highest baseband resistance over the corners, and
* each run prints the same figures, so both are held to the limits. Each run makes three ac
* plots, so the first run's differential plots are ac1 and ac2 and the second's ac4 and ac5.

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

* differential voltage and current injection
alter @vprobe_p[acmag] = 0.5
alter @vprobe_n[acmag] = 0.5
alter @vprobe_n[acphase] = 180
alter @iprobe_p[acmag] = 0
alter @iprobe_n[acmag] = 0
alter @iref[acmag] = 0
ac dec 40 1k 1g
alter @vprobe_p[acmag] = 0
alter @vprobe_n[acmag] = 0
alter @iprobe_p[acmag] = 1
alter @iprobe_n[acmag] = 1
alter @iprobe_n[acphase] = 180
ac dec 40 1k 1g

* reference injection
alter @iprobe_p[acmag] = 0
alter @iprobe_n[acmag] = 0
alter @iref[acmag] = 1
ac dec 40 1k 1g

* combine the two differential runs (Middlebrook)
let tv = -(ac1.v(amp_p)-ac1.v(amp_n))/(ac1.v(out_p)-ac1.v(out_n))
let ti = 2/(ac2.i(vprobe_n)-ac2.i(vprobe_p)) - 1
let tdm = (tv*ti - 1)/(tv + ti + 2)
let href = (v(out_p)+v(out_n))/(2*v(xamp.ref_tap))
let tcm = href/(1 - href)

let tdm_db = db(tdm)
let tdm_deg = 180/pi*cph(tdm)
let tcm_db = db(tcm)
let tcm_deg = 180/pi*cph(tcm)
meas ac low_dm_ugf when tdm_db=0 fall=1
meas ac low_dm_phase find tdm_deg at=low_dm_ugf
meas ac low_cm_ugf when tcm_db=0 fall=1
meas ac low_cm_phase find tcm_deg at=low_cm_ugf
let dm_ugf_mhz = low_dm_ugf/1e6
let cm_ugf_mhz = low_cm_ugf/1e6
print dm_ugf_mhz cm_ugf_mhz

* report margins only from a live operating point
if $low_live
  let dm_pm_deg = 180 + low_dm_phase - 360*floor((low_dm_phase + 180)/360)
  let cm_pm_deg = 180 + low_cm_phase - 360*floor((low_cm_phase + 180)/360)
  print dm_pm_deg cm_pm_deg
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

* differential voltage and current injection
alter @vprobe_p[acmag] = 0.5
alter @vprobe_n[acmag] = 0.5
alter @vprobe_n[acphase] = 180
alter @iprobe_p[acmag] = 0
alter @iprobe_n[acmag] = 0
alter @iref[acmag] = 0
ac dec 40 1k 1g
alter @vprobe_p[acmag] = 0
alter @vprobe_n[acmag] = 0
alter @iprobe_p[acmag] = 1
alter @iprobe_n[acmag] = 1
alter @iprobe_n[acphase] = 180
ac dec 40 1k 1g

* reference injection
alter @iprobe_p[acmag] = 0
alter @iprobe_n[acmag] = 0
alter @iref[acmag] = 1
ac dec 40 1k 1g

* combine the two differential runs (Middlebrook)
let tv = -(ac4.v(amp_p)-ac4.v(amp_n))/(ac4.v(out_p)-ac4.v(out_n))
let ti = 2/(ac5.i(vprobe_n)-ac5.i(vprobe_p)) - 1
let tdm = (tv*ti - 1)/(tv + ti + 2)
let href = (v(out_p)+v(out_n))/(2*v(xamp.ref_tap))
let tcm = href/(1 - href)

let tdm_db = db(tdm)
let tdm_deg = 180/pi*cph(tdm)
let tcm_db = db(tcm)
let tcm_deg = 180/pi*cph(tcm)
meas ac high_dm_ugf when tdm_db=0 fall=1
meas ac high_dm_phase find tdm_deg at=high_dm_ugf
meas ac high_cm_ugf when tcm_db=0 fall=1
meas ac high_cm_phase find tcm_deg at=high_cm_ugf
let dm_ugf_mhz = high_dm_ugf/1e6
let cm_ugf_mhz = high_cm_ugf/1e6
print dm_ugf_mhz cm_ugf_mhz

* report margins only from a live operating point
if $high_live
  let dm_pm_deg = 180 + high_dm_phase - 360*floor((high_dm_phase + 180)/360)
  let cm_pm_deg = 180 + high_cm_phase - 360*floor((high_cm_phase + 180)/360)
  print dm_pm_deg cm_pm_deg
else
  echo "error: operating point outside the design range with the highest source resistance"
end
.endc
