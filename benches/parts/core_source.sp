* Core baseband source impedance

* Source impedance of the switch core at baseband, as the TIA inputs see it with the LO running.
* The resistor is the 961 ohm that core_impedance measured at tt with 48 um switches. Over the four
* corners core_impedance read 888 ohm (fast_cold) to 1210 ohm (slow_cold), and the TIA benches run
* at both ends. The capacitance is an estimate of the switch and wire load. The resistor is
* noiseless because the noise behind it is counted on the RF side.
.subckt core_source in_p in_n
Rsource in_p in_n {core_source_r} noisy=0
Csource_p in_p 0 {core_source_c}
Csource_n in_n 0 {core_source_c}
.ends core_source
.param core_source_r_low=888 core_source_r_high=1210
.param core_source_r=961 core_source_c=2p
