* two-row core with its source driver, in the form of the schematic
.subckt bitcell BL BLB WL VSSC VDD VSS
xpd Q QB VSSC VSS sg13_lv_nmos w=0.30u l=0.13u
xpdb QB Q VSSC VSS sg13_lv_nmos w=0.30u l=0.13u
xpg BL WL Q VSS sg13_lv_nmos w=0.15u l=0.25u
.ends
.subckt source_driver SLP_N VSSC VDD VSS
xinv GATE SLP_N VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xfoot VSSC GATE VSS VSS sg13_lv_nmos w=14u l=0.13u ng=7
xclamp VSSC VSSC VSS VSS sg13_lv_nmos w=0.30u l=0.13u
.ends
.subckt core WL0 WL1
+ BL0 BLB0 SLP_N VDD VSS
xr0c0 BL0 BLB0 WL0 VSSC VDD VSS bitcell
xr1c0 BL0 BLB0 WL1 VSSC VDD VSS bitcell
xdriver SLP_N VSSC VDD VSS source_driver
xwire VSSC VSS cparasitic c=80f
.ends
