* the same core as a flat extraction, one footer finger extracted source first
.subckt core WL0 WL1 BL0 BLB0 SLP_N VDD VSS
X0 vssc xr0c0_qb xr0c0_q VSS sg13_lv_nmos w=0.3u l=0.13u
X1 VSS xdriver_gate vssc VSS sg13_lv_nmos w=2u l=0.13u
X2 vssc xdriver_gate VSS VSS sg13_lv_nmos w=2u l=0.13u
X3 vssc vssc VSS VSS sg13_lv_nmos w=0.3u l=0.13u
X4 VDD xr0c0_q xr0c0_qb VDD sg13_lv_pmos w=0.15u l=1.2u
C0 vssc VDD 2f
.ends
