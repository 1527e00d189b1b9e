hold and read SNM of open-loop probe cells at the core's sleep offset
.include $ROOT/spice/core.spice
.include $ROOT/spice/bitcell.spice
.param with_core=1 held_vssc=0

* largest sleep offset at 1.08 V: ss_cold with the clamp's threshold 4.5 sigma high (89 mV at
* 19.8 mV sigma, as a gate offset), every other device nominal, gave 366.6 mV
.param largest_offset=0.367

vdd vdd_s 0 {vdd}
rvdd vdd_s vdd 1
vss vss 0 0

.if (with_core == 1)

* core in sleep through bench source impedances
vslp slp_s 0 0
rslp slp_s slp_n 1k
vbl bl_s 0 {vdd}
rbl0 bl_s bl0 1k
rblb0 bl_s blb0 1k
rbl1 bl_s bl1 1k
rblb1 bl_s blb1 1k
rbl2 bl_s bl2 1k
rblb2 bl_s blb2 1k
rbl3 bl_s bl3 1k
rblb3 bl_s blb3 1k
rbl4 bl_s bl4 1k
rblb4 bl_s blb4 1k
rbl5 bl_s bl5 1k
rblb5 bl_s blb5 1k
rbl6 bl_s bl6 1k
rblb6 bl_s blb6 1k
rbl7 bl_s bl7 1k
rblb7 bl_s blb7 1k
rbl8 bl_s bl8 1k
rblb8 bl_s blb8 1k
rbl9 bl_s bl9 1k
rblb9 bl_s blb9 1k
rbl10 bl_s bl10 1k
rblb10 bl_s blb10 1k
rbl11 bl_s bl11 1k
rblb11 bl_s blb11 1k
rbl12 bl_s bl12 1k
rblb12 bl_s blb12 1k
rbl13 bl_s bl13 1k
rblb13 bl_s blb13 1k
rbl14 bl_s bl14 1k
rblb14 bl_s blb14 1k
rbl15 bl_s bl15 1k
rblb15 bl_s blb15 1k
rwl0 wl0 vss 1k
rwl1 wl1 vss 1k
rwl2 wl2 vss 1k
rwl3 wl3 vss 1k
rwl4 wl4 vss 1k
rwl5 wl5 vss 1k
rwl6 wl6 vss 1k
rwl7 wl7 vss 1k
rwl8 wl8 vss 1k
rwl9 wl9 vss 1k
rwl10 wl10 vss 1k
rwl11 wl11 vss 1k
rwl12 wl12 vss 1k
rwl13 wl13 vss 1k
rwl14 wl14 vss 1k
rwl15 wl15 vss 1k

xcore wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0
+ blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14
+ blb15 slp_n vdd vss core

* checkerboard
* the source line and footer gate too, or a sample with mismatch falls into gmin stepping and loses the pattern
.nodeset v(xcore.vssc)=0.3 v(xcore.xdriver_gate)=0 v(xcore.xdriver_gate_n)={vdd}
.nodeset v(xcore.xr0c0_q)=0.3 v(xcore.xr0c0_qb)={vdd}
.nodeset v(xcore.xr0c1_q)={vdd} v(xcore.xr0c1_qb)=0.3
.nodeset v(xcore.xr0c2_q)=0.3 v(xcore.xr0c2_qb)={vdd}
.nodeset v(xcore.xr0c3_q)={vdd} v(xcore.xr0c3_qb)=0.3
.nodeset v(xcore.xr0c4_q)=0.3 v(xcore.xr0c4_qb)={vdd}
.nodeset v(xcore.xr0c5_q)={vdd} v(xcore.xr0c5_qb)=0.3
.nodeset v(xcore.xr0c6_q)=0.3 v(xcore.xr0c6_qb)={vdd}
.nodeset v(xcore.xr0c7_q)={vdd} v(xcore.xr0c7_qb)=0.3
.nodeset v(xcore.xr0c8_q)=0.3 v(xcore.xr0c8_qb)={vdd}
.nodeset v(xcore.xr0c9_q)={vdd} v(xcore.xr0c9_qb)=0.3
.nodeset v(xcore.xr0c10_q)=0.3 v(xcore.xr0c10_qb)={vdd}
.nodeset v(xcore.xr0c11_q)={vdd} v(xcore.xr0c11_qb)=0.3
.nodeset v(xcore.xr0c12_q)=0.3 v(xcore.xr0c12_qb)={vdd}
.nodeset v(xcore.xr0c13_q)={vdd} v(xcore.xr0c13_qb)=0.3
.nodeset v(xcore.xr0c14_q)=0.3 v(xcore.xr0c14_qb)={vdd}
.nodeset v(xcore.xr0c15_q)={vdd} v(xcore.xr0c15_qb)=0.3
.nodeset v(xcore.xr1c0_q)={vdd} v(xcore.xr1c0_qb)=0.3
.nodeset v(xcore.xr1c1_q)=0.3 v(xcore.xr1c1_qb)={vdd}
.nodeset v(xcore.xr1c2_q)={vdd} v(xcore.xr1c2_qb)=0.3
.nodeset v(xcore.xr1c3_q)=0.3 v(xcore.xr1c3_qb)={vdd}
.nodeset v(xcore.xr1c4_q)={vdd} v(xcore.xr1c4_qb)=0.3
.nodeset v(xcore.xr1c5_q)=0.3 v(xcore.xr1c5_qb)={vdd}
.nodeset v(xcore.xr1c6_q)={vdd} v(xcore.xr1c6_qb)=0.3
.nodeset v(xcore.xr1c7_q)=0.3 v(xcore.xr1c7_qb)={vdd}
.nodeset v(xcore.xr1c8_q)={vdd} v(xcore.xr1c8_qb)=0.3
.nodeset v(xcore.xr1c9_q)=0.3 v(xcore.xr1c9_qb)={vdd}
.nodeset v(xcore.xr1c10_q)={vdd} v(xcore.xr1c10_qb)=0.3
.nodeset v(xcore.xr1c11_q)=0.3 v(xcore.xr1c11_qb)={vdd}
.nodeset v(xcore.xr1c12_q)={vdd} v(xcore.xr1c12_qb)=0.3
.nodeset v(xcore.xr1c13_q)=0.3 v(xcore.xr1c13_qb)={vdd}
.nodeset v(xcore.xr1c14_q)={vdd} v(xcore.xr1c14_qb)=0.3
.nodeset v(xcore.xr1c15_q)=0.3 v(xcore.xr1c15_qb)={vdd}
.nodeset v(xcore.xr2c0_q)=0.3 v(xcore.xr2c0_qb)={vdd}
.nodeset v(xcore.xr2c1_q)={vdd} v(xcore.xr2c1_qb)=0.3
.nodeset v(xcore.xr2c2_q)=0.3 v(xcore.xr2c2_qb)={vdd}
.nodeset v(xcore.xr2c3_q)={vdd} v(xcore.xr2c3_qb)=0.3
.nodeset v(xcore.xr2c4_q)=0.3 v(xcore.xr2c4_qb)={vdd}
.nodeset v(xcore.xr2c5_q)={vdd} v(xcore.xr2c5_qb)=0.3
.nodeset v(xcore.xr2c6_q)=0.3 v(xcore.xr2c6_qb)={vdd}
.nodeset v(xcore.xr2c7_q)={vdd} v(xcore.xr2c7_qb)=0.3
.nodeset v(xcore.xr2c8_q)=0.3 v(xcore.xr2c8_qb)={vdd}
.nodeset v(xcore.xr2c9_q)={vdd} v(xcore.xr2c9_qb)=0.3
.nodeset v(xcore.xr2c10_q)=0.3 v(xcore.xr2c10_qb)={vdd}
.nodeset v(xcore.xr2c11_q)={vdd} v(xcore.xr2c11_qb)=0.3
.nodeset v(xcore.xr2c12_q)=0.3 v(xcore.xr2c12_qb)={vdd}
.nodeset v(xcore.xr2c13_q)={vdd} v(xcore.xr2c13_qb)=0.3
.nodeset v(xcore.xr2c14_q)=0.3 v(xcore.xr2c14_qb)={vdd}
.nodeset v(xcore.xr2c15_q)={vdd} v(xcore.xr2c15_qb)=0.3
.nodeset v(xcore.xr3c0_q)={vdd} v(xcore.xr3c0_qb)=0.3
.nodeset v(xcore.xr3c1_q)=0.3 v(xcore.xr3c1_qb)={vdd}
.nodeset v(xcore.xr3c2_q)={vdd} v(xcore.xr3c2_qb)=0.3
.nodeset v(xcore.xr3c3_q)=0.3 v(xcore.xr3c3_qb)={vdd}
.nodeset v(xcore.xr3c4_q)={vdd} v(xcore.xr3c4_qb)=0.3
.nodeset v(xcore.xr3c5_q)=0.3 v(xcore.xr3c5_qb)={vdd}
.nodeset v(xcore.xr3c6_q)={vdd} v(xcore.xr3c6_qb)=0.3
.nodeset v(xcore.xr3c7_q)=0.3 v(xcore.xr3c7_qb)={vdd}
.nodeset v(xcore.xr3c8_q)={vdd} v(xcore.xr3c8_qb)=0.3
.nodeset v(xcore.xr3c9_q)=0.3 v(xcore.xr3c9_qb)={vdd}
.nodeset v(xcore.xr3c10_q)={vdd} v(xcore.xr3c10_qb)=0.3
.nodeset v(xcore.xr3c11_q)=0.3 v(xcore.xr3c11_qb)={vdd}
.nodeset v(xcore.xr3c12_q)={vdd} v(xcore.xr3c12_qb)=0.3
.nodeset v(xcore.xr3c13_q)=0.3 v(xcore.xr3c13_qb)={vdd}
.nodeset v(xcore.xr3c14_q)={vdd} v(xcore.xr3c14_qb)=0.3
.nodeset v(xcore.xr3c15_q)=0.3 v(xcore.xr3c15_qb)={vdd}
.nodeset v(xcore.xr4c0_q)=0.3 v(xcore.xr4c0_qb)={vdd}
.nodeset v(xcore.xr4c1_q)={vdd} v(xcore.xr4c1_qb)=0.3
.nodeset v(xcore.xr4c2_q)=0.3 v(xcore.xr4c2_qb)={vdd}
.nodeset v(xcore.xr4c3_q)={vdd} v(xcore.xr4c3_qb)=0.3
.nodeset v(xcore.xr4c4_q)=0.3 v(xcore.xr4c4_qb)={vdd}
.nodeset v(xcore.xr4c5_q)={vdd} v(xcore.xr4c5_qb)=0.3
.nodeset v(xcore.xr4c6_q)=0.3 v(xcore.xr4c6_qb)={vdd}
.nodeset v(xcore.xr4c7_q)={vdd} v(xcore.xr4c7_qb)=0.3
.nodeset v(xcore.xr4c8_q)=0.3 v(xcore.xr4c8_qb)={vdd}
.nodeset v(xcore.xr4c9_q)={vdd} v(xcore.xr4c9_qb)=0.3
.nodeset v(xcore.xr4c10_q)=0.3 v(xcore.xr4c10_qb)={vdd}
.nodeset v(xcore.xr4c11_q)={vdd} v(xcore.xr4c11_qb)=0.3
.nodeset v(xcore.xr4c12_q)=0.3 v(xcore.xr4c12_qb)={vdd}
.nodeset v(xcore.xr4c13_q)={vdd} v(xcore.xr4c13_qb)=0.3
.nodeset v(xcore.xr4c14_q)=0.3 v(xcore.xr4c14_qb)={vdd}
.nodeset v(xcore.xr4c15_q)={vdd} v(xcore.xr4c15_qb)=0.3
.nodeset v(xcore.xr5c0_q)={vdd} v(xcore.xr5c0_qb)=0.3
.nodeset v(xcore.xr5c1_q)=0.3 v(xcore.xr5c1_qb)={vdd}
.nodeset v(xcore.xr5c2_q)={vdd} v(xcore.xr5c2_qb)=0.3
.nodeset v(xcore.xr5c3_q)=0.3 v(xcore.xr5c3_qb)={vdd}
.nodeset v(xcore.xr5c4_q)={vdd} v(xcore.xr5c4_qb)=0.3
.nodeset v(xcore.xr5c5_q)=0.3 v(xcore.xr5c5_qb)={vdd}
.nodeset v(xcore.xr5c6_q)={vdd} v(xcore.xr5c6_qb)=0.3
.nodeset v(xcore.xr5c7_q)=0.3 v(xcore.xr5c7_qb)={vdd}
.nodeset v(xcore.xr5c8_q)={vdd} v(xcore.xr5c8_qb)=0.3
.nodeset v(xcore.xr5c9_q)=0.3 v(xcore.xr5c9_qb)={vdd}
.nodeset v(xcore.xr5c10_q)={vdd} v(xcore.xr5c10_qb)=0.3
.nodeset v(xcore.xr5c11_q)=0.3 v(xcore.xr5c11_qb)={vdd}
.nodeset v(xcore.xr5c12_q)={vdd} v(xcore.xr5c12_qb)=0.3
.nodeset v(xcore.xr5c13_q)=0.3 v(xcore.xr5c13_qb)={vdd}
.nodeset v(xcore.xr5c14_q)={vdd} v(xcore.xr5c14_qb)=0.3
.nodeset v(xcore.xr5c15_q)=0.3 v(xcore.xr5c15_qb)={vdd}
.nodeset v(xcore.xr6c0_q)=0.3 v(xcore.xr6c0_qb)={vdd}
.nodeset v(xcore.xr6c1_q)={vdd} v(xcore.xr6c1_qb)=0.3
.nodeset v(xcore.xr6c2_q)=0.3 v(xcore.xr6c2_qb)={vdd}
.nodeset v(xcore.xr6c3_q)={vdd} v(xcore.xr6c3_qb)=0.3
.nodeset v(xcore.xr6c4_q)=0.3 v(xcore.xr6c4_qb)={vdd}
.nodeset v(xcore.xr6c5_q)={vdd} v(xcore.xr6c5_qb)=0.3
.nodeset v(xcore.xr6c6_q)=0.3 v(xcore.xr6c6_qb)={vdd}
.nodeset v(xcore.xr6c7_q)={vdd} v(xcore.xr6c7_qb)=0.3
.nodeset v(xcore.xr6c8_q)=0.3 v(xcore.xr6c8_qb)={vdd}
.nodeset v(xcore.xr6c9_q)={vdd} v(xcore.xr6c9_qb)=0.3
.nodeset v(xcore.xr6c10_q)=0.3 v(xcore.xr6c10_qb)={vdd}
.nodeset v(xcore.xr6c11_q)={vdd} v(xcore.xr6c11_qb)=0.3
.nodeset v(xcore.xr6c12_q)=0.3 v(xcore.xr6c12_qb)={vdd}
.nodeset v(xcore.xr6c13_q)={vdd} v(xcore.xr6c13_qb)=0.3
.nodeset v(xcore.xr6c14_q)=0.3 v(xcore.xr6c14_qb)={vdd}
.nodeset v(xcore.xr6c15_q)={vdd} v(xcore.xr6c15_qb)=0.3
.nodeset v(xcore.xr7c0_q)={vdd} v(xcore.xr7c0_qb)=0.3
.nodeset v(xcore.xr7c1_q)=0.3 v(xcore.xr7c1_qb)={vdd}
.nodeset v(xcore.xr7c2_q)={vdd} v(xcore.xr7c2_qb)=0.3
.nodeset v(xcore.xr7c3_q)=0.3 v(xcore.xr7c3_qb)={vdd}
.nodeset v(xcore.xr7c4_q)={vdd} v(xcore.xr7c4_qb)=0.3
.nodeset v(xcore.xr7c5_q)=0.3 v(xcore.xr7c5_qb)={vdd}
.nodeset v(xcore.xr7c6_q)={vdd} v(xcore.xr7c6_qb)=0.3
.nodeset v(xcore.xr7c7_q)=0.3 v(xcore.xr7c7_qb)={vdd}
.nodeset v(xcore.xr7c8_q)={vdd} v(xcore.xr7c8_qb)=0.3
.nodeset v(xcore.xr7c9_q)=0.3 v(xcore.xr7c9_qb)={vdd}
.nodeset v(xcore.xr7c10_q)={vdd} v(xcore.xr7c10_qb)=0.3
.nodeset v(xcore.xr7c11_q)=0.3 v(xcore.xr7c11_qb)={vdd}
.nodeset v(xcore.xr7c12_q)={vdd} v(xcore.xr7c12_qb)=0.3
.nodeset v(xcore.xr7c13_q)=0.3 v(xcore.xr7c13_qb)={vdd}
.nodeset v(xcore.xr7c14_q)={vdd} v(xcore.xr7c14_qb)=0.3
.nodeset v(xcore.xr7c15_q)=0.3 v(xcore.xr7c15_qb)={vdd}
.nodeset v(xcore.xr8c0_q)=0.3 v(xcore.xr8c0_qb)={vdd}
.nodeset v(xcore.xr8c1_q)={vdd} v(xcore.xr8c1_qb)=0.3
.nodeset v(xcore.xr8c2_q)=0.3 v(xcore.xr8c2_qb)={vdd}
.nodeset v(xcore.xr8c3_q)={vdd} v(xcore.xr8c3_qb)=0.3
.nodeset v(xcore.xr8c4_q)=0.3 v(xcore.xr8c4_qb)={vdd}
.nodeset v(xcore.xr8c5_q)={vdd} v(xcore.xr8c5_qb)=0.3
.nodeset v(xcore.xr8c6_q)=0.3 v(xcore.xr8c6_qb)={vdd}
.nodeset v(xcore.xr8c7_q)={vdd} v(xcore.xr8c7_qb)=0.3
.nodeset v(xcore.xr8c8_q)=0.3 v(xcore.xr8c8_qb)={vdd}
.nodeset v(xcore.xr8c9_q)={vdd} v(xcore.xr8c9_qb)=0.3
.nodeset v(xcore.xr8c10_q)=0.3 v(xcore.xr8c10_qb)={vdd}
.nodeset v(xcore.xr8c11_q)={vdd} v(xcore.xr8c11_qb)=0.3
.nodeset v(xcore.xr8c12_q)=0.3 v(xcore.xr8c12_qb)={vdd}
.nodeset v(xcore.xr8c13_q)={vdd} v(xcore.xr8c13_qb)=0.3
.nodeset v(xcore.xr8c14_q)=0.3 v(xcore.xr8c14_qb)={vdd}
.nodeset v(xcore.xr8c15_q)={vdd} v(xcore.xr8c15_qb)=0.3
.nodeset v(xcore.xr9c0_q)={vdd} v(xcore.xr9c0_qb)=0.3
.nodeset v(xcore.xr9c1_q)=0.3 v(xcore.xr9c1_qb)={vdd}
.nodeset v(xcore.xr9c2_q)={vdd} v(xcore.xr9c2_qb)=0.3
.nodeset v(xcore.xr9c3_q)=0.3 v(xcore.xr9c3_qb)={vdd}
.nodeset v(xcore.xr9c4_q)={vdd} v(xcore.xr9c4_qb)=0.3
.nodeset v(xcore.xr9c5_q)=0.3 v(xcore.xr9c5_qb)={vdd}
.nodeset v(xcore.xr9c6_q)={vdd} v(xcore.xr9c6_qb)=0.3
.nodeset v(xcore.xr9c7_q)=0.3 v(xcore.xr9c7_qb)={vdd}
.nodeset v(xcore.xr9c8_q)={vdd} v(xcore.xr9c8_qb)=0.3
.nodeset v(xcore.xr9c9_q)=0.3 v(xcore.xr9c9_qb)={vdd}
.nodeset v(xcore.xr9c10_q)={vdd} v(xcore.xr9c10_qb)=0.3
.nodeset v(xcore.xr9c11_q)=0.3 v(xcore.xr9c11_qb)={vdd}
.nodeset v(xcore.xr9c12_q)={vdd} v(xcore.xr9c12_qb)=0.3
.nodeset v(xcore.xr9c13_q)=0.3 v(xcore.xr9c13_qb)={vdd}
.nodeset v(xcore.xr9c14_q)={vdd} v(xcore.xr9c14_qb)=0.3
.nodeset v(xcore.xr9c15_q)=0.3 v(xcore.xr9c15_qb)={vdd}
.nodeset v(xcore.xr10c0_q)=0.3 v(xcore.xr10c0_qb)={vdd}
.nodeset v(xcore.xr10c1_q)={vdd} v(xcore.xr10c1_qb)=0.3
.nodeset v(xcore.xr10c2_q)=0.3 v(xcore.xr10c2_qb)={vdd}
.nodeset v(xcore.xr10c3_q)={vdd} v(xcore.xr10c3_qb)=0.3
.nodeset v(xcore.xr10c4_q)=0.3 v(xcore.xr10c4_qb)={vdd}
.nodeset v(xcore.xr10c5_q)={vdd} v(xcore.xr10c5_qb)=0.3
.nodeset v(xcore.xr10c6_q)=0.3 v(xcore.xr10c6_qb)={vdd}
.nodeset v(xcore.xr10c7_q)={vdd} v(xcore.xr10c7_qb)=0.3
.nodeset v(xcore.xr10c8_q)=0.3 v(xcore.xr10c8_qb)={vdd}
.nodeset v(xcore.xr10c9_q)={vdd} v(xcore.xr10c9_qb)=0.3
.nodeset v(xcore.xr10c10_q)=0.3 v(xcore.xr10c10_qb)={vdd}
.nodeset v(xcore.xr10c11_q)={vdd} v(xcore.xr10c11_qb)=0.3
.nodeset v(xcore.xr10c12_q)=0.3 v(xcore.xr10c12_qb)={vdd}
.nodeset v(xcore.xr10c13_q)={vdd} v(xcore.xr10c13_qb)=0.3
.nodeset v(xcore.xr10c14_q)=0.3 v(xcore.xr10c14_qb)={vdd}
.nodeset v(xcore.xr10c15_q)={vdd} v(xcore.xr10c15_qb)=0.3
.nodeset v(xcore.xr11c0_q)={vdd} v(xcore.xr11c0_qb)=0.3
.nodeset v(xcore.xr11c1_q)=0.3 v(xcore.xr11c1_qb)={vdd}
.nodeset v(xcore.xr11c2_q)={vdd} v(xcore.xr11c2_qb)=0.3
.nodeset v(xcore.xr11c3_q)=0.3 v(xcore.xr11c3_qb)={vdd}
.nodeset v(xcore.xr11c4_q)={vdd} v(xcore.xr11c4_qb)=0.3
.nodeset v(xcore.xr11c5_q)=0.3 v(xcore.xr11c5_qb)={vdd}
.nodeset v(xcore.xr11c6_q)={vdd} v(xcore.xr11c6_qb)=0.3
.nodeset v(xcore.xr11c7_q)=0.3 v(xcore.xr11c7_qb)={vdd}
.nodeset v(xcore.xr11c8_q)={vdd} v(xcore.xr11c8_qb)=0.3
.nodeset v(xcore.xr11c9_q)=0.3 v(xcore.xr11c9_qb)={vdd}
.nodeset v(xcore.xr11c10_q)={vdd} v(xcore.xr11c10_qb)=0.3
.nodeset v(xcore.xr11c11_q)=0.3 v(xcore.xr11c11_qb)={vdd}
.nodeset v(xcore.xr11c12_q)={vdd} v(xcore.xr11c12_qb)=0.3
.nodeset v(xcore.xr11c13_q)=0.3 v(xcore.xr11c13_qb)={vdd}
.nodeset v(xcore.xr11c14_q)={vdd} v(xcore.xr11c14_qb)=0.3
.nodeset v(xcore.xr11c15_q)=0.3 v(xcore.xr11c15_qb)={vdd}
.nodeset v(xcore.xr12c0_q)=0.3 v(xcore.xr12c0_qb)={vdd}
.nodeset v(xcore.xr12c1_q)={vdd} v(xcore.xr12c1_qb)=0.3
.nodeset v(xcore.xr12c2_q)=0.3 v(xcore.xr12c2_qb)={vdd}
.nodeset v(xcore.xr12c3_q)={vdd} v(xcore.xr12c3_qb)=0.3
.nodeset v(xcore.xr12c4_q)=0.3 v(xcore.xr12c4_qb)={vdd}
.nodeset v(xcore.xr12c5_q)={vdd} v(xcore.xr12c5_qb)=0.3
.nodeset v(xcore.xr12c6_q)=0.3 v(xcore.xr12c6_qb)={vdd}
.nodeset v(xcore.xr12c7_q)={vdd} v(xcore.xr12c7_qb)=0.3
.nodeset v(xcore.xr12c8_q)=0.3 v(xcore.xr12c8_qb)={vdd}
.nodeset v(xcore.xr12c9_q)={vdd} v(xcore.xr12c9_qb)=0.3
.nodeset v(xcore.xr12c10_q)=0.3 v(xcore.xr12c10_qb)={vdd}
.nodeset v(xcore.xr12c11_q)={vdd} v(xcore.xr12c11_qb)=0.3
.nodeset v(xcore.xr12c12_q)=0.3 v(xcore.xr12c12_qb)={vdd}
.nodeset v(xcore.xr12c13_q)={vdd} v(xcore.xr12c13_qb)=0.3
.nodeset v(xcore.xr12c14_q)=0.3 v(xcore.xr12c14_qb)={vdd}
.nodeset v(xcore.xr12c15_q)={vdd} v(xcore.xr12c15_qb)=0.3
.nodeset v(xcore.xr13c0_q)={vdd} v(xcore.xr13c0_qb)=0.3
.nodeset v(xcore.xr13c1_q)=0.3 v(xcore.xr13c1_qb)={vdd}
.nodeset v(xcore.xr13c2_q)={vdd} v(xcore.xr13c2_qb)=0.3
.nodeset v(xcore.xr13c3_q)=0.3 v(xcore.xr13c3_qb)={vdd}
.nodeset v(xcore.xr13c4_q)={vdd} v(xcore.xr13c4_qb)=0.3
.nodeset v(xcore.xr13c5_q)=0.3 v(xcore.xr13c5_qb)={vdd}
.nodeset v(xcore.xr13c6_q)={vdd} v(xcore.xr13c6_qb)=0.3
.nodeset v(xcore.xr13c7_q)=0.3 v(xcore.xr13c7_qb)={vdd}
.nodeset v(xcore.xr13c8_q)={vdd} v(xcore.xr13c8_qb)=0.3
.nodeset v(xcore.xr13c9_q)=0.3 v(xcore.xr13c9_qb)={vdd}
.nodeset v(xcore.xr13c10_q)={vdd} v(xcore.xr13c10_qb)=0.3
.nodeset v(xcore.xr13c11_q)=0.3 v(xcore.xr13c11_qb)={vdd}
.nodeset v(xcore.xr13c12_q)={vdd} v(xcore.xr13c12_qb)=0.3
.nodeset v(xcore.xr13c13_q)=0.3 v(xcore.xr13c13_qb)={vdd}
.nodeset v(xcore.xr13c14_q)={vdd} v(xcore.xr13c14_qb)=0.3
.nodeset v(xcore.xr13c15_q)=0.3 v(xcore.xr13c15_qb)={vdd}
.nodeset v(xcore.xr14c0_q)=0.3 v(xcore.xr14c0_qb)={vdd}
.nodeset v(xcore.xr14c1_q)={vdd} v(xcore.xr14c1_qb)=0.3
.nodeset v(xcore.xr14c2_q)=0.3 v(xcore.xr14c2_qb)={vdd}
.nodeset v(xcore.xr14c3_q)={vdd} v(xcore.xr14c3_qb)=0.3
.nodeset v(xcore.xr14c4_q)=0.3 v(xcore.xr14c4_qb)={vdd}
.nodeset v(xcore.xr14c5_q)={vdd} v(xcore.xr14c5_qb)=0.3
.nodeset v(xcore.xr14c6_q)=0.3 v(xcore.xr14c6_qb)={vdd}
.nodeset v(xcore.xr14c7_q)={vdd} v(xcore.xr14c7_qb)=0.3
.nodeset v(xcore.xr14c8_q)=0.3 v(xcore.xr14c8_qb)={vdd}
.nodeset v(xcore.xr14c9_q)={vdd} v(xcore.xr14c9_qb)=0.3
.nodeset v(xcore.xr14c10_q)=0.3 v(xcore.xr14c10_qb)={vdd}
.nodeset v(xcore.xr14c11_q)={vdd} v(xcore.xr14c11_qb)=0.3
.nodeset v(xcore.xr14c12_q)=0.3 v(xcore.xr14c12_qb)={vdd}
.nodeset v(xcore.xr14c13_q)={vdd} v(xcore.xr14c13_qb)=0.3
.nodeset v(xcore.xr14c14_q)=0.3 v(xcore.xr14c14_qb)={vdd}
.nodeset v(xcore.xr14c15_q)={vdd} v(xcore.xr14c15_qb)=0.3
.nodeset v(xcore.xr15c0_q)={vdd} v(xcore.xr15c0_qb)=0.3
.nodeset v(xcore.xr15c1_q)=0.3 v(xcore.xr15c1_qb)={vdd}
.nodeset v(xcore.xr15c2_q)={vdd} v(xcore.xr15c2_qb)=0.3
.nodeset v(xcore.xr15c3_q)=0.3 v(xcore.xr15c3_qb)={vdd}
.nodeset v(xcore.xr15c4_q)={vdd} v(xcore.xr15c4_qb)=0.3
.nodeset v(xcore.xr15c5_q)=0.3 v(xcore.xr15c5_qb)={vdd}
.nodeset v(xcore.xr15c6_q)={vdd} v(xcore.xr15c6_qb)=0.3
.nodeset v(xcore.xr15c7_q)=0.3 v(xcore.xr15c7_qb)={vdd}
.nodeset v(xcore.xr15c8_q)={vdd} v(xcore.xr15c8_qb)=0.3
.nodeset v(xcore.xr15c9_q)=0.3 v(xcore.xr15c9_qb)={vdd}
.nodeset v(xcore.xr15c10_q)={vdd} v(xcore.xr15c10_qb)=0.3
.nodeset v(xcore.xr15c11_q)=0.3 v(xcore.xr15c11_qb)={vdd}
.nodeset v(xcore.xr15c12_q)={vdd} v(xcore.xr15c12_qb)=0.3
.nodeset v(xcore.xr15c13_q)=0.3 v(xcore.xr15c13_qb)={vdd}
.nodeset v(xcore.xr15c14_q)={vdd} v(xcore.xr15c14_qb)=0.3
.nodeset v(xcore.xr15c15_q)=0.3 v(xcore.xr15c15_qb)={vdd}

* probe source node follows the core's VSSC, a bench source, so no probe current reaches the clamp
efollow probe_vssc 0 xcore.vssc 0 1

* probe inputs at 0, at the hold sweep's start, at probe 0's trip point and at VDD, as point steps from 0 to 3
* one sweep visits all four, so only the first point starts cold, where the held nodesets triple the cost of an iteration
vpoint point 0 0
bsweep sweep 0 v = v(point) < 0.5 ? 0 : v(point) < 1.5 ? floor(v(xcore.vssc)/0.005)*0.005 : v(point) < 2.5 ? v(t0) : v(vdd)

.else

* probe source held at the core's VSSC read in the first phase
vhold probe_vssc 0 {held_vssc}
vsweep sweep 0 0

.endif

vlargest largest 0 {largest_offset}

* probe bitlines and wordline
vprobe_bit probe_bit 0 {vdd}
vprobe_wl probe_wl_s 0 0
rprobe_wl probe_wl_s probe_wl 10

* probe cells, each split into its two halves
rbt0 probe_bit bt0 10
rbc0 probe_bit bc0 10
xp0t sweep t0 bt0 probe_wl probe_vssc vdd vss bitcell_half
xp0c sweep c0 bc0 probe_wl probe_vssc vdd vss bitcell_half
rbt1 probe_bit bt1 10
rbc1 probe_bit bc1 10
xp1t sweep t1 bt1 probe_wl probe_vssc vdd vss bitcell_half
xp1c sweep c1 bc1 probe_wl probe_vssc vdd vss bitcell_half
rbt2 probe_bit bt2 10
rbc2 probe_bit bc2 10
xp2t sweep t2 bt2 probe_wl probe_vssc vdd vss bitcell_half
xp2c sweep c2 bc2 probe_wl probe_vssc vdd vss bitcell_half
rbt3 probe_bit bt3 10
rbc3 probe_bit bc3 10
xp3t sweep t3 bt3 probe_wl probe_vssc vdd vss bitcell_half
xp3c sweep c3 bc3 probe_wl probe_vssc vdd vss bitcell_half
rbt4 probe_bit bt4 10
rbc4 probe_bit bc4 10
xp4t sweep t4 bt4 probe_wl probe_vssc vdd vss bitcell_half
xp4c sweep c4 bc4 probe_wl probe_vssc vdd vss bitcell_half
rbt5 probe_bit bt5 10
rbc5 probe_bit bc5 10
xp5t sweep t5 bt5 probe_wl probe_vssc vdd vss bitcell_half
xp5c sweep c5 bc5 probe_wl probe_vssc vdd vss bitcell_half
rbt6 probe_bit bt6 10
rbc6 probe_bit bc6 10
xp6t sweep t6 bt6 probe_wl probe_vssc vdd vss bitcell_half
xp6c sweep c6 bc6 probe_wl probe_vssc vdd vss bitcell_half
rbt7 probe_bit bt7 10
rbc7 probe_bit bc7 10
xp7t sweep t7 bt7 probe_wl probe_vssc vdd vss bitcell_half
xp7c sweep c7 bc7 probe_wl probe_vssc vdd vss bitcell_half
rbt8 probe_bit bt8 10
rbc8 probe_bit bc8 10
xp8t sweep t8 bt8 probe_wl probe_vssc vdd vss bitcell_half
xp8c sweep c8 bc8 probe_wl probe_vssc vdd vss bitcell_half
rbt9 probe_bit bt9 10
rbc9 probe_bit bc9 10
xp9t sweep t9 bt9 probe_wl probe_vssc vdd vss bitcell_half
xp9c sweep c9 bc9 probe_wl probe_vssc vdd vss bitcell_half
rbt10 probe_bit bt10 10
rbc10 probe_bit bc10 10
xp10t sweep t10 bt10 probe_wl probe_vssc vdd vss bitcell_half
xp10c sweep c10 bc10 probe_wl probe_vssc vdd vss bitcell_half
rbt11 probe_bit bt11 10
rbc11 probe_bit bc11 10
xp11t sweep t11 bt11 probe_wl probe_vssc vdd vss bitcell_half
xp11c sweep c11 bc11 probe_wl probe_vssc vdd vss bitcell_half
rbt12 probe_bit bt12 10
rbc12 probe_bit bc12 10
xp12t sweep t12 bt12 probe_wl probe_vssc vdd vss bitcell_half
xp12c sweep c12 bc12 probe_wl probe_vssc vdd vss bitcell_half
rbt13 probe_bit bt13 10
rbc13 probe_bit bc13 10
xp13t sweep t13 bt13 probe_wl probe_vssc vdd vss bitcell_half
xp13c sweep c13 bc13 probe_wl probe_vssc vdd vss bitcell_half
rbt14 probe_bit bt14 10
rbc14 probe_bit bc14 10
xp14t sweep t14 bt14 probe_wl probe_vssc vdd vss bitcell_half
xp14c sweep c14 bc14 probe_wl probe_vssc vdd vss bitcell_half
rbt15 probe_bit bt15 10
rbc15 probe_bit bc15 10
xp15t sweep t15 bt15 probe_wl probe_vssc vdd vss bitcell_half
xp15c sweep c15 bc15 probe_wl probe_vssc vdd vss bitcell_half
rbt16 probe_bit bt16 10
rbc16 probe_bit bc16 10
xp16t sweep t16 bt16 probe_wl probe_vssc vdd vss bitcell_half
xp16c sweep c16 bc16 probe_wl probe_vssc vdd vss bitcell_half
rbt17 probe_bit bt17 10
rbc17 probe_bit bc17 10
xp17t sweep t17 bt17 probe_wl probe_vssc vdd vss bitcell_half
xp17c sweep c17 bc17 probe_wl probe_vssc vdd vss bitcell_half
rbt18 probe_bit bt18 10
rbc18 probe_bit bc18 10
xp18t sweep t18 bt18 probe_wl probe_vssc vdd vss bitcell_half
xp18c sweep c18 bc18 probe_wl probe_vssc vdd vss bitcell_half
rbt19 probe_bit bt19 10
rbc19 probe_bit bc19 10
xp19t sweep t19 bt19 probe_wl probe_vssc vdd vss bitcell_half
xp19c sweep c19 bc19 probe_wl probe_vssc vdd vss bitcell_half
rbt20 probe_bit bt20 10
rbc20 probe_bit bc20 10
xp20t sweep t20 bt20 probe_wl probe_vssc vdd vss bitcell_half
xp20c sweep c20 bc20 probe_wl probe_vssc vdd vss bitcell_half
rbt21 probe_bit bt21 10
rbc21 probe_bit bc21 10
xp21t sweep t21 bt21 probe_wl probe_vssc vdd vss bitcell_half
xp21c sweep c21 bc21 probe_wl probe_vssc vdd vss bitcell_half
rbt22 probe_bit bt22 10
rbc22 probe_bit bc22 10
xp22t sweep t22 bt22 probe_wl probe_vssc vdd vss bitcell_half
xp22c sweep c22 bc22 probe_wl probe_vssc vdd vss bitcell_half
rbt23 probe_bit bt23 10
rbc23 probe_bit bc23 10
xp23t sweep t23 bt23 probe_wl probe_vssc vdd vss bitcell_half
xp23c sweep c23 bc23 probe_wl probe_vssc vdd vss bitcell_half
rbt24 probe_bit bt24 10
rbc24 probe_bit bc24 10
xp24t sweep t24 bt24 probe_wl probe_vssc vdd vss bitcell_half
xp24c sweep c24 bc24 probe_wl probe_vssc vdd vss bitcell_half
rbt25 probe_bit bt25 10
rbc25 probe_bit bc25 10
xp25t sweep t25 bt25 probe_wl probe_vssc vdd vss bitcell_half
xp25c sweep c25 bc25 probe_wl probe_vssc vdd vss bitcell_half
rbt26 probe_bit bt26 10
rbc26 probe_bit bc26 10
xp26t sweep t26 bt26 probe_wl probe_vssc vdd vss bitcell_half
xp26c sweep c26 bc26 probe_wl probe_vssc vdd vss bitcell_half
rbt27 probe_bit bt27 10
rbc27 probe_bit bc27 10
xp27t sweep t27 bt27 probe_wl probe_vssc vdd vss bitcell_half
xp27c sweep c27 bc27 probe_wl probe_vssc vdd vss bitcell_half
rbt28 probe_bit bt28 10
rbc28 probe_bit bc28 10
xp28t sweep t28 bt28 probe_wl probe_vssc vdd vss bitcell_half
xp28c sweep c28 bc28 probe_wl probe_vssc vdd vss bitcell_half
rbt29 probe_bit bt29 10
rbc29 probe_bit bc29 10
xp29t sweep t29 bt29 probe_wl probe_vssc vdd vss bitcell_half
xp29c sweep c29 bc29 probe_wl probe_vssc vdd vss bitcell_half
rbt30 probe_bit bt30 10
rbc30 probe_bit bc30 10
xp30t sweep t30 bt30 probe_wl probe_vssc vdd vss bitcell_half
xp30c sweep c30 bc30 probe_wl probe_vssc vdd vss bitcell_half
rbt31 probe_bit bt31 10
rbc31 probe_bit bc31 10
xp31t sweep t31 bt31 probe_wl probe_vssc vdd vss bitcell_half
xp31c sweep c31 bc31 probe_wl probe_vssc vdd vss bitcell_half

.option klu
.control
save xcore.vssc vdd sweep
save t0 c0 t1 c1 t2 c2 t3 c3 t4 c4 t5 c5 t6 c6 t7 c7
save t8 c8 t9 c9 t10 c10 t11 c11 t12 c12 t13 c13 t14 c14 t15 c15
save t16 c16 t17 c17 t18 c18 t19 c19 t20 c20 t21 c21 t22 c22 t23 c23
save t24 c24 t25 c25 t26 c26 t27 c27 t28 c28 t29 c29 t30 c30 t31 c31
save xcore.xr0c0_q xcore.xr0c0_qb xcore.xr0c1_q xcore.xr0c1_qb xcore.xr0c2_q xcore.xr0c2_qb xcore.xr0c3_q xcore.xr0c3_qb xcore.xr0c4_q xcore.xr0c4_qb xcore.xr0c5_q xcore.xr0c5_qb xcore.xr0c6_q xcore.xr0c6_qb xcore.xr0c7_q xcore.xr0c7_qb xcore.xr0c8_q xcore.xr0c8_qb xcore.xr0c9_q xcore.xr0c9_qb xcore.xr0c10_q xcore.xr0c10_qb xcore.xr0c11_q xcore.xr0c11_qb xcore.xr0c12_q xcore.xr0c12_qb xcore.xr0c13_q xcore.xr0c13_qb xcore.xr0c14_q xcore.xr0c14_qb xcore.xr0c15_q xcore.xr0c15_qb
save xcore.xr1c0_q xcore.xr1c0_qb xcore.xr1c1_q xcore.xr1c1_qb xcore.xr1c2_q xcore.xr1c2_qb xcore.xr1c3_q xcore.xr1c3_qb xcore.xr1c4_q xcore.xr1c4_qb xcore.xr1c5_q xcore.xr1c5_qb xcore.xr1c6_q xcore.xr1c6_qb xcore.xr1c7_q xcore.xr1c7_qb xcore.xr1c8_q xcore.xr1c8_qb xcore.xr1c9_q xcore.xr1c9_qb xcore.xr1c10_q xcore.xr1c10_qb xcore.xr1c11_q xcore.xr1c11_qb xcore.xr1c12_q xcore.xr1c12_qb xcore.xr1c13_q xcore.xr1c13_qb xcore.xr1c14_q xcore.xr1c14_qb xcore.xr1c15_q xcore.xr1c15_qb
save xcore.xr2c0_q xcore.xr2c0_qb xcore.xr2c1_q xcore.xr2c1_qb xcore.xr2c2_q xcore.xr2c2_qb xcore.xr2c3_q xcore.xr2c3_qb xcore.xr2c4_q xcore.xr2c4_qb xcore.xr2c5_q xcore.xr2c5_qb xcore.xr2c6_q xcore.xr2c6_qb xcore.xr2c7_q xcore.xr2c7_qb xcore.xr2c8_q xcore.xr2c8_qb xcore.xr2c9_q xcore.xr2c9_qb xcore.xr2c10_q xcore.xr2c10_qb xcore.xr2c11_q xcore.xr2c11_qb xcore.xr2c12_q xcore.xr2c12_qb xcore.xr2c13_q xcore.xr2c13_qb xcore.xr2c14_q xcore.xr2c14_qb xcore.xr2c15_q xcore.xr2c15_qb
save xcore.xr3c0_q xcore.xr3c0_qb xcore.xr3c1_q xcore.xr3c1_qb xcore.xr3c2_q xcore.xr3c2_qb xcore.xr3c3_q xcore.xr3c3_qb xcore.xr3c4_q xcore.xr3c4_qb xcore.xr3c5_q xcore.xr3c5_qb xcore.xr3c6_q xcore.xr3c6_qb xcore.xr3c7_q xcore.xr3c7_qb xcore.xr3c8_q xcore.xr3c8_qb xcore.xr3c9_q xcore.xr3c9_qb xcore.xr3c10_q xcore.xr3c10_qb xcore.xr3c11_q xcore.xr3c11_qb xcore.xr3c12_q xcore.xr3c12_qb xcore.xr3c13_q xcore.xr3c13_qb xcore.xr3c14_q xcore.xr3c14_qb xcore.xr3c15_q xcore.xr3c15_qb
save xcore.xr4c0_q xcore.xr4c0_qb xcore.xr4c1_q xcore.xr4c1_qb xcore.xr4c2_q xcore.xr4c2_qb xcore.xr4c3_q xcore.xr4c3_qb xcore.xr4c4_q xcore.xr4c4_qb xcore.xr4c5_q xcore.xr4c5_qb xcore.xr4c6_q xcore.xr4c6_qb xcore.xr4c7_q xcore.xr4c7_qb xcore.xr4c8_q xcore.xr4c8_qb xcore.xr4c9_q xcore.xr4c9_qb xcore.xr4c10_q xcore.xr4c10_qb xcore.xr4c11_q xcore.xr4c11_qb xcore.xr4c12_q xcore.xr4c12_qb xcore.xr4c13_q xcore.xr4c13_qb xcore.xr4c14_q xcore.xr4c14_qb xcore.xr4c15_q xcore.xr4c15_qb
save xcore.xr5c0_q xcore.xr5c0_qb xcore.xr5c1_q xcore.xr5c1_qb xcore.xr5c2_q xcore.xr5c2_qb xcore.xr5c3_q xcore.xr5c3_qb xcore.xr5c4_q xcore.xr5c4_qb xcore.xr5c5_q xcore.xr5c5_qb xcore.xr5c6_q xcore.xr5c6_qb xcore.xr5c7_q xcore.xr5c7_qb xcore.xr5c8_q xcore.xr5c8_qb xcore.xr5c9_q xcore.xr5c9_qb xcore.xr5c10_q xcore.xr5c10_qb xcore.xr5c11_q xcore.xr5c11_qb xcore.xr5c12_q xcore.xr5c12_qb xcore.xr5c13_q xcore.xr5c13_qb xcore.xr5c14_q xcore.xr5c14_qb xcore.xr5c15_q xcore.xr5c15_qb
save xcore.xr6c0_q xcore.xr6c0_qb xcore.xr6c1_q xcore.xr6c1_qb xcore.xr6c2_q xcore.xr6c2_qb xcore.xr6c3_q xcore.xr6c3_qb xcore.xr6c4_q xcore.xr6c4_qb xcore.xr6c5_q xcore.xr6c5_qb xcore.xr6c6_q xcore.xr6c6_qb xcore.xr6c7_q xcore.xr6c7_qb xcore.xr6c8_q xcore.xr6c8_qb xcore.xr6c9_q xcore.xr6c9_qb xcore.xr6c10_q xcore.xr6c10_qb xcore.xr6c11_q xcore.xr6c11_qb xcore.xr6c12_q xcore.xr6c12_qb xcore.xr6c13_q xcore.xr6c13_qb xcore.xr6c14_q xcore.xr6c14_qb xcore.xr6c15_q xcore.xr6c15_qb
save xcore.xr7c0_q xcore.xr7c0_qb xcore.xr7c1_q xcore.xr7c1_qb xcore.xr7c2_q xcore.xr7c2_qb xcore.xr7c3_q xcore.xr7c3_qb xcore.xr7c4_q xcore.xr7c4_qb xcore.xr7c5_q xcore.xr7c5_qb xcore.xr7c6_q xcore.xr7c6_qb xcore.xr7c7_q xcore.xr7c7_qb xcore.xr7c8_q xcore.xr7c8_qb xcore.xr7c9_q xcore.xr7c9_qb xcore.xr7c10_q xcore.xr7c10_qb xcore.xr7c11_q xcore.xr7c11_qb xcore.xr7c12_q xcore.xr7c12_qb xcore.xr7c13_q xcore.xr7c13_qb xcore.xr7c14_q xcore.xr7c14_qb xcore.xr7c15_q xcore.xr7c15_qb
save xcore.xr8c0_q xcore.xr8c0_qb xcore.xr8c1_q xcore.xr8c1_qb xcore.xr8c2_q xcore.xr8c2_qb xcore.xr8c3_q xcore.xr8c3_qb xcore.xr8c4_q xcore.xr8c4_qb xcore.xr8c5_q xcore.xr8c5_qb xcore.xr8c6_q xcore.xr8c6_qb xcore.xr8c7_q xcore.xr8c7_qb xcore.xr8c8_q xcore.xr8c8_qb xcore.xr8c9_q xcore.xr8c9_qb xcore.xr8c10_q xcore.xr8c10_qb xcore.xr8c11_q xcore.xr8c11_qb xcore.xr8c12_q xcore.xr8c12_qb xcore.xr8c13_q xcore.xr8c13_qb xcore.xr8c14_q xcore.xr8c14_qb xcore.xr8c15_q xcore.xr8c15_qb
save xcore.xr9c0_q xcore.xr9c0_qb xcore.xr9c1_q xcore.xr9c1_qb xcore.xr9c2_q xcore.xr9c2_qb xcore.xr9c3_q xcore.xr9c3_qb xcore.xr9c4_q xcore.xr9c4_qb xcore.xr9c5_q xcore.xr9c5_qb xcore.xr9c6_q xcore.xr9c6_qb xcore.xr9c7_q xcore.xr9c7_qb xcore.xr9c8_q xcore.xr9c8_qb xcore.xr9c9_q xcore.xr9c9_qb xcore.xr9c10_q xcore.xr9c10_qb xcore.xr9c11_q xcore.xr9c11_qb xcore.xr9c12_q xcore.xr9c12_qb xcore.xr9c13_q xcore.xr9c13_qb xcore.xr9c14_q xcore.xr9c14_qb xcore.xr9c15_q xcore.xr9c15_qb
save xcore.xr10c0_q xcore.xr10c0_qb xcore.xr10c1_q xcore.xr10c1_qb xcore.xr10c2_q xcore.xr10c2_qb xcore.xr10c3_q xcore.xr10c3_qb xcore.xr10c4_q xcore.xr10c4_qb xcore.xr10c5_q xcore.xr10c5_qb xcore.xr10c6_q xcore.xr10c6_qb xcore.xr10c7_q xcore.xr10c7_qb xcore.xr10c8_q xcore.xr10c8_qb xcore.xr10c9_q xcore.xr10c9_qb xcore.xr10c10_q xcore.xr10c10_qb xcore.xr10c11_q xcore.xr10c11_qb xcore.xr10c12_q xcore.xr10c12_qb xcore.xr10c13_q xcore.xr10c13_qb xcore.xr10c14_q xcore.xr10c14_qb xcore.xr10c15_q xcore.xr10c15_qb
save xcore.xr11c0_q xcore.xr11c0_qb xcore.xr11c1_q xcore.xr11c1_qb xcore.xr11c2_q xcore.xr11c2_qb xcore.xr11c3_q xcore.xr11c3_qb xcore.xr11c4_q xcore.xr11c4_qb xcore.xr11c5_q xcore.xr11c5_qb xcore.xr11c6_q xcore.xr11c6_qb xcore.xr11c7_q xcore.xr11c7_qb xcore.xr11c8_q xcore.xr11c8_qb xcore.xr11c9_q xcore.xr11c9_qb xcore.xr11c10_q xcore.xr11c10_qb xcore.xr11c11_q xcore.xr11c11_qb xcore.xr11c12_q xcore.xr11c12_qb xcore.xr11c13_q xcore.xr11c13_qb xcore.xr11c14_q xcore.xr11c14_qb xcore.xr11c15_q xcore.xr11c15_qb
save xcore.xr12c0_q xcore.xr12c0_qb xcore.xr12c1_q xcore.xr12c1_qb xcore.xr12c2_q xcore.xr12c2_qb xcore.xr12c3_q xcore.xr12c3_qb xcore.xr12c4_q xcore.xr12c4_qb xcore.xr12c5_q xcore.xr12c5_qb xcore.xr12c6_q xcore.xr12c6_qb xcore.xr12c7_q xcore.xr12c7_qb xcore.xr12c8_q xcore.xr12c8_qb xcore.xr12c9_q xcore.xr12c9_qb xcore.xr12c10_q xcore.xr12c10_qb xcore.xr12c11_q xcore.xr12c11_qb xcore.xr12c12_q xcore.xr12c12_qb xcore.xr12c13_q xcore.xr12c13_qb xcore.xr12c14_q xcore.xr12c14_qb xcore.xr12c15_q xcore.xr12c15_qb
save xcore.xr13c0_q xcore.xr13c0_qb xcore.xr13c1_q xcore.xr13c1_qb xcore.xr13c2_q xcore.xr13c2_qb xcore.xr13c3_q xcore.xr13c3_qb xcore.xr13c4_q xcore.xr13c4_qb xcore.xr13c5_q xcore.xr13c5_qb xcore.xr13c6_q xcore.xr13c6_qb xcore.xr13c7_q xcore.xr13c7_qb xcore.xr13c8_q xcore.xr13c8_qb xcore.xr13c9_q xcore.xr13c9_qb xcore.xr13c10_q xcore.xr13c10_qb xcore.xr13c11_q xcore.xr13c11_qb xcore.xr13c12_q xcore.xr13c12_qb xcore.xr13c13_q xcore.xr13c13_qb xcore.xr13c14_q xcore.xr13c14_qb xcore.xr13c15_q xcore.xr13c15_qb
save xcore.xr14c0_q xcore.xr14c0_qb xcore.xr14c1_q xcore.xr14c1_qb xcore.xr14c2_q xcore.xr14c2_qb xcore.xr14c3_q xcore.xr14c3_qb xcore.xr14c4_q xcore.xr14c4_qb xcore.xr14c5_q xcore.xr14c5_qb xcore.xr14c6_q xcore.xr14c6_qb xcore.xr14c7_q xcore.xr14c7_qb xcore.xr14c8_q xcore.xr14c8_qb xcore.xr14c9_q xcore.xr14c9_qb xcore.xr14c10_q xcore.xr14c10_qb xcore.xr14c11_q xcore.xr14c11_qb xcore.xr14c12_q xcore.xr14c12_qb xcore.xr14c13_q xcore.xr14c13_qb xcore.xr14c14_q xcore.xr14c14_qb xcore.xr14c15_q xcore.xr14c15_qb
save xcore.xr15c0_q xcore.xr15c0_qb xcore.xr15c1_q xcore.xr15c1_qb xcore.xr15c2_q xcore.xr15c2_qb xcore.xr15c3_q xcore.xr15c3_qb xcore.xr15c4_q xcore.xr15c4_qb xcore.xr15c5_q xcore.xr15c5_qb xcore.xr15c6_q xcore.xr15c6_qb xcore.xr15c7_q xcore.xr15c7_qb xcore.xr15c8_q xcore.xr15c8_qb xcore.xr15c9_q xcore.xr15c9_qb xcore.xr15c10_q xcore.xr15c10_qb xcore.xr15c11_q xcore.xr15c11_qb xcore.xr15c12_q xcore.xr15c12_qb xcore.xr15c13_q xcore.xr15c13_qb xcore.xr15c14_q xcore.xr15c14_qb xcore.xr15c15_q xcore.xr15c15_qb

* sleep operating point, checked at all four points
dc vpoint 0 3 1
let held = 0
let held = held + (v(xcore.xr0c0_qb) gt v(xcore.xr0c0_q)+0.3) + (v(xcore.xr0c1_q) gt v(xcore.xr0c1_qb)+0.3) + (v(xcore.xr0c2_qb) gt v(xcore.xr0c2_q)+0.3) + (v(xcore.xr0c3_q) gt v(xcore.xr0c3_qb)+0.3) + (v(xcore.xr0c4_qb) gt v(xcore.xr0c4_q)+0.3) + (v(xcore.xr0c5_q) gt v(xcore.xr0c5_qb)+0.3) + (v(xcore.xr0c6_qb) gt v(xcore.xr0c6_q)+0.3) + (v(xcore.xr0c7_q) gt v(xcore.xr0c7_qb)+0.3) + (v(xcore.xr0c8_qb) gt v(xcore.xr0c8_q)+0.3) + (v(xcore.xr0c9_q) gt v(xcore.xr0c9_qb)+0.3) + (v(xcore.xr0c10_qb) gt v(xcore.xr0c10_q)+0.3) + (v(xcore.xr0c11_q) gt v(xcore.xr0c11_qb)+0.3) + (v(xcore.xr0c12_qb) gt v(xcore.xr0c12_q)+0.3) + (v(xcore.xr0c13_q) gt v(xcore.xr0c13_qb)+0.3) + (v(xcore.xr0c14_qb) gt v(xcore.xr0c14_q)+0.3) + (v(xcore.xr0c15_q) gt v(xcore.xr0c15_qb)+0.3)
let held = held + (v(xcore.xr1c0_q) gt v(xcore.xr1c0_qb)+0.3) + (v(xcore.xr1c1_qb) gt v(xcore.xr1c1_q)+0.3) + (v(xcore.xr1c2_q) gt v(xcore.xr1c2_qb)+0.3) + (v(xcore.xr1c3_qb) gt v(xcore.xr1c3_q)+0.3) + (v(xcore.xr1c4_q) gt v(xcore.xr1c4_qb)+0.3) + (v(xcore.xr1c5_qb) gt v(xcore.xr1c5_q)+0.3) + (v(xcore.xr1c6_q) gt v(xcore.xr1c6_qb)+0.3) + (v(xcore.xr1c7_qb) gt v(xcore.xr1c7_q)+0.3) + (v(xcore.xr1c8_q) gt v(xcore.xr1c8_qb)+0.3) + (v(xcore.xr1c9_qb) gt v(xcore.xr1c9_q)+0.3) + (v(xcore.xr1c10_q) gt v(xcore.xr1c10_qb)+0.3) + (v(xcore.xr1c11_qb) gt v(xcore.xr1c11_q)+0.3) + (v(xcore.xr1c12_q) gt v(xcore.xr1c12_qb)+0.3) + (v(xcore.xr1c13_qb) gt v(xcore.xr1c13_q)+0.3) + (v(xcore.xr1c14_q) gt v(xcore.xr1c14_qb)+0.3) + (v(xcore.xr1c15_qb) gt v(xcore.xr1c15_q)+0.3)
let held = held + (v(xcore.xr2c0_qb) gt v(xcore.xr2c0_q)+0.3) + (v(xcore.xr2c1_q) gt v(xcore.xr2c1_qb)+0.3) + (v(xcore.xr2c2_qb) gt v(xcore.xr2c2_q)+0.3) + (v(xcore.xr2c3_q) gt v(xcore.xr2c3_qb)+0.3) + (v(xcore.xr2c4_qb) gt v(xcore.xr2c4_q)+0.3) + (v(xcore.xr2c5_q) gt v(xcore.xr2c5_qb)+0.3) + (v(xcore.xr2c6_qb) gt v(xcore.xr2c6_q)+0.3) + (v(xcore.xr2c7_q) gt v(xcore.xr2c7_qb)+0.3) + (v(xcore.xr2c8_qb) gt v(xcore.xr2c8_q)+0.3) + (v(xcore.xr2c9_q) gt v(xcore.xr2c9_qb)+0.3) + (v(xcore.xr2c10_qb) gt v(xcore.xr2c10_q)+0.3) + (v(xcore.xr2c11_q) gt v(xcore.xr2c11_qb)+0.3) + (v(xcore.xr2c12_qb) gt v(xcore.xr2c12_q)+0.3) + (v(xcore.xr2c13_q) gt v(xcore.xr2c13_qb)+0.3) + (v(xcore.xr2c14_qb) gt v(xcore.xr2c14_q)+0.3) + (v(xcore.xr2c15_q) gt v(xcore.xr2c15_qb)+0.3)
let held = held + (v(xcore.xr3c0_q) gt v(xcore.xr3c0_qb)+0.3) + (v(xcore.xr3c1_qb) gt v(xcore.xr3c1_q)+0.3) + (v(xcore.xr3c2_q) gt v(xcore.xr3c2_qb)+0.3) + (v(xcore.xr3c3_qb) gt v(xcore.xr3c3_q)+0.3) + (v(xcore.xr3c4_q) gt v(xcore.xr3c4_qb)+0.3) + (v(xcore.xr3c5_qb) gt v(xcore.xr3c5_q)+0.3) + (v(xcore.xr3c6_q) gt v(xcore.xr3c6_qb)+0.3) + (v(xcore.xr3c7_qb) gt v(xcore.xr3c7_q)+0.3) + (v(xcore.xr3c8_q) gt v(xcore.xr3c8_qb)+0.3) + (v(xcore.xr3c9_qb) gt v(xcore.xr3c9_q)+0.3) + (v(xcore.xr3c10_q) gt v(xcore.xr3c10_qb)+0.3) + (v(xcore.xr3c11_qb) gt v(xcore.xr3c11_q)+0.3) + (v(xcore.xr3c12_q) gt v(xcore.xr3c12_qb)+0.3) + (v(xcore.xr3c13_qb) gt v(xcore.xr3c13_q)+0.3) + (v(xcore.xr3c14_q) gt v(xcore.xr3c14_qb)+0.3) + (v(xcore.xr3c15_qb) gt v(xcore.xr3c15_q)+0.3)
let held = held + (v(xcore.xr4c0_qb) gt v(xcore.xr4c0_q)+0.3) + (v(xcore.xr4c1_q) gt v(xcore.xr4c1_qb)+0.3) + (v(xcore.xr4c2_qb) gt v(xcore.xr4c2_q)+0.3) + (v(xcore.xr4c3_q) gt v(xcore.xr4c3_qb)+0.3) + (v(xcore.xr4c4_qb) gt v(xcore.xr4c4_q)+0.3) + (v(xcore.xr4c5_q) gt v(xcore.xr4c5_qb)+0.3) + (v(xcore.xr4c6_qb) gt v(xcore.xr4c6_q)+0.3) + (v(xcore.xr4c7_q) gt v(xcore.xr4c7_qb)+0.3) + (v(xcore.xr4c8_qb) gt v(xcore.xr4c8_q)+0.3) + (v(xcore.xr4c9_q) gt v(xcore.xr4c9_qb)+0.3) + (v(xcore.xr4c10_qb) gt v(xcore.xr4c10_q)+0.3) + (v(xcore.xr4c11_q) gt v(xcore.xr4c11_qb)+0.3) + (v(xcore.xr4c12_qb) gt v(xcore.xr4c12_q)+0.3) + (v(xcore.xr4c13_q) gt v(xcore.xr4c13_qb)+0.3) + (v(xcore.xr4c14_qb) gt v(xcore.xr4c14_q)+0.3) + (v(xcore.xr4c15_q) gt v(xcore.xr4c15_qb)+0.3)
let held = held + (v(xcore.xr5c0_q) gt v(xcore.xr5c0_qb)+0.3) + (v(xcore.xr5c1_qb) gt v(xcore.xr5c1_q)+0.3) + (v(xcore.xr5c2_q) gt v(xcore.xr5c2_qb)+0.3) + (v(xcore.xr5c3_qb) gt v(xcore.xr5c3_q)+0.3) + (v(xcore.xr5c4_q) gt v(xcore.xr5c4_qb)+0.3) + (v(xcore.xr5c5_qb) gt v(xcore.xr5c5_q)+0.3) + (v(xcore.xr5c6_q) gt v(xcore.xr5c6_qb)+0.3) + (v(xcore.xr5c7_qb) gt v(xcore.xr5c7_q)+0.3) + (v(xcore.xr5c8_q) gt v(xcore.xr5c8_qb)+0.3) + (v(xcore.xr5c9_qb) gt v(xcore.xr5c9_q)+0.3) + (v(xcore.xr5c10_q) gt v(xcore.xr5c10_qb)+0.3) + (v(xcore.xr5c11_qb) gt v(xcore.xr5c11_q)+0.3) + (v(xcore.xr5c12_q) gt v(xcore.xr5c12_qb)+0.3) + (v(xcore.xr5c13_qb) gt v(xcore.xr5c13_q)+0.3) + (v(xcore.xr5c14_q) gt v(xcore.xr5c14_qb)+0.3) + (v(xcore.xr5c15_qb) gt v(xcore.xr5c15_q)+0.3)
let held = held + (v(xcore.xr6c0_qb) gt v(xcore.xr6c0_q)+0.3) + (v(xcore.xr6c1_q) gt v(xcore.xr6c1_qb)+0.3) + (v(xcore.xr6c2_qb) gt v(xcore.xr6c2_q)+0.3) + (v(xcore.xr6c3_q) gt v(xcore.xr6c3_qb)+0.3) + (v(xcore.xr6c4_qb) gt v(xcore.xr6c4_q)+0.3) + (v(xcore.xr6c5_q) gt v(xcore.xr6c5_qb)+0.3) + (v(xcore.xr6c6_qb) gt v(xcore.xr6c6_q)+0.3) + (v(xcore.xr6c7_q) gt v(xcore.xr6c7_qb)+0.3) + (v(xcore.xr6c8_qb) gt v(xcore.xr6c8_q)+0.3) + (v(xcore.xr6c9_q) gt v(xcore.xr6c9_qb)+0.3) + (v(xcore.xr6c10_qb) gt v(xcore.xr6c10_q)+0.3) + (v(xcore.xr6c11_q) gt v(xcore.xr6c11_qb)+0.3) + (v(xcore.xr6c12_qb) gt v(xcore.xr6c12_q)+0.3) + (v(xcore.xr6c13_q) gt v(xcore.xr6c13_qb)+0.3) + (v(xcore.xr6c14_qb) gt v(xcore.xr6c14_q)+0.3) + (v(xcore.xr6c15_q) gt v(xcore.xr6c15_qb)+0.3)
let held = held + (v(xcore.xr7c0_q) gt v(xcore.xr7c0_qb)+0.3) + (v(xcore.xr7c1_qb) gt v(xcore.xr7c1_q)+0.3) + (v(xcore.xr7c2_q) gt v(xcore.xr7c2_qb)+0.3) + (v(xcore.xr7c3_qb) gt v(xcore.xr7c3_q)+0.3) + (v(xcore.xr7c4_q) gt v(xcore.xr7c4_qb)+0.3) + (v(xcore.xr7c5_qb) gt v(xcore.xr7c5_q)+0.3) + (v(xcore.xr7c6_q) gt v(xcore.xr7c6_qb)+0.3) + (v(xcore.xr7c7_qb) gt v(xcore.xr7c7_q)+0.3) + (v(xcore.xr7c8_q) gt v(xcore.xr7c8_qb)+0.3) + (v(xcore.xr7c9_qb) gt v(xcore.xr7c9_q)+0.3) + (v(xcore.xr7c10_q) gt v(xcore.xr7c10_qb)+0.3) + (v(xcore.xr7c11_qb) gt v(xcore.xr7c11_q)+0.3) + (v(xcore.xr7c12_q) gt v(xcore.xr7c12_qb)+0.3) + (v(xcore.xr7c13_qb) gt v(xcore.xr7c13_q)+0.3) + (v(xcore.xr7c14_q) gt v(xcore.xr7c14_qb)+0.3) + (v(xcore.xr7c15_qb) gt v(xcore.xr7c15_q)+0.3)
let held = held + (v(xcore.xr8c0_qb) gt v(xcore.xr8c0_q)+0.3) + (v(xcore.xr8c1_q) gt v(xcore.xr8c1_qb)+0.3) + (v(xcore.xr8c2_qb) gt v(xcore.xr8c2_q)+0.3) + (v(xcore.xr8c3_q) gt v(xcore.xr8c3_qb)+0.3) + (v(xcore.xr8c4_qb) gt v(xcore.xr8c4_q)+0.3) + (v(xcore.xr8c5_q) gt v(xcore.xr8c5_qb)+0.3) + (v(xcore.xr8c6_qb) gt v(xcore.xr8c6_q)+0.3) + (v(xcore.xr8c7_q) gt v(xcore.xr8c7_qb)+0.3) + (v(xcore.xr8c8_qb) gt v(xcore.xr8c8_q)+0.3) + (v(xcore.xr8c9_q) gt v(xcore.xr8c9_qb)+0.3) + (v(xcore.xr8c10_qb) gt v(xcore.xr8c10_q)+0.3) + (v(xcore.xr8c11_q) gt v(xcore.xr8c11_qb)+0.3) + (v(xcore.xr8c12_qb) gt v(xcore.xr8c12_q)+0.3) + (v(xcore.xr8c13_q) gt v(xcore.xr8c13_qb)+0.3) + (v(xcore.xr8c14_qb) gt v(xcore.xr8c14_q)+0.3) + (v(xcore.xr8c15_q) gt v(xcore.xr8c15_qb)+0.3)
let held = held + (v(xcore.xr9c0_q) gt v(xcore.xr9c0_qb)+0.3) + (v(xcore.xr9c1_qb) gt v(xcore.xr9c1_q)+0.3) + (v(xcore.xr9c2_q) gt v(xcore.xr9c2_qb)+0.3) + (v(xcore.xr9c3_qb) gt v(xcore.xr9c3_q)+0.3) + (v(xcore.xr9c4_q) gt v(xcore.xr9c4_qb)+0.3) + (v(xcore.xr9c5_qb) gt v(xcore.xr9c5_q)+0.3) + (v(xcore.xr9c6_q) gt v(xcore.xr9c6_qb)+0.3) + (v(xcore.xr9c7_qb) gt v(xcore.xr9c7_q)+0.3) + (v(xcore.xr9c8_q) gt v(xcore.xr9c8_qb)+0.3) + (v(xcore.xr9c9_qb) gt v(xcore.xr9c9_q)+0.3) + (v(xcore.xr9c10_q) gt v(xcore.xr9c10_qb)+0.3) + (v(xcore.xr9c11_qb) gt v(xcore.xr9c11_q)+0.3) + (v(xcore.xr9c12_q) gt v(xcore.xr9c12_qb)+0.3) + (v(xcore.xr9c13_qb) gt v(xcore.xr9c13_q)+0.3) + (v(xcore.xr9c14_q) gt v(xcore.xr9c14_qb)+0.3) + (v(xcore.xr9c15_qb) gt v(xcore.xr9c15_q)+0.3)
let held = held + (v(xcore.xr10c0_qb) gt v(xcore.xr10c0_q)+0.3) + (v(xcore.xr10c1_q) gt v(xcore.xr10c1_qb)+0.3) + (v(xcore.xr10c2_qb) gt v(xcore.xr10c2_q)+0.3) + (v(xcore.xr10c3_q) gt v(xcore.xr10c3_qb)+0.3) + (v(xcore.xr10c4_qb) gt v(xcore.xr10c4_q)+0.3) + (v(xcore.xr10c5_q) gt v(xcore.xr10c5_qb)+0.3) + (v(xcore.xr10c6_qb) gt v(xcore.xr10c6_q)+0.3) + (v(xcore.xr10c7_q) gt v(xcore.xr10c7_qb)+0.3) + (v(xcore.xr10c8_qb) gt v(xcore.xr10c8_q)+0.3) + (v(xcore.xr10c9_q) gt v(xcore.xr10c9_qb)+0.3) + (v(xcore.xr10c10_qb) gt v(xcore.xr10c10_q)+0.3) + (v(xcore.xr10c11_q) gt v(xcore.xr10c11_qb)+0.3) + (v(xcore.xr10c12_qb) gt v(xcore.xr10c12_q)+0.3) + (v(xcore.xr10c13_q) gt v(xcore.xr10c13_qb)+0.3) + (v(xcore.xr10c14_qb) gt v(xcore.xr10c14_q)+0.3) + (v(xcore.xr10c15_q) gt v(xcore.xr10c15_qb)+0.3)
let held = held + (v(xcore.xr11c0_q) gt v(xcore.xr11c0_qb)+0.3) + (v(xcore.xr11c1_qb) gt v(xcore.xr11c1_q)+0.3) + (v(xcore.xr11c2_q) gt v(xcore.xr11c2_qb)+0.3) + (v(xcore.xr11c3_qb) gt v(xcore.xr11c3_q)+0.3) + (v(xcore.xr11c4_q) gt v(xcore.xr11c4_qb)+0.3) + (v(xcore.xr11c5_qb) gt v(xcore.xr11c5_q)+0.3) + (v(xcore.xr11c6_q) gt v(xcore.xr11c6_qb)+0.3) + (v(xcore.xr11c7_qb) gt v(xcore.xr11c7_q)+0.3) + (v(xcore.xr11c8_q) gt v(xcore.xr11c8_qb)+0.3) + (v(xcore.xr11c9_qb) gt v(xcore.xr11c9_q)+0.3) + (v(xcore.xr11c10_q) gt v(xcore.xr11c10_qb)+0.3) + (v(xcore.xr11c11_qb) gt v(xcore.xr11c11_q)+0.3) + (v(xcore.xr11c12_q) gt v(xcore.xr11c12_qb)+0.3) + (v(xcore.xr11c13_qb) gt v(xcore.xr11c13_q)+0.3) + (v(xcore.xr11c14_q) gt v(xcore.xr11c14_qb)+0.3) + (v(xcore.xr11c15_qb) gt v(xcore.xr11c15_q)+0.3)
let held = held + (v(xcore.xr12c0_qb) gt v(xcore.xr12c0_q)+0.3) + (v(xcore.xr12c1_q) gt v(xcore.xr12c1_qb)+0.3) + (v(xcore.xr12c2_qb) gt v(xcore.xr12c2_q)+0.3) + (v(xcore.xr12c3_q) gt v(xcore.xr12c3_qb)+0.3) + (v(xcore.xr12c4_qb) gt v(xcore.xr12c4_q)+0.3) + (v(xcore.xr12c5_q) gt v(xcore.xr12c5_qb)+0.3) + (v(xcore.xr12c6_qb) gt v(xcore.xr12c6_q)+0.3) + (v(xcore.xr12c7_q) gt v(xcore.xr12c7_qb)+0.3) + (v(xcore.xr12c8_qb) gt v(xcore.xr12c8_q)+0.3) + (v(xcore.xr12c9_q) gt v(xcore.xr12c9_qb)+0.3) + (v(xcore.xr12c10_qb) gt v(xcore.xr12c10_q)+0.3) + (v(xcore.xr12c11_q) gt v(xcore.xr12c11_qb)+0.3) + (v(xcore.xr12c12_qb) gt v(xcore.xr12c12_q)+0.3) + (v(xcore.xr12c13_q) gt v(xcore.xr12c13_qb)+0.3) + (v(xcore.xr12c14_qb) gt v(xcore.xr12c14_q)+0.3) + (v(xcore.xr12c15_q) gt v(xcore.xr12c15_qb)+0.3)
let held = held + (v(xcore.xr13c0_q) gt v(xcore.xr13c0_qb)+0.3) + (v(xcore.xr13c1_qb) gt v(xcore.xr13c1_q)+0.3) + (v(xcore.xr13c2_q) gt v(xcore.xr13c2_qb)+0.3) + (v(xcore.xr13c3_qb) gt v(xcore.xr13c3_q)+0.3) + (v(xcore.xr13c4_q) gt v(xcore.xr13c4_qb)+0.3) + (v(xcore.xr13c5_qb) gt v(xcore.xr13c5_q)+0.3) + (v(xcore.xr13c6_q) gt v(xcore.xr13c6_qb)+0.3) + (v(xcore.xr13c7_qb) gt v(xcore.xr13c7_q)+0.3) + (v(xcore.xr13c8_q) gt v(xcore.xr13c8_qb)+0.3) + (v(xcore.xr13c9_qb) gt v(xcore.xr13c9_q)+0.3) + (v(xcore.xr13c10_q) gt v(xcore.xr13c10_qb)+0.3) + (v(xcore.xr13c11_qb) gt v(xcore.xr13c11_q)+0.3) + (v(xcore.xr13c12_q) gt v(xcore.xr13c12_qb)+0.3) + (v(xcore.xr13c13_qb) gt v(xcore.xr13c13_q)+0.3) + (v(xcore.xr13c14_q) gt v(xcore.xr13c14_qb)+0.3) + (v(xcore.xr13c15_qb) gt v(xcore.xr13c15_q)+0.3)
let held = held + (v(xcore.xr14c0_qb) gt v(xcore.xr14c0_q)+0.3) + (v(xcore.xr14c1_q) gt v(xcore.xr14c1_qb)+0.3) + (v(xcore.xr14c2_qb) gt v(xcore.xr14c2_q)+0.3) + (v(xcore.xr14c3_q) gt v(xcore.xr14c3_qb)+0.3) + (v(xcore.xr14c4_qb) gt v(xcore.xr14c4_q)+0.3) + (v(xcore.xr14c5_q) gt v(xcore.xr14c5_qb)+0.3) + (v(xcore.xr14c6_qb) gt v(xcore.xr14c6_q)+0.3) + (v(xcore.xr14c7_q) gt v(xcore.xr14c7_qb)+0.3) + (v(xcore.xr14c8_qb) gt v(xcore.xr14c8_q)+0.3) + (v(xcore.xr14c9_q) gt v(xcore.xr14c9_qb)+0.3) + (v(xcore.xr14c10_qb) gt v(xcore.xr14c10_q)+0.3) + (v(xcore.xr14c11_q) gt v(xcore.xr14c11_qb)+0.3) + (v(xcore.xr14c12_qb) gt v(xcore.xr14c12_q)+0.3) + (v(xcore.xr14c13_q) gt v(xcore.xr14c13_qb)+0.3) + (v(xcore.xr14c14_qb) gt v(xcore.xr14c14_q)+0.3) + (v(xcore.xr14c15_q) gt v(xcore.xr14c15_qb)+0.3)
let held = held + (v(xcore.xr15c0_q) gt v(xcore.xr15c0_qb)+0.3) + (v(xcore.xr15c1_qb) gt v(xcore.xr15c1_q)+0.3) + (v(xcore.xr15c2_q) gt v(xcore.xr15c2_qb)+0.3) + (v(xcore.xr15c3_qb) gt v(xcore.xr15c3_q)+0.3) + (v(xcore.xr15c4_q) gt v(xcore.xr15c4_qb)+0.3) + (v(xcore.xr15c5_qb) gt v(xcore.xr15c5_q)+0.3) + (v(xcore.xr15c6_q) gt v(xcore.xr15c6_qb)+0.3) + (v(xcore.xr15c7_qb) gt v(xcore.xr15c7_q)+0.3) + (v(xcore.xr15c8_q) gt v(xcore.xr15c8_qb)+0.3) + (v(xcore.xr15c9_qb) gt v(xcore.xr15c9_q)+0.3) + (v(xcore.xr15c10_q) gt v(xcore.xr15c10_qb)+0.3) + (v(xcore.xr15c11_qb) gt v(xcore.xr15c11_q)+0.3) + (v(xcore.xr15c12_q) gt v(xcore.xr15c12_qb)+0.3) + (v(xcore.xr15c13_qb) gt v(xcore.xr15c13_q)+0.3) + (v(xcore.xr15c14_q) gt v(xcore.xr15c14_qb)+0.3) + (v(xcore.xr15c15_qb) gt v(xcore.xr15c15_q)+0.3)
let held = vecmin(held)
print held
let source_line = v(xcore.vssc)
let offset_mv = source_line[0]*1000
print offset_mv
if held ne 256
  echo "error: the checkerboard did not hold at the sleep operating point"
  quit 1
end

* core's VSSC at the start, trip point and end of the hold sweep
let vssc_trip = source_line[2]
let vssc_start_mv = source_line[1]*1000
let vssc_trip_mv = vssc_trip*1000
let vssc_end_mv = source_line[3]*1000
print vssc_trip
print vssc_start_mv
print vssc_trip_mv
print vssc_end_mv

* probes held at the largest offset at every corner, which this corner must not exceed
let largest_offset_mv = @vlargest[dc] * 1000
print largest_offset_mv
if offset_mv > largest_offset_mv
  echo "error: the sleep offset of this corner is above the largest offset that the probes hold"
  quit 1
end
let rail = v(vdd)
let first = floor(largest_offset_mv / 5) * 0.005
let supply = rail[0]
let wordline = @vdd[dc]
set first = $&first
set supply = $&supply
set wordline = $&wordline
let held_volts = largest_offset_mv / 1000
set held_vssc = $&held_volts

* hold sweep from the grid point below the offset
* the core leaves the circuit first, as its 1543 devices would take nine tenths of every iteration
alterparam with_core=0
alterparam held_vssc=$held_vssc
reset
dc vsweep $first $supply 0.005
set wr_singlescale
set wr_vecnames
set numdgt=7
wrdata hold_curves.txt t0 c0 t1 c1 t2 c2 t3 c3 t4 c4 t5 c5 t6 c6 t7 c7 t8 c8 t9 c9 t10 c10 t11 c11 t12 c12 t13 c13 t14 c14 t15 c15 t16 c16 t17 c17 t18 c18 t19 c19 t20 c20 t21 c21 t22 c22 t23 c23 t24 c24 t25 c25 t26 c26 t27 c27 t28 c28 t29 c29 t30 c30 t31 c31

* read sweep, wordline and bitlines at VDD, probe source at the bounce
alter vprobe_wl dc=$wordline
alter vhold dc=0.03
dc vsweep 0.03 $supply 0.005
wrdata read_curves.txt t0 c0 t1 c1 t2 c2 t3 c3 t4 c4 t5 c5 t6 c6 t7 c7 t8 c8 t9 c9 t10 c10 t11 c11 t12 c12 t13 c13 t14 c14 t15 c15 t16 c16 t17 c17 t18 c18 t19 c19 t20 c20 t21 c21 t22 c22 t23 c23 t24 c24 t25 c25 t26 c26 t27 c27 t28 c28 t29 c29 t30 c30 t31 c31
.endc
.end
