.subckt source_driver SLP_N VSSC VDD VSS
* gate buffer
* stacked pull-down, because the first stage sits with its NMOS off all through sleep
xinp GATE_N SLP_N VDD VDD sg13_lv_pmos w=0.15u l=0.13u
xinn1 GATE_N SLP_N STACK VSS sg13_lv_nmos w=0.15u l=0.13u
xinn2 STACK SLP_N VSS VSS sg13_lv_nmos w=0.15u l=0.13u
* long driver pull-up, leaks 0.2 nA at ff_hot; the 32 um footer gate reaches 90 % of VDD 2.7 ns after
* SLP_N rises at ss_cold, well inside the wake-up budget
xdrvp GATE GATE_N VDD VDD sg13_lv_pmos w=0.5u l=0.3u
xdrvn GATE GATE_N VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* footer
* 32 um holds the DC bounce of a whole-row read with the drawn wiring near 22 mV at ff_hot, the
* worst corner, and leaks about 12 nA at the sleep offset at ff_hot; drawn as two 1.0 um gates under
* each column around a shared source, so that every column's strap lands on its own drains
xfoot VSSC GATE VSS VSS sg13_lv_nmos w=32u l=0.13u ng=32

* sleep clamp
* 0.3 um draws a quarter less than 0.15 um at ff_hot, where the offset is lowest (narrow-width
* effect), though up to 1.8 times more at the cold corners; it also matches better
xclamp VSSC VSSC VSS VSS sg13_lv_nmos w=0.30u l=0.13u
.ends
