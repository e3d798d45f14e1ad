* Running LO levels
.param lo_freq=920e6
.param lo_swing={vdd/2}
.param lo_ip_level={vdd/2} lo_in_level={vdd/2} lo_qp_level={vdd/2} lo_qn_level={vdd/2}
.csparam lo_freq={lo_freq}
