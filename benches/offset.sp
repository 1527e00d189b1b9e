sleep offset of the core reached from two starts
.include $ROOT/spice/core.spice

vdd vdd_s 0 {vdd}
rvdd vdd_s vdd 1
vss vss 0 0

* sleep state through bench source impedances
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

* start level, released after 1 us
vstart start 0 0
vrelease release 0 pwl(0 1 1u 1 1.1u 0)
sstart start xcore.vssc release 0 hold
.model hold sw vt=0.5 vh=0.1 ron=1k roff=1e15

xcore wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0
+ blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14
+ blb15 slp_n vdd vss core

* checkerboard
.ic v(xcore.xr0c0_q)=0.3 v(xcore.xr0c0_qb)={vdd}
.ic v(xcore.xr0c1_q)={vdd} v(xcore.xr0c1_qb)=0.3
.ic v(xcore.xr0c2_q)=0.3 v(xcore.xr0c2_qb)={vdd}
.ic v(xcore.xr0c3_q)={vdd} v(xcore.xr0c3_qb)=0.3
.ic v(xcore.xr0c4_q)=0.3 v(xcore.xr0c4_qb)={vdd}
.ic v(xcore.xr0c5_q)={vdd} v(xcore.xr0c5_qb)=0.3
.ic v(xcore.xr0c6_q)=0.3 v(xcore.xr0c6_qb)={vdd}
.ic v(xcore.xr0c7_q)={vdd} v(xcore.xr0c7_qb)=0.3
.ic v(xcore.xr0c8_q)=0.3 v(xcore.xr0c8_qb)={vdd}
.ic v(xcore.xr0c9_q)={vdd} v(xcore.xr0c9_qb)=0.3
.ic v(xcore.xr0c10_q)=0.3 v(xcore.xr0c10_qb)={vdd}
.ic v(xcore.xr0c11_q)={vdd} v(xcore.xr0c11_qb)=0.3
.ic v(xcore.xr0c12_q)=0.3 v(xcore.xr0c12_qb)={vdd}
.ic v(xcore.xr0c13_q)={vdd} v(xcore.xr0c13_qb)=0.3
.ic v(xcore.xr0c14_q)=0.3 v(xcore.xr0c14_qb)={vdd}
.ic v(xcore.xr0c15_q)={vdd} v(xcore.xr0c15_qb)=0.3
.ic v(xcore.xr1c0_q)={vdd} v(xcore.xr1c0_qb)=0.3
.ic v(xcore.xr1c1_q)=0.3 v(xcore.xr1c1_qb)={vdd}
.ic v(xcore.xr1c2_q)={vdd} v(xcore.xr1c2_qb)=0.3
.ic v(xcore.xr1c3_q)=0.3 v(xcore.xr1c3_qb)={vdd}
.ic v(xcore.xr1c4_q)={vdd} v(xcore.xr1c4_qb)=0.3
.ic v(xcore.xr1c5_q)=0.3 v(xcore.xr1c5_qb)={vdd}
.ic v(xcore.xr1c6_q)={vdd} v(xcore.xr1c6_qb)=0.3
.ic v(xcore.xr1c7_q)=0.3 v(xcore.xr1c7_qb)={vdd}
.ic v(xcore.xr1c8_q)={vdd} v(xcore.xr1c8_qb)=0.3
.ic v(xcore.xr1c9_q)=0.3 v(xcore.xr1c9_qb)={vdd}
.ic v(xcore.xr1c10_q)={vdd} v(xcore.xr1c10_qb)=0.3
.ic v(xcore.xr1c11_q)=0.3 v(xcore.xr1c11_qb)={vdd}
.ic v(xcore.xr1c12_q)={vdd} v(xcore.xr1c12_qb)=0.3
.ic v(xcore.xr1c13_q)=0.3 v(xcore.xr1c13_qb)={vdd}
.ic v(xcore.xr1c14_q)={vdd} v(xcore.xr1c14_qb)=0.3
.ic v(xcore.xr1c15_q)=0.3 v(xcore.xr1c15_qb)={vdd}
.ic v(xcore.xr2c0_q)=0.3 v(xcore.xr2c0_qb)={vdd}
.ic v(xcore.xr2c1_q)={vdd} v(xcore.xr2c1_qb)=0.3
.ic v(xcore.xr2c2_q)=0.3 v(xcore.xr2c2_qb)={vdd}
.ic v(xcore.xr2c3_q)={vdd} v(xcore.xr2c3_qb)=0.3
.ic v(xcore.xr2c4_q)=0.3 v(xcore.xr2c4_qb)={vdd}
.ic v(xcore.xr2c5_q)={vdd} v(xcore.xr2c5_qb)=0.3
.ic v(xcore.xr2c6_q)=0.3 v(xcore.xr2c6_qb)={vdd}
.ic v(xcore.xr2c7_q)={vdd} v(xcore.xr2c7_qb)=0.3
.ic v(xcore.xr2c8_q)=0.3 v(xcore.xr2c8_qb)={vdd}
.ic v(xcore.xr2c9_q)={vdd} v(xcore.xr2c9_qb)=0.3
.ic v(xcore.xr2c10_q)=0.3 v(xcore.xr2c10_qb)={vdd}
.ic v(xcore.xr2c11_q)={vdd} v(xcore.xr2c11_qb)=0.3
.ic v(xcore.xr2c12_q)=0.3 v(xcore.xr2c12_qb)={vdd}
.ic v(xcore.xr2c13_q)={vdd} v(xcore.xr2c13_qb)=0.3
.ic v(xcore.xr2c14_q)=0.3 v(xcore.xr2c14_qb)={vdd}
.ic v(xcore.xr2c15_q)={vdd} v(xcore.xr2c15_qb)=0.3
.ic v(xcore.xr3c0_q)={vdd} v(xcore.xr3c0_qb)=0.3
.ic v(xcore.xr3c1_q)=0.3 v(xcore.xr3c1_qb)={vdd}
.ic v(xcore.xr3c2_q)={vdd} v(xcore.xr3c2_qb)=0.3
.ic v(xcore.xr3c3_q)=0.3 v(xcore.xr3c3_qb)={vdd}
.ic v(xcore.xr3c4_q)={vdd} v(xcore.xr3c4_qb)=0.3
.ic v(xcore.xr3c5_q)=0.3 v(xcore.xr3c5_qb)={vdd}
.ic v(xcore.xr3c6_q)={vdd} v(xcore.xr3c6_qb)=0.3
.ic v(xcore.xr3c7_q)=0.3 v(xcore.xr3c7_qb)={vdd}
.ic v(xcore.xr3c8_q)={vdd} v(xcore.xr3c8_qb)=0.3
.ic v(xcore.xr3c9_q)=0.3 v(xcore.xr3c9_qb)={vdd}
.ic v(xcore.xr3c10_q)={vdd} v(xcore.xr3c10_qb)=0.3
.ic v(xcore.xr3c11_q)=0.3 v(xcore.xr3c11_qb)={vdd}
.ic v(xcore.xr3c12_q)={vdd} v(xcore.xr3c12_qb)=0.3
.ic v(xcore.xr3c13_q)=0.3 v(xcore.xr3c13_qb)={vdd}
.ic v(xcore.xr3c14_q)={vdd} v(xcore.xr3c14_qb)=0.3
.ic v(xcore.xr3c15_q)=0.3 v(xcore.xr3c15_qb)={vdd}
.ic v(xcore.xr4c0_q)=0.3 v(xcore.xr4c0_qb)={vdd}
.ic v(xcore.xr4c1_q)={vdd} v(xcore.xr4c1_qb)=0.3
.ic v(xcore.xr4c2_q)=0.3 v(xcore.xr4c2_qb)={vdd}
.ic v(xcore.xr4c3_q)={vdd} v(xcore.xr4c3_qb)=0.3
.ic v(xcore.xr4c4_q)=0.3 v(xcore.xr4c4_qb)={vdd}
.ic v(xcore.xr4c5_q)={vdd} v(xcore.xr4c5_qb)=0.3
.ic v(xcore.xr4c6_q)=0.3 v(xcore.xr4c6_qb)={vdd}
.ic v(xcore.xr4c7_q)={vdd} v(xcore.xr4c7_qb)=0.3
.ic v(xcore.xr4c8_q)=0.3 v(xcore.xr4c8_qb)={vdd}
.ic v(xcore.xr4c9_q)={vdd} v(xcore.xr4c9_qb)=0.3
.ic v(xcore.xr4c10_q)=0.3 v(xcore.xr4c10_qb)={vdd}
.ic v(xcore.xr4c11_q)={vdd} v(xcore.xr4c11_qb)=0.3
.ic v(xcore.xr4c12_q)=0.3 v(xcore.xr4c12_qb)={vdd}
.ic v(xcore.xr4c13_q)={vdd} v(xcore.xr4c13_qb)=0.3
.ic v(xcore.xr4c14_q)=0.3 v(xcore.xr4c14_qb)={vdd}
.ic v(xcore.xr4c15_q)={vdd} v(xcore.xr4c15_qb)=0.3
.ic v(xcore.xr5c0_q)={vdd} v(xcore.xr5c0_qb)=0.3
.ic v(xcore.xr5c1_q)=0.3 v(xcore.xr5c1_qb)={vdd}
.ic v(xcore.xr5c2_q)={vdd} v(xcore.xr5c2_qb)=0.3
.ic v(xcore.xr5c3_q)=0.3 v(xcore.xr5c3_qb)={vdd}
.ic v(xcore.xr5c4_q)={vdd} v(xcore.xr5c4_qb)=0.3
.ic v(xcore.xr5c5_q)=0.3 v(xcore.xr5c5_qb)={vdd}
.ic v(xcore.xr5c6_q)={vdd} v(xcore.xr5c6_qb)=0.3
.ic v(xcore.xr5c7_q)=0.3 v(xcore.xr5c7_qb)={vdd}
.ic v(xcore.xr5c8_q)={vdd} v(xcore.xr5c8_qb)=0.3
.ic v(xcore.xr5c9_q)=0.3 v(xcore.xr5c9_qb)={vdd}
.ic v(xcore.xr5c10_q)={vdd} v(xcore.xr5c10_qb)=0.3
.ic v(xcore.xr5c11_q)=0.3 v(xcore.xr5c11_qb)={vdd}
.ic v(xcore.xr5c12_q)={vdd} v(xcore.xr5c12_qb)=0.3
.ic v(xcore.xr5c13_q)=0.3 v(xcore.xr5c13_qb)={vdd}
.ic v(xcore.xr5c14_q)={vdd} v(xcore.xr5c14_qb)=0.3
.ic v(xcore.xr5c15_q)=0.3 v(xcore.xr5c15_qb)={vdd}
.ic v(xcore.xr6c0_q)=0.3 v(xcore.xr6c0_qb)={vdd}
.ic v(xcore.xr6c1_q)={vdd} v(xcore.xr6c1_qb)=0.3
.ic v(xcore.xr6c2_q)=0.3 v(xcore.xr6c2_qb)={vdd}
.ic v(xcore.xr6c3_q)={vdd} v(xcore.xr6c3_qb)=0.3
.ic v(xcore.xr6c4_q)=0.3 v(xcore.xr6c4_qb)={vdd}
.ic v(xcore.xr6c5_q)={vdd} v(xcore.xr6c5_qb)=0.3
.ic v(xcore.xr6c6_q)=0.3 v(xcore.xr6c6_qb)={vdd}
.ic v(xcore.xr6c7_q)={vdd} v(xcore.xr6c7_qb)=0.3
.ic v(xcore.xr6c8_q)=0.3 v(xcore.xr6c8_qb)={vdd}
.ic v(xcore.xr6c9_q)={vdd} v(xcore.xr6c9_qb)=0.3
.ic v(xcore.xr6c10_q)=0.3 v(xcore.xr6c10_qb)={vdd}
.ic v(xcore.xr6c11_q)={vdd} v(xcore.xr6c11_qb)=0.3
.ic v(xcore.xr6c12_q)=0.3 v(xcore.xr6c12_qb)={vdd}
.ic v(xcore.xr6c13_q)={vdd} v(xcore.xr6c13_qb)=0.3
.ic v(xcore.xr6c14_q)=0.3 v(xcore.xr6c14_qb)={vdd}
.ic v(xcore.xr6c15_q)={vdd} v(xcore.xr6c15_qb)=0.3
.ic v(xcore.xr7c0_q)={vdd} v(xcore.xr7c0_qb)=0.3
.ic v(xcore.xr7c1_q)=0.3 v(xcore.xr7c1_qb)={vdd}
.ic v(xcore.xr7c2_q)={vdd} v(xcore.xr7c2_qb)=0.3
.ic v(xcore.xr7c3_q)=0.3 v(xcore.xr7c3_qb)={vdd}
.ic v(xcore.xr7c4_q)={vdd} v(xcore.xr7c4_qb)=0.3
.ic v(xcore.xr7c5_q)=0.3 v(xcore.xr7c5_qb)={vdd}
.ic v(xcore.xr7c6_q)={vdd} v(xcore.xr7c6_qb)=0.3
.ic v(xcore.xr7c7_q)=0.3 v(xcore.xr7c7_qb)={vdd}
.ic v(xcore.xr7c8_q)={vdd} v(xcore.xr7c8_qb)=0.3
.ic v(xcore.xr7c9_q)=0.3 v(xcore.xr7c9_qb)={vdd}
.ic v(xcore.xr7c10_q)={vdd} v(xcore.xr7c10_qb)=0.3
.ic v(xcore.xr7c11_q)=0.3 v(xcore.xr7c11_qb)={vdd}
.ic v(xcore.xr7c12_q)={vdd} v(xcore.xr7c12_qb)=0.3
.ic v(xcore.xr7c13_q)=0.3 v(xcore.xr7c13_qb)={vdd}
.ic v(xcore.xr7c14_q)={vdd} v(xcore.xr7c14_qb)=0.3
.ic v(xcore.xr7c15_q)=0.3 v(xcore.xr7c15_qb)={vdd}
.ic v(xcore.xr8c0_q)=0.3 v(xcore.xr8c0_qb)={vdd}
.ic v(xcore.xr8c1_q)={vdd} v(xcore.xr8c1_qb)=0.3
.ic v(xcore.xr8c2_q)=0.3 v(xcore.xr8c2_qb)={vdd}
.ic v(xcore.xr8c3_q)={vdd} v(xcore.xr8c3_qb)=0.3
.ic v(xcore.xr8c4_q)=0.3 v(xcore.xr8c4_qb)={vdd}
.ic v(xcore.xr8c5_q)={vdd} v(xcore.xr8c5_qb)=0.3
.ic v(xcore.xr8c6_q)=0.3 v(xcore.xr8c6_qb)={vdd}
.ic v(xcore.xr8c7_q)={vdd} v(xcore.xr8c7_qb)=0.3
.ic v(xcore.xr8c8_q)=0.3 v(xcore.xr8c8_qb)={vdd}
.ic v(xcore.xr8c9_q)={vdd} v(xcore.xr8c9_qb)=0.3
.ic v(xcore.xr8c10_q)=0.3 v(xcore.xr8c10_qb)={vdd}
.ic v(xcore.xr8c11_q)={vdd} v(xcore.xr8c11_qb)=0.3
.ic v(xcore.xr8c12_q)=0.3 v(xcore.xr8c12_qb)={vdd}
.ic v(xcore.xr8c13_q)={vdd} v(xcore.xr8c13_qb)=0.3
.ic v(xcore.xr8c14_q)=0.3 v(xcore.xr8c14_qb)={vdd}
.ic v(xcore.xr8c15_q)={vdd} v(xcore.xr8c15_qb)=0.3
.ic v(xcore.xr9c0_q)={vdd} v(xcore.xr9c0_qb)=0.3
.ic v(xcore.xr9c1_q)=0.3 v(xcore.xr9c1_qb)={vdd}
.ic v(xcore.xr9c2_q)={vdd} v(xcore.xr9c2_qb)=0.3
.ic v(xcore.xr9c3_q)=0.3 v(xcore.xr9c3_qb)={vdd}
.ic v(xcore.xr9c4_q)={vdd} v(xcore.xr9c4_qb)=0.3
.ic v(xcore.xr9c5_q)=0.3 v(xcore.xr9c5_qb)={vdd}
.ic v(xcore.xr9c6_q)={vdd} v(xcore.xr9c6_qb)=0.3
.ic v(xcore.xr9c7_q)=0.3 v(xcore.xr9c7_qb)={vdd}
.ic v(xcore.xr9c8_q)={vdd} v(xcore.xr9c8_qb)=0.3
.ic v(xcore.xr9c9_q)=0.3 v(xcore.xr9c9_qb)={vdd}
.ic v(xcore.xr9c10_q)={vdd} v(xcore.xr9c10_qb)=0.3
.ic v(xcore.xr9c11_q)=0.3 v(xcore.xr9c11_qb)={vdd}
.ic v(xcore.xr9c12_q)={vdd} v(xcore.xr9c12_qb)=0.3
.ic v(xcore.xr9c13_q)=0.3 v(xcore.xr9c13_qb)={vdd}
.ic v(xcore.xr9c14_q)={vdd} v(xcore.xr9c14_qb)=0.3
.ic v(xcore.xr9c15_q)=0.3 v(xcore.xr9c15_qb)={vdd}
.ic v(xcore.xr10c0_q)=0.3 v(xcore.xr10c0_qb)={vdd}
.ic v(xcore.xr10c1_q)={vdd} v(xcore.xr10c1_qb)=0.3
.ic v(xcore.xr10c2_q)=0.3 v(xcore.xr10c2_qb)={vdd}
.ic v(xcore.xr10c3_q)={vdd} v(xcore.xr10c3_qb)=0.3
.ic v(xcore.xr10c4_q)=0.3 v(xcore.xr10c4_qb)={vdd}
.ic v(xcore.xr10c5_q)={vdd} v(xcore.xr10c5_qb)=0.3
.ic v(xcore.xr10c6_q)=0.3 v(xcore.xr10c6_qb)={vdd}
.ic v(xcore.xr10c7_q)={vdd} v(xcore.xr10c7_qb)=0.3
.ic v(xcore.xr10c8_q)=0.3 v(xcore.xr10c8_qb)={vdd}
.ic v(xcore.xr10c9_q)={vdd} v(xcore.xr10c9_qb)=0.3
.ic v(xcore.xr10c10_q)=0.3 v(xcore.xr10c10_qb)={vdd}
.ic v(xcore.xr10c11_q)={vdd} v(xcore.xr10c11_qb)=0.3
.ic v(xcore.xr10c12_q)=0.3 v(xcore.xr10c12_qb)={vdd}
.ic v(xcore.xr10c13_q)={vdd} v(xcore.xr10c13_qb)=0.3
.ic v(xcore.xr10c14_q)=0.3 v(xcore.xr10c14_qb)={vdd}
.ic v(xcore.xr10c15_q)={vdd} v(xcore.xr10c15_qb)=0.3
.ic v(xcore.xr11c0_q)={vdd} v(xcore.xr11c0_qb)=0.3
.ic v(xcore.xr11c1_q)=0.3 v(xcore.xr11c1_qb)={vdd}
.ic v(xcore.xr11c2_q)={vdd} v(xcore.xr11c2_qb)=0.3
.ic v(xcore.xr11c3_q)=0.3 v(xcore.xr11c3_qb)={vdd}
.ic v(xcore.xr11c4_q)={vdd} v(xcore.xr11c4_qb)=0.3
.ic v(xcore.xr11c5_q)=0.3 v(xcore.xr11c5_qb)={vdd}
.ic v(xcore.xr11c6_q)={vdd} v(xcore.xr11c6_qb)=0.3
.ic v(xcore.xr11c7_q)=0.3 v(xcore.xr11c7_qb)={vdd}
.ic v(xcore.xr11c8_q)={vdd} v(xcore.xr11c8_qb)=0.3
.ic v(xcore.xr11c9_q)=0.3 v(xcore.xr11c9_qb)={vdd}
.ic v(xcore.xr11c10_q)={vdd} v(xcore.xr11c10_qb)=0.3
.ic v(xcore.xr11c11_q)=0.3 v(xcore.xr11c11_qb)={vdd}
.ic v(xcore.xr11c12_q)={vdd} v(xcore.xr11c12_qb)=0.3
.ic v(xcore.xr11c13_q)=0.3 v(xcore.xr11c13_qb)={vdd}
.ic v(xcore.xr11c14_q)={vdd} v(xcore.xr11c14_qb)=0.3
.ic v(xcore.xr11c15_q)=0.3 v(xcore.xr11c15_qb)={vdd}
.ic v(xcore.xr12c0_q)=0.3 v(xcore.xr12c0_qb)={vdd}
.ic v(xcore.xr12c1_q)={vdd} v(xcore.xr12c1_qb)=0.3
.ic v(xcore.xr12c2_q)=0.3 v(xcore.xr12c2_qb)={vdd}
.ic v(xcore.xr12c3_q)={vdd} v(xcore.xr12c3_qb)=0.3
.ic v(xcore.xr12c4_q)=0.3 v(xcore.xr12c4_qb)={vdd}
.ic v(xcore.xr12c5_q)={vdd} v(xcore.xr12c5_qb)=0.3
.ic v(xcore.xr12c6_q)=0.3 v(xcore.xr12c6_qb)={vdd}
.ic v(xcore.xr12c7_q)={vdd} v(xcore.xr12c7_qb)=0.3
.ic v(xcore.xr12c8_q)=0.3 v(xcore.xr12c8_qb)={vdd}
.ic v(xcore.xr12c9_q)={vdd} v(xcore.xr12c9_qb)=0.3
.ic v(xcore.xr12c10_q)=0.3 v(xcore.xr12c10_qb)={vdd}
.ic v(xcore.xr12c11_q)={vdd} v(xcore.xr12c11_qb)=0.3
.ic v(xcore.xr12c12_q)=0.3 v(xcore.xr12c12_qb)={vdd}
.ic v(xcore.xr12c13_q)={vdd} v(xcore.xr12c13_qb)=0.3
.ic v(xcore.xr12c14_q)=0.3 v(xcore.xr12c14_qb)={vdd}
.ic v(xcore.xr12c15_q)={vdd} v(xcore.xr12c15_qb)=0.3
.ic v(xcore.xr13c0_q)={vdd} v(xcore.xr13c0_qb)=0.3
.ic v(xcore.xr13c1_q)=0.3 v(xcore.xr13c1_qb)={vdd}
.ic v(xcore.xr13c2_q)={vdd} v(xcore.xr13c2_qb)=0.3
.ic v(xcore.xr13c3_q)=0.3 v(xcore.xr13c3_qb)={vdd}
.ic v(xcore.xr13c4_q)={vdd} v(xcore.xr13c4_qb)=0.3
.ic v(xcore.xr13c5_q)=0.3 v(xcore.xr13c5_qb)={vdd}
.ic v(xcore.xr13c6_q)={vdd} v(xcore.xr13c6_qb)=0.3
.ic v(xcore.xr13c7_q)=0.3 v(xcore.xr13c7_qb)={vdd}
.ic v(xcore.xr13c8_q)={vdd} v(xcore.xr13c8_qb)=0.3
.ic v(xcore.xr13c9_q)=0.3 v(xcore.xr13c9_qb)={vdd}
.ic v(xcore.xr13c10_q)={vdd} v(xcore.xr13c10_qb)=0.3
.ic v(xcore.xr13c11_q)=0.3 v(xcore.xr13c11_qb)={vdd}
.ic v(xcore.xr13c12_q)={vdd} v(xcore.xr13c12_qb)=0.3
.ic v(xcore.xr13c13_q)=0.3 v(xcore.xr13c13_qb)={vdd}
.ic v(xcore.xr13c14_q)={vdd} v(xcore.xr13c14_qb)=0.3
.ic v(xcore.xr13c15_q)=0.3 v(xcore.xr13c15_qb)={vdd}
.ic v(xcore.xr14c0_q)=0.3 v(xcore.xr14c0_qb)={vdd}
.ic v(xcore.xr14c1_q)={vdd} v(xcore.xr14c1_qb)=0.3
.ic v(xcore.xr14c2_q)=0.3 v(xcore.xr14c2_qb)={vdd}
.ic v(xcore.xr14c3_q)={vdd} v(xcore.xr14c3_qb)=0.3
.ic v(xcore.xr14c4_q)=0.3 v(xcore.xr14c4_qb)={vdd}
.ic v(xcore.xr14c5_q)={vdd} v(xcore.xr14c5_qb)=0.3
.ic v(xcore.xr14c6_q)=0.3 v(xcore.xr14c6_qb)={vdd}
.ic v(xcore.xr14c7_q)={vdd} v(xcore.xr14c7_qb)=0.3
.ic v(xcore.xr14c8_q)=0.3 v(xcore.xr14c8_qb)={vdd}
.ic v(xcore.xr14c9_q)={vdd} v(xcore.xr14c9_qb)=0.3
.ic v(xcore.xr14c10_q)=0.3 v(xcore.xr14c10_qb)={vdd}
.ic v(xcore.xr14c11_q)={vdd} v(xcore.xr14c11_qb)=0.3
.ic v(xcore.xr14c12_q)=0.3 v(xcore.xr14c12_qb)={vdd}
.ic v(xcore.xr14c13_q)={vdd} v(xcore.xr14c13_qb)=0.3
.ic v(xcore.xr14c14_q)=0.3 v(xcore.xr14c14_qb)={vdd}
.ic v(xcore.xr14c15_q)={vdd} v(xcore.xr14c15_qb)=0.3
.ic v(xcore.xr15c0_q)={vdd} v(xcore.xr15c0_qb)=0.3
.ic v(xcore.xr15c1_q)=0.3 v(xcore.xr15c1_qb)={vdd}
.ic v(xcore.xr15c2_q)={vdd} v(xcore.xr15c2_qb)=0.3
.ic v(xcore.xr15c3_q)=0.3 v(xcore.xr15c3_qb)={vdd}
.ic v(xcore.xr15c4_q)={vdd} v(xcore.xr15c4_qb)=0.3
.ic v(xcore.xr15c5_q)=0.3 v(xcore.xr15c5_qb)={vdd}
.ic v(xcore.xr15c6_q)={vdd} v(xcore.xr15c6_qb)=0.3
.ic v(xcore.xr15c7_q)=0.3 v(xcore.xr15c7_qb)={vdd}
.ic v(xcore.xr15c8_q)={vdd} v(xcore.xr15c8_qb)=0.3
.ic v(xcore.xr15c9_q)=0.3 v(xcore.xr15c9_qb)={vdd}
.ic v(xcore.xr15c10_q)={vdd} v(xcore.xr15c10_qb)=0.3
.ic v(xcore.xr15c11_q)=0.3 v(xcore.xr15c11_qb)={vdd}
.ic v(xcore.xr15c12_q)={vdd} v(xcore.xr15c12_qb)=0.3
.ic v(xcore.xr15c13_q)=0.3 v(xcore.xr15c13_qb)={vdd}
.ic v(xcore.xr15c14_q)={vdd} v(xcore.xr15c14_qb)=0.3
.ic v(xcore.xr15c15_q)=0.3 v(xcore.xr15c15_qb)={vdd}

.option klu
.control
save xcore.vssc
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

* start from 0 V
tran 10u 5m 0 100u
meas tran zero_start find v(xcore.vssc) at=0.5u
meas tran zero_end find v(xcore.vssc) at=5m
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
meas tran zero_held find held at=5m
* the start switch works against the clamp through 1 kOhm, so the start may sit a few millivolts off its level
if abs(zero_start) > 0.05
  echo "error: the source line did not start at 0 V"
  quit 1
end
if zero_held ne 256
  echo "error: the checkerboard did not hold after the start at 0 V"
  quit 1
end

* start from 0.6 V
alter vstart dc=0.6
tran 10u 5m 0 100u
meas tran high_start find v(xcore.vssc) at=0.5u
meas tran high_end find v(xcore.vssc) at=5m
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
meas tran high_held find held at=5m
if abs(high_start - 0.6) > 0.05
  echo "error: the source line did not start at 0.6 V"
  quit 1
end
if high_held ne 256
  echo "error: the checkerboard did not hold after the start at 0.6 V"
  quit 1
end

let start_spread_mv = abs(tran1.zero_end - high_end)*1000
let offset_mv = tran1.zero_end*1000
print start_spread_mv
print offset_mv
.endc
.end
