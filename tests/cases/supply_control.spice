* a control block in the shape of spice/control.spice, for the supply-device finder
.subckt stack_driver A Y VDD VSS
xp1 MID A VDD VDD sg13_lv_pmos w=1u l=0.13u
xp2 Y A MID VDD sg13_lv_pmos w=1u l=0.13u
xn Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ends

.subckt delay_stage A Y VDD VSS
xpa VDD A Y VDD sg13_lv_pmos w=0.15u l=0.8u
xn Y A VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xload VDD Y VDD VDD sg13_lv_pmos w=0.7u l=0.5u
.ends

.subckt control CLK Y VDD VSS
xfirst CLK MID VDD VSS stack_driver
xsecond MID Y VDD VSS delay_stage
xpass VDD CLK Y VSS sg13_lv_nmos w=0.3u l=0.13u
xwire MID VSS cparasitic c=2f
.ends
