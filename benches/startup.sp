Bias start-up from the supply and from enable
.include ../cells/quadmix.spice

* supply ramp and enable
* The supply rises in 1 us; enable follows it, falls at 30 us and returns at 35 us.
Vsupply vdd 0 pwl(0 0 1u {vdd})
Venable en 0 pwl(0 0 1u {vdd} 30u {vdd} 30.01u 0 35u 0 35.01u {vdd})

* overloads
* Bench switches hold all four outputs at the supply while enable is low and let go as it returns,
* and again from 65 us to 70 us with the bias running. Each release leaves the TIAs with their
* outputs high and their input pairs off. The switches are 5 ohm so that the running op-amps
* cannot pull their outputs far from the supply.
Vforce force 0 pwl(0 0 30.5u 0 30.51u 1 35u 1 35.01u 0 65u 0 65.01u 1 70u 1 70.01u 0)
Sforce_ip bb_ip vdd force 0 force_switch
Sforce_in bb_in vdd force 0 force_switch
Sforce_qp bb_qp vdd force 0 force_switch
Sforce_qn bb_qn vdd force 0 force_switch
.model force_switch sw vt=0.5 vh=0.1 ron=5 roff=1e12

* LO held in window W1
* The LO stands still here so that the 100 us record stays short; the LO-running benches cover switching.
Rlo_ip vdd lo_ip 50
Rlo_in 0 lo_in 50
Rlo_qp vdd lo_qp 50
Rlo_qn 0 lo_qn 50

* RF input quiet
Rsource_p 0 rf_p 50
Rsource_n 0 rf_n 50

* device under test
Xdut vdd 0 en rf_p rf_n lo_ip lo_in lo_qp lo_qn bb_ip bb_in bb_qp bb_qn quadmix
Cload_ip bb_ip 0 2p
Cload_in bb_in 0 2p
Cload_qp bb_qp 0 2p
Cload_qn bb_qn 0 2p

.control
save i(vsupply) v(bb_ip) v(bb_in) v(bb_qp) v(bb_qn) v(xdut.core_ip) v(xdut.core_in) v(xdut.core_qp) v(xdut.core_qn)
save @n.xdut.xbias.xmp1.nsg13_lv_pmos[ids] @n.xdut.xgm.xmnp.nsg13_lv_nmos[ids] @n.xdut.xgm.xmnn.nsg13_lv_nmos[ids]
save @n.xdut.xtia_i.xamp.xptail.nsg13_lv_pmos[ids] @n.xdut.xtia_q.xamp.xptail.nsg13_lv_pmos[ids]
tran 10n 100u 0 10n

* check the stop time
let t_end = time[length(time)-1]
if t_end < 99.999e-6
  echo "error: the start-up run stopped at $&t_end s"
end

* take each block's own current
* The beta-multiplier branch stands for the bias, the pair for the Gm, and each tail for its op-amp.
let supply_current = -i(vsupply)
let bias_current = abs(@n.xdut.xbias.xmp1.nsg13_lv_pmos[ids])
let gm_current = abs(@n.xdut.xgm.xmnp.nsg13_lv_nmos[ids]) + abs(@n.xdut.xgm.xmnn.nsg13_lv_nmos[ids])
let tia_i_current = abs(@n.xdut.xtia_i.xamp.xptail.nsg13_lv_pmos[ids])
let tia_q_current = abs(@n.xdut.xtia_q.xamp.xptail.nsg13_lv_pmos[ids])

* write the record for the settling script
wrdata startup.txt supply_current v(bb_ip) v(bb_in) v(bb_qp) v(bb_qn) v(xdut.core_ip) v(xdut.core_in) v(xdut.core_qp) v(xdut.core_qn) bias_current gm_current tia_i_current tia_q_current
.endc
