.subckt source_driver SLP_N VSSC VDD VSS
* gate buffer
* stacked pull-down, because the first stage sits with its NMOS off all through sleep
xinp GATE_N SLP_N VDD VDD sg13_lv_pmos w=0.15u l=0.13u
xinn1 GATE_N SLP_N STACK VSS sg13_lv_nmos w=0.15u l=0.13u
xinn2 STACK SLP_N VSS VSS sg13_lv_nmos w=0.15u l=0.13u
* long driver pull-up, leaks 0.2 nA at ff_hot and still turns the footer on within 0.4 ns at ss_cold
xdrvp GATE GATE_N VDD VDD sg13_lv_pmos w=0.5u l=0.3u
xdrvn GATE GATE_N VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* footer
* 14 um keeps the bounce of a 16-cell read near 22 mV at ss_cold and leaks about 5 nA at ff_hot
* drawn as one 0.875 um finger under each column, so that every column's strap lands on its own drain
* the narrow fingers drive 9 % less than seven of 2 um (narrow-width effect)
xfoot VSSC GATE VSS VSS sg13_lv_nmos w=14u l=0.13u ng=16

* sleep clamp
* 0.3 um draws less than 0.15 um (narrow-width effect) and matches better
xclamp VSSC VSSC VSS VSS sg13_lv_nmos w=0.30u l=0.13u
.ends
