* gates of the decoder

.subckt row_decoder_nand2 A B Y VDD VSS
xpa Y A VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xpb Y B VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xna Y A MID VSS sg13_lv_nmos w=0.4u l=0.13u
xnb MID B VSS VSS sg13_lv_nmos w=0.4u l=0.13u
.ends

* address line driver, low in sleep, so its pull-up is long to cut leakage
.subckt row_decoder_line A Y VDD VSS
xp Y A VDD VDD sg13_lv_pmos w=0.8u l=0.25u
xn Y A VSS VSS sg13_lv_nmos w=0.4u l=0.13u
.ends

.subckt row_decoder_inv A Y VDD VSS
xp Y A VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xn Y A VSS VSS sg13_lv_nmos w=0.15u l=0.13u
.ends

* four series nmos, off in sleep, so the stack barely leaks
.subckt row_decoder_nand4 A B C D Y VDD VSS
xpa Y A VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xpb Y B VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xpc Y C VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xpd Y D VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xna Y A M1 VSS sg13_lv_nmos w=0.6u l=0.13u
xnb M1 B M2 VSS sg13_lv_nmos w=0.6u l=0.13u
xnc M2 C M3 VSS sg13_lv_nmos w=0.6u l=0.13u
xnd M3 D VSS VSS sg13_lv_nmos w=0.6u l=0.13u
.ends

* wordline driver for 32 pass gates and the wire
* its pull-up is off in sleep in all 16 rows, so it is long
.subckt row_decoder_driver A Y VDD VSS
xp Y A VDD VDD sg13_lv_pmos w=0.8u l=0.3u
xn Y A VSS VSS sg13_lv_nmos w=0.4u l=0.13u
.ends

.subckt row_decoder A0 A1 A2 A3 WLEN WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD VSS

* address buffers gated by WLEN, every line low between accesses
xinv0 A0 AN0 VDD VSS row_decoder_inv
xinv1 A1 AN1 VDD VSS row_decoder_inv
xinv2 A2 AN2 VDD VSS row_decoder_inv
xinv3 A3 AN3 VDD VSS row_decoder_inv
xtrue0 A0 WLEN TRUE_N0 VDD VSS row_decoder_nand2
xtrued0 TRUE_N0 TRUE0 VDD VSS row_decoder_line
xcomp0 AN0 WLEN COMP_N0 VDD VSS row_decoder_nand2
xcompd0 COMP_N0 COMP0 VDD VSS row_decoder_line
xtrue1 A1 WLEN TRUE_N1 VDD VSS row_decoder_nand2
xtrued1 TRUE_N1 TRUE1 VDD VSS row_decoder_line
xcomp1 AN1 WLEN COMP_N1 VDD VSS row_decoder_nand2
xcompd1 COMP_N1 COMP1 VDD VSS row_decoder_line
xtrue2 A2 WLEN TRUE_N2 VDD VSS row_decoder_nand2
xtrued2 TRUE_N2 TRUE2 VDD VSS row_decoder_line
xcomp2 AN2 WLEN COMP_N2 VDD VSS row_decoder_nand2
xcompd2 COMP_N2 COMP2 VDD VSS row_decoder_line
xtrue3 A3 WLEN TRUE_N3 VDD VSS row_decoder_nand2
xtrued3 TRUE_N3 TRUE3 VDD VSS row_decoder_line
xcomp3 AN3 WLEN COMP_N3 VDD VSS row_decoder_nand2
xcompd3 COMP_N3 COMP3 VDD VSS row_decoder_line

* row select
xsel0 COMP0 COMP1 COMP2 COMP3 WL_N0 VDD VSS row_decoder_nand4
xsel1 TRUE0 COMP1 COMP2 COMP3 WL_N1 VDD VSS row_decoder_nand4
xsel2 COMP0 TRUE1 COMP2 COMP3 WL_N2 VDD VSS row_decoder_nand4
xsel3 TRUE0 TRUE1 COMP2 COMP3 WL_N3 VDD VSS row_decoder_nand4
xsel4 COMP0 COMP1 TRUE2 COMP3 WL_N4 VDD VSS row_decoder_nand4
xsel5 TRUE0 COMP1 TRUE2 COMP3 WL_N5 VDD VSS row_decoder_nand4
xsel6 COMP0 TRUE1 TRUE2 COMP3 WL_N6 VDD VSS row_decoder_nand4
xsel7 TRUE0 TRUE1 TRUE2 COMP3 WL_N7 VDD VSS row_decoder_nand4
xsel8 COMP0 COMP1 COMP2 TRUE3 WL_N8 VDD VSS row_decoder_nand4
xsel9 TRUE0 COMP1 COMP2 TRUE3 WL_N9 VDD VSS row_decoder_nand4
xsel10 COMP0 TRUE1 COMP2 TRUE3 WL_N10 VDD VSS row_decoder_nand4
xsel11 TRUE0 TRUE1 COMP2 TRUE3 WL_N11 VDD VSS row_decoder_nand4
xsel12 COMP0 COMP1 TRUE2 TRUE3 WL_N12 VDD VSS row_decoder_nand4
xsel13 TRUE0 COMP1 TRUE2 TRUE3 WL_N13 VDD VSS row_decoder_nand4
xsel14 COMP0 TRUE1 TRUE2 TRUE3 WL_N14 VDD VSS row_decoder_nand4
xsel15 TRUE0 TRUE1 TRUE2 TRUE3 WL_N15 VDD VSS row_decoder_nand4

* wordline drivers
xdrv0 WL_N0 WL0 VDD VSS row_decoder_driver
xdrv1 WL_N1 WL1 VDD VSS row_decoder_driver
xdrv2 WL_N2 WL2 VDD VSS row_decoder_driver
xdrv3 WL_N3 WL3 VDD VSS row_decoder_driver
xdrv4 WL_N4 WL4 VDD VSS row_decoder_driver
xdrv5 WL_N5 WL5 VDD VSS row_decoder_driver
xdrv6 WL_N6 WL6 VDD VSS row_decoder_driver
xdrv7 WL_N7 WL7 VDD VSS row_decoder_driver
xdrv8 WL_N8 WL8 VDD VSS row_decoder_driver
xdrv9 WL_N9 WL9 VDD VSS row_decoder_driver
xdrv10 WL_N10 WL10 VDD VSS row_decoder_driver
xdrv11 WL_N11 WL11 VDD VSS row_decoder_driver
xdrv12 WL_N12 WL12 VDD VSS row_decoder_driver
xdrv13 WL_N13 WL13 VDD VSS row_decoder_driver
xdrv14 WL_N14 WL14 VDD VSS row_decoder_driver
xdrv15 WL_N15 WL15 VDD VSS row_decoder_driver

* estimated wire loads
* predecoded lines along the 16 select gates, the height of the array (about 38 um)
xwtrue0 TRUE0 VSS cparasitic c=4f
xwcomp0 COMP0 VSS cparasitic c=4f
xwtrue1 TRUE1 VSS cparasitic c=4f
xwcomp1 COMP1 VSS cparasitic c=4f
xwtrue2 TRUE2 VSS cparasitic c=4f
xwcomp2 COMP2 VSS cparasitic c=4f
xwtrue3 TRUE3 VSS cparasitic c=4f
xwcomp3 COMP3 VSS cparasitic c=4f
* address inverters and line driver inputs, local
xwan0 AN0 VSS cparasitic c=0.5f
xwtrue_n0 TRUE_N0 VSS cparasitic c=0.3f
xwcomp_n0 COMP_N0 VSS cparasitic c=0.3f
xwan1 AN1 VSS cparasitic c=0.5f
xwtrue_n1 TRUE_N1 VSS cparasitic c=0.3f
xwcomp_n1 COMP_N1 VSS cparasitic c=0.3f
xwan2 AN2 VSS cparasitic c=0.5f
xwtrue_n2 TRUE_N2 VSS cparasitic c=0.3f
xwcomp_n2 COMP_N2 VSS cparasitic c=0.3f
xwan3 AN3 VSS cparasitic c=0.5f
xwtrue_n3 TRUE_N3 VSS cparasitic c=0.3f
xwcomp_n3 COMP_N3 VSS cparasitic c=0.3f
* select gate to its wordline driver, in the row pitch
xwwl_n0 WL_N0 VSS cparasitic c=0.3f
xwwl_n1 WL_N1 VSS cparasitic c=0.3f
xwwl_n2 WL_N2 VSS cparasitic c=0.3f
xwwl_n3 WL_N3 VSS cparasitic c=0.3f
xwwl_n4 WL_N4 VSS cparasitic c=0.3f
xwwl_n5 WL_N5 VSS cparasitic c=0.3f
xwwl_n6 WL_N6 VSS cparasitic c=0.3f
xwwl_n7 WL_N7 VSS cparasitic c=0.3f
xwwl_n8 WL_N8 VSS cparasitic c=0.3f
xwwl_n9 WL_N9 VSS cparasitic c=0.3f
xwwl_n10 WL_N10 VSS cparasitic c=0.3f
xwwl_n11 WL_N11 VSS cparasitic c=0.3f
xwwl_n12 WL_N12 VSS cparasitic c=0.3f
xwwl_n13 WL_N13 VSS cparasitic c=0.3f
xwwl_n14 WL_N14 VSS cparasitic c=0.3f
xwwl_n15 WL_N15 VSS cparasitic c=0.3f
.ends
