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
.ic v(xcore.xr0c0.q)=0.3 v(xcore.xr0c0.qb)={vdd}
.ic v(xcore.xr0c1.q)={vdd} v(xcore.xr0c1.qb)=0.3
.ic v(xcore.xr0c2.q)=0.3 v(xcore.xr0c2.qb)={vdd}
.ic v(xcore.xr0c3.q)={vdd} v(xcore.xr0c3.qb)=0.3
.ic v(xcore.xr0c4.q)=0.3 v(xcore.xr0c4.qb)={vdd}
.ic v(xcore.xr0c5.q)={vdd} v(xcore.xr0c5.qb)=0.3
.ic v(xcore.xr0c6.q)=0.3 v(xcore.xr0c6.qb)={vdd}
.ic v(xcore.xr0c7.q)={vdd} v(xcore.xr0c7.qb)=0.3
.ic v(xcore.xr0c8.q)=0.3 v(xcore.xr0c8.qb)={vdd}
.ic v(xcore.xr0c9.q)={vdd} v(xcore.xr0c9.qb)=0.3
.ic v(xcore.xr0c10.q)=0.3 v(xcore.xr0c10.qb)={vdd}
.ic v(xcore.xr0c11.q)={vdd} v(xcore.xr0c11.qb)=0.3
.ic v(xcore.xr0c12.q)=0.3 v(xcore.xr0c12.qb)={vdd}
.ic v(xcore.xr0c13.q)={vdd} v(xcore.xr0c13.qb)=0.3
.ic v(xcore.xr0c14.q)=0.3 v(xcore.xr0c14.qb)={vdd}
.ic v(xcore.xr0c15.q)={vdd} v(xcore.xr0c15.qb)=0.3
.ic v(xcore.xr1c0.q)={vdd} v(xcore.xr1c0.qb)=0.3
.ic v(xcore.xr1c1.q)=0.3 v(xcore.xr1c1.qb)={vdd}
.ic v(xcore.xr1c2.q)={vdd} v(xcore.xr1c2.qb)=0.3
.ic v(xcore.xr1c3.q)=0.3 v(xcore.xr1c3.qb)={vdd}
.ic v(xcore.xr1c4.q)={vdd} v(xcore.xr1c4.qb)=0.3
.ic v(xcore.xr1c5.q)=0.3 v(xcore.xr1c5.qb)={vdd}
.ic v(xcore.xr1c6.q)={vdd} v(xcore.xr1c6.qb)=0.3
.ic v(xcore.xr1c7.q)=0.3 v(xcore.xr1c7.qb)={vdd}
.ic v(xcore.xr1c8.q)={vdd} v(xcore.xr1c8.qb)=0.3
.ic v(xcore.xr1c9.q)=0.3 v(xcore.xr1c9.qb)={vdd}
.ic v(xcore.xr1c10.q)={vdd} v(xcore.xr1c10.qb)=0.3
.ic v(xcore.xr1c11.q)=0.3 v(xcore.xr1c11.qb)={vdd}
.ic v(xcore.xr1c12.q)={vdd} v(xcore.xr1c12.qb)=0.3
.ic v(xcore.xr1c13.q)=0.3 v(xcore.xr1c13.qb)={vdd}
.ic v(xcore.xr1c14.q)={vdd} v(xcore.xr1c14.qb)=0.3
.ic v(xcore.xr1c15.q)=0.3 v(xcore.xr1c15.qb)={vdd}
.ic v(xcore.xr2c0.q)=0.3 v(xcore.xr2c0.qb)={vdd}
.ic v(xcore.xr2c1.q)={vdd} v(xcore.xr2c1.qb)=0.3
.ic v(xcore.xr2c2.q)=0.3 v(xcore.xr2c2.qb)={vdd}
.ic v(xcore.xr2c3.q)={vdd} v(xcore.xr2c3.qb)=0.3
.ic v(xcore.xr2c4.q)=0.3 v(xcore.xr2c4.qb)={vdd}
.ic v(xcore.xr2c5.q)={vdd} v(xcore.xr2c5.qb)=0.3
.ic v(xcore.xr2c6.q)=0.3 v(xcore.xr2c6.qb)={vdd}
.ic v(xcore.xr2c7.q)={vdd} v(xcore.xr2c7.qb)=0.3
.ic v(xcore.xr2c8.q)=0.3 v(xcore.xr2c8.qb)={vdd}
.ic v(xcore.xr2c9.q)={vdd} v(xcore.xr2c9.qb)=0.3
.ic v(xcore.xr2c10.q)=0.3 v(xcore.xr2c10.qb)={vdd}
.ic v(xcore.xr2c11.q)={vdd} v(xcore.xr2c11.qb)=0.3
.ic v(xcore.xr2c12.q)=0.3 v(xcore.xr2c12.qb)={vdd}
.ic v(xcore.xr2c13.q)={vdd} v(xcore.xr2c13.qb)=0.3
.ic v(xcore.xr2c14.q)=0.3 v(xcore.xr2c14.qb)={vdd}
.ic v(xcore.xr2c15.q)={vdd} v(xcore.xr2c15.qb)=0.3
.ic v(xcore.xr3c0.q)={vdd} v(xcore.xr3c0.qb)=0.3
.ic v(xcore.xr3c1.q)=0.3 v(xcore.xr3c1.qb)={vdd}
.ic v(xcore.xr3c2.q)={vdd} v(xcore.xr3c2.qb)=0.3
.ic v(xcore.xr3c3.q)=0.3 v(xcore.xr3c3.qb)={vdd}
.ic v(xcore.xr3c4.q)={vdd} v(xcore.xr3c4.qb)=0.3
.ic v(xcore.xr3c5.q)=0.3 v(xcore.xr3c5.qb)={vdd}
.ic v(xcore.xr3c6.q)={vdd} v(xcore.xr3c6.qb)=0.3
.ic v(xcore.xr3c7.q)=0.3 v(xcore.xr3c7.qb)={vdd}
.ic v(xcore.xr3c8.q)={vdd} v(xcore.xr3c8.qb)=0.3
.ic v(xcore.xr3c9.q)=0.3 v(xcore.xr3c9.qb)={vdd}
.ic v(xcore.xr3c10.q)={vdd} v(xcore.xr3c10.qb)=0.3
.ic v(xcore.xr3c11.q)=0.3 v(xcore.xr3c11.qb)={vdd}
.ic v(xcore.xr3c12.q)={vdd} v(xcore.xr3c12.qb)=0.3
.ic v(xcore.xr3c13.q)=0.3 v(xcore.xr3c13.qb)={vdd}
.ic v(xcore.xr3c14.q)={vdd} v(xcore.xr3c14.qb)=0.3
.ic v(xcore.xr3c15.q)=0.3 v(xcore.xr3c15.qb)={vdd}
.ic v(xcore.xr4c0.q)=0.3 v(xcore.xr4c0.qb)={vdd}
.ic v(xcore.xr4c1.q)={vdd} v(xcore.xr4c1.qb)=0.3
.ic v(xcore.xr4c2.q)=0.3 v(xcore.xr4c2.qb)={vdd}
.ic v(xcore.xr4c3.q)={vdd} v(xcore.xr4c3.qb)=0.3
.ic v(xcore.xr4c4.q)=0.3 v(xcore.xr4c4.qb)={vdd}
.ic v(xcore.xr4c5.q)={vdd} v(xcore.xr4c5.qb)=0.3
.ic v(xcore.xr4c6.q)=0.3 v(xcore.xr4c6.qb)={vdd}
.ic v(xcore.xr4c7.q)={vdd} v(xcore.xr4c7.qb)=0.3
.ic v(xcore.xr4c8.q)=0.3 v(xcore.xr4c8.qb)={vdd}
.ic v(xcore.xr4c9.q)={vdd} v(xcore.xr4c9.qb)=0.3
.ic v(xcore.xr4c10.q)=0.3 v(xcore.xr4c10.qb)={vdd}
.ic v(xcore.xr4c11.q)={vdd} v(xcore.xr4c11.qb)=0.3
.ic v(xcore.xr4c12.q)=0.3 v(xcore.xr4c12.qb)={vdd}
.ic v(xcore.xr4c13.q)={vdd} v(xcore.xr4c13.qb)=0.3
.ic v(xcore.xr4c14.q)=0.3 v(xcore.xr4c14.qb)={vdd}
.ic v(xcore.xr4c15.q)={vdd} v(xcore.xr4c15.qb)=0.3
.ic v(xcore.xr5c0.q)={vdd} v(xcore.xr5c0.qb)=0.3
.ic v(xcore.xr5c1.q)=0.3 v(xcore.xr5c1.qb)={vdd}
.ic v(xcore.xr5c2.q)={vdd} v(xcore.xr5c2.qb)=0.3
.ic v(xcore.xr5c3.q)=0.3 v(xcore.xr5c3.qb)={vdd}
.ic v(xcore.xr5c4.q)={vdd} v(xcore.xr5c4.qb)=0.3
.ic v(xcore.xr5c5.q)=0.3 v(xcore.xr5c5.qb)={vdd}
.ic v(xcore.xr5c6.q)={vdd} v(xcore.xr5c6.qb)=0.3
.ic v(xcore.xr5c7.q)=0.3 v(xcore.xr5c7.qb)={vdd}
.ic v(xcore.xr5c8.q)={vdd} v(xcore.xr5c8.qb)=0.3
.ic v(xcore.xr5c9.q)=0.3 v(xcore.xr5c9.qb)={vdd}
.ic v(xcore.xr5c10.q)={vdd} v(xcore.xr5c10.qb)=0.3
.ic v(xcore.xr5c11.q)=0.3 v(xcore.xr5c11.qb)={vdd}
.ic v(xcore.xr5c12.q)={vdd} v(xcore.xr5c12.qb)=0.3
.ic v(xcore.xr5c13.q)=0.3 v(xcore.xr5c13.qb)={vdd}
.ic v(xcore.xr5c14.q)={vdd} v(xcore.xr5c14.qb)=0.3
.ic v(xcore.xr5c15.q)=0.3 v(xcore.xr5c15.qb)={vdd}
.ic v(xcore.xr6c0.q)=0.3 v(xcore.xr6c0.qb)={vdd}
.ic v(xcore.xr6c1.q)={vdd} v(xcore.xr6c1.qb)=0.3
.ic v(xcore.xr6c2.q)=0.3 v(xcore.xr6c2.qb)={vdd}
.ic v(xcore.xr6c3.q)={vdd} v(xcore.xr6c3.qb)=0.3
.ic v(xcore.xr6c4.q)=0.3 v(xcore.xr6c4.qb)={vdd}
.ic v(xcore.xr6c5.q)={vdd} v(xcore.xr6c5.qb)=0.3
.ic v(xcore.xr6c6.q)=0.3 v(xcore.xr6c6.qb)={vdd}
.ic v(xcore.xr6c7.q)={vdd} v(xcore.xr6c7.qb)=0.3
.ic v(xcore.xr6c8.q)=0.3 v(xcore.xr6c8.qb)={vdd}
.ic v(xcore.xr6c9.q)={vdd} v(xcore.xr6c9.qb)=0.3
.ic v(xcore.xr6c10.q)=0.3 v(xcore.xr6c10.qb)={vdd}
.ic v(xcore.xr6c11.q)={vdd} v(xcore.xr6c11.qb)=0.3
.ic v(xcore.xr6c12.q)=0.3 v(xcore.xr6c12.qb)={vdd}
.ic v(xcore.xr6c13.q)={vdd} v(xcore.xr6c13.qb)=0.3
.ic v(xcore.xr6c14.q)=0.3 v(xcore.xr6c14.qb)={vdd}
.ic v(xcore.xr6c15.q)={vdd} v(xcore.xr6c15.qb)=0.3
.ic v(xcore.xr7c0.q)={vdd} v(xcore.xr7c0.qb)=0.3
.ic v(xcore.xr7c1.q)=0.3 v(xcore.xr7c1.qb)={vdd}
.ic v(xcore.xr7c2.q)={vdd} v(xcore.xr7c2.qb)=0.3
.ic v(xcore.xr7c3.q)=0.3 v(xcore.xr7c3.qb)={vdd}
.ic v(xcore.xr7c4.q)={vdd} v(xcore.xr7c4.qb)=0.3
.ic v(xcore.xr7c5.q)=0.3 v(xcore.xr7c5.qb)={vdd}
.ic v(xcore.xr7c6.q)={vdd} v(xcore.xr7c6.qb)=0.3
.ic v(xcore.xr7c7.q)=0.3 v(xcore.xr7c7.qb)={vdd}
.ic v(xcore.xr7c8.q)={vdd} v(xcore.xr7c8.qb)=0.3
.ic v(xcore.xr7c9.q)=0.3 v(xcore.xr7c9.qb)={vdd}
.ic v(xcore.xr7c10.q)={vdd} v(xcore.xr7c10.qb)=0.3
.ic v(xcore.xr7c11.q)=0.3 v(xcore.xr7c11.qb)={vdd}
.ic v(xcore.xr7c12.q)={vdd} v(xcore.xr7c12.qb)=0.3
.ic v(xcore.xr7c13.q)=0.3 v(xcore.xr7c13.qb)={vdd}
.ic v(xcore.xr7c14.q)={vdd} v(xcore.xr7c14.qb)=0.3
.ic v(xcore.xr7c15.q)=0.3 v(xcore.xr7c15.qb)={vdd}
.ic v(xcore.xr8c0.q)=0.3 v(xcore.xr8c0.qb)={vdd}
.ic v(xcore.xr8c1.q)={vdd} v(xcore.xr8c1.qb)=0.3
.ic v(xcore.xr8c2.q)=0.3 v(xcore.xr8c2.qb)={vdd}
.ic v(xcore.xr8c3.q)={vdd} v(xcore.xr8c3.qb)=0.3
.ic v(xcore.xr8c4.q)=0.3 v(xcore.xr8c4.qb)={vdd}
.ic v(xcore.xr8c5.q)={vdd} v(xcore.xr8c5.qb)=0.3
.ic v(xcore.xr8c6.q)=0.3 v(xcore.xr8c6.qb)={vdd}
.ic v(xcore.xr8c7.q)={vdd} v(xcore.xr8c7.qb)=0.3
.ic v(xcore.xr8c8.q)=0.3 v(xcore.xr8c8.qb)={vdd}
.ic v(xcore.xr8c9.q)={vdd} v(xcore.xr8c9.qb)=0.3
.ic v(xcore.xr8c10.q)=0.3 v(xcore.xr8c10.qb)={vdd}
.ic v(xcore.xr8c11.q)={vdd} v(xcore.xr8c11.qb)=0.3
.ic v(xcore.xr8c12.q)=0.3 v(xcore.xr8c12.qb)={vdd}
.ic v(xcore.xr8c13.q)={vdd} v(xcore.xr8c13.qb)=0.3
.ic v(xcore.xr8c14.q)=0.3 v(xcore.xr8c14.qb)={vdd}
.ic v(xcore.xr8c15.q)={vdd} v(xcore.xr8c15.qb)=0.3
.ic v(xcore.xr9c0.q)={vdd} v(xcore.xr9c0.qb)=0.3
.ic v(xcore.xr9c1.q)=0.3 v(xcore.xr9c1.qb)={vdd}
.ic v(xcore.xr9c2.q)={vdd} v(xcore.xr9c2.qb)=0.3
.ic v(xcore.xr9c3.q)=0.3 v(xcore.xr9c3.qb)={vdd}
.ic v(xcore.xr9c4.q)={vdd} v(xcore.xr9c4.qb)=0.3
.ic v(xcore.xr9c5.q)=0.3 v(xcore.xr9c5.qb)={vdd}
.ic v(xcore.xr9c6.q)={vdd} v(xcore.xr9c6.qb)=0.3
.ic v(xcore.xr9c7.q)=0.3 v(xcore.xr9c7.qb)={vdd}
.ic v(xcore.xr9c8.q)={vdd} v(xcore.xr9c8.qb)=0.3
.ic v(xcore.xr9c9.q)=0.3 v(xcore.xr9c9.qb)={vdd}
.ic v(xcore.xr9c10.q)={vdd} v(xcore.xr9c10.qb)=0.3
.ic v(xcore.xr9c11.q)=0.3 v(xcore.xr9c11.qb)={vdd}
.ic v(xcore.xr9c12.q)={vdd} v(xcore.xr9c12.qb)=0.3
.ic v(xcore.xr9c13.q)=0.3 v(xcore.xr9c13.qb)={vdd}
.ic v(xcore.xr9c14.q)={vdd} v(xcore.xr9c14.qb)=0.3
.ic v(xcore.xr9c15.q)=0.3 v(xcore.xr9c15.qb)={vdd}
.ic v(xcore.xr10c0.q)=0.3 v(xcore.xr10c0.qb)={vdd}
.ic v(xcore.xr10c1.q)={vdd} v(xcore.xr10c1.qb)=0.3
.ic v(xcore.xr10c2.q)=0.3 v(xcore.xr10c2.qb)={vdd}
.ic v(xcore.xr10c3.q)={vdd} v(xcore.xr10c3.qb)=0.3
.ic v(xcore.xr10c4.q)=0.3 v(xcore.xr10c4.qb)={vdd}
.ic v(xcore.xr10c5.q)={vdd} v(xcore.xr10c5.qb)=0.3
.ic v(xcore.xr10c6.q)=0.3 v(xcore.xr10c6.qb)={vdd}
.ic v(xcore.xr10c7.q)={vdd} v(xcore.xr10c7.qb)=0.3
.ic v(xcore.xr10c8.q)=0.3 v(xcore.xr10c8.qb)={vdd}
.ic v(xcore.xr10c9.q)={vdd} v(xcore.xr10c9.qb)=0.3
.ic v(xcore.xr10c10.q)=0.3 v(xcore.xr10c10.qb)={vdd}
.ic v(xcore.xr10c11.q)={vdd} v(xcore.xr10c11.qb)=0.3
.ic v(xcore.xr10c12.q)=0.3 v(xcore.xr10c12.qb)={vdd}
.ic v(xcore.xr10c13.q)={vdd} v(xcore.xr10c13.qb)=0.3
.ic v(xcore.xr10c14.q)=0.3 v(xcore.xr10c14.qb)={vdd}
.ic v(xcore.xr10c15.q)={vdd} v(xcore.xr10c15.qb)=0.3
.ic v(xcore.xr11c0.q)={vdd} v(xcore.xr11c0.qb)=0.3
.ic v(xcore.xr11c1.q)=0.3 v(xcore.xr11c1.qb)={vdd}
.ic v(xcore.xr11c2.q)={vdd} v(xcore.xr11c2.qb)=0.3
.ic v(xcore.xr11c3.q)=0.3 v(xcore.xr11c3.qb)={vdd}
.ic v(xcore.xr11c4.q)={vdd} v(xcore.xr11c4.qb)=0.3
.ic v(xcore.xr11c5.q)=0.3 v(xcore.xr11c5.qb)={vdd}
.ic v(xcore.xr11c6.q)={vdd} v(xcore.xr11c6.qb)=0.3
.ic v(xcore.xr11c7.q)=0.3 v(xcore.xr11c7.qb)={vdd}
.ic v(xcore.xr11c8.q)={vdd} v(xcore.xr11c8.qb)=0.3
.ic v(xcore.xr11c9.q)=0.3 v(xcore.xr11c9.qb)={vdd}
.ic v(xcore.xr11c10.q)={vdd} v(xcore.xr11c10.qb)=0.3
.ic v(xcore.xr11c11.q)=0.3 v(xcore.xr11c11.qb)={vdd}
.ic v(xcore.xr11c12.q)={vdd} v(xcore.xr11c12.qb)=0.3
.ic v(xcore.xr11c13.q)=0.3 v(xcore.xr11c13.qb)={vdd}
.ic v(xcore.xr11c14.q)={vdd} v(xcore.xr11c14.qb)=0.3
.ic v(xcore.xr11c15.q)=0.3 v(xcore.xr11c15.qb)={vdd}
.ic v(xcore.xr12c0.q)=0.3 v(xcore.xr12c0.qb)={vdd}
.ic v(xcore.xr12c1.q)={vdd} v(xcore.xr12c1.qb)=0.3
.ic v(xcore.xr12c2.q)=0.3 v(xcore.xr12c2.qb)={vdd}
.ic v(xcore.xr12c3.q)={vdd} v(xcore.xr12c3.qb)=0.3
.ic v(xcore.xr12c4.q)=0.3 v(xcore.xr12c4.qb)={vdd}
.ic v(xcore.xr12c5.q)={vdd} v(xcore.xr12c5.qb)=0.3
.ic v(xcore.xr12c6.q)=0.3 v(xcore.xr12c6.qb)={vdd}
.ic v(xcore.xr12c7.q)={vdd} v(xcore.xr12c7.qb)=0.3
.ic v(xcore.xr12c8.q)=0.3 v(xcore.xr12c8.qb)={vdd}
.ic v(xcore.xr12c9.q)={vdd} v(xcore.xr12c9.qb)=0.3
.ic v(xcore.xr12c10.q)=0.3 v(xcore.xr12c10.qb)={vdd}
.ic v(xcore.xr12c11.q)={vdd} v(xcore.xr12c11.qb)=0.3
.ic v(xcore.xr12c12.q)=0.3 v(xcore.xr12c12.qb)={vdd}
.ic v(xcore.xr12c13.q)={vdd} v(xcore.xr12c13.qb)=0.3
.ic v(xcore.xr12c14.q)=0.3 v(xcore.xr12c14.qb)={vdd}
.ic v(xcore.xr12c15.q)={vdd} v(xcore.xr12c15.qb)=0.3
.ic v(xcore.xr13c0.q)={vdd} v(xcore.xr13c0.qb)=0.3
.ic v(xcore.xr13c1.q)=0.3 v(xcore.xr13c1.qb)={vdd}
.ic v(xcore.xr13c2.q)={vdd} v(xcore.xr13c2.qb)=0.3
.ic v(xcore.xr13c3.q)=0.3 v(xcore.xr13c3.qb)={vdd}
.ic v(xcore.xr13c4.q)={vdd} v(xcore.xr13c4.qb)=0.3
.ic v(xcore.xr13c5.q)=0.3 v(xcore.xr13c5.qb)={vdd}
.ic v(xcore.xr13c6.q)={vdd} v(xcore.xr13c6.qb)=0.3
.ic v(xcore.xr13c7.q)=0.3 v(xcore.xr13c7.qb)={vdd}
.ic v(xcore.xr13c8.q)={vdd} v(xcore.xr13c8.qb)=0.3
.ic v(xcore.xr13c9.q)=0.3 v(xcore.xr13c9.qb)={vdd}
.ic v(xcore.xr13c10.q)={vdd} v(xcore.xr13c10.qb)=0.3
.ic v(xcore.xr13c11.q)=0.3 v(xcore.xr13c11.qb)={vdd}
.ic v(xcore.xr13c12.q)={vdd} v(xcore.xr13c12.qb)=0.3
.ic v(xcore.xr13c13.q)=0.3 v(xcore.xr13c13.qb)={vdd}
.ic v(xcore.xr13c14.q)={vdd} v(xcore.xr13c14.qb)=0.3
.ic v(xcore.xr13c15.q)=0.3 v(xcore.xr13c15.qb)={vdd}
.ic v(xcore.xr14c0.q)=0.3 v(xcore.xr14c0.qb)={vdd}
.ic v(xcore.xr14c1.q)={vdd} v(xcore.xr14c1.qb)=0.3
.ic v(xcore.xr14c2.q)=0.3 v(xcore.xr14c2.qb)={vdd}
.ic v(xcore.xr14c3.q)={vdd} v(xcore.xr14c3.qb)=0.3
.ic v(xcore.xr14c4.q)=0.3 v(xcore.xr14c4.qb)={vdd}
.ic v(xcore.xr14c5.q)={vdd} v(xcore.xr14c5.qb)=0.3
.ic v(xcore.xr14c6.q)=0.3 v(xcore.xr14c6.qb)={vdd}
.ic v(xcore.xr14c7.q)={vdd} v(xcore.xr14c7.qb)=0.3
.ic v(xcore.xr14c8.q)=0.3 v(xcore.xr14c8.qb)={vdd}
.ic v(xcore.xr14c9.q)={vdd} v(xcore.xr14c9.qb)=0.3
.ic v(xcore.xr14c10.q)=0.3 v(xcore.xr14c10.qb)={vdd}
.ic v(xcore.xr14c11.q)={vdd} v(xcore.xr14c11.qb)=0.3
.ic v(xcore.xr14c12.q)=0.3 v(xcore.xr14c12.qb)={vdd}
.ic v(xcore.xr14c13.q)={vdd} v(xcore.xr14c13.qb)=0.3
.ic v(xcore.xr14c14.q)=0.3 v(xcore.xr14c14.qb)={vdd}
.ic v(xcore.xr14c15.q)={vdd} v(xcore.xr14c15.qb)=0.3
.ic v(xcore.xr15c0.q)={vdd} v(xcore.xr15c0.qb)=0.3
.ic v(xcore.xr15c1.q)=0.3 v(xcore.xr15c1.qb)={vdd}
.ic v(xcore.xr15c2.q)={vdd} v(xcore.xr15c2.qb)=0.3
.ic v(xcore.xr15c3.q)=0.3 v(xcore.xr15c3.qb)={vdd}
.ic v(xcore.xr15c4.q)={vdd} v(xcore.xr15c4.qb)=0.3
.ic v(xcore.xr15c5.q)=0.3 v(xcore.xr15c5.qb)={vdd}
.ic v(xcore.xr15c6.q)={vdd} v(xcore.xr15c6.qb)=0.3
.ic v(xcore.xr15c7.q)=0.3 v(xcore.xr15c7.qb)={vdd}
.ic v(xcore.xr15c8.q)={vdd} v(xcore.xr15c8.qb)=0.3
.ic v(xcore.xr15c9.q)=0.3 v(xcore.xr15c9.qb)={vdd}
.ic v(xcore.xr15c10.q)={vdd} v(xcore.xr15c10.qb)=0.3
.ic v(xcore.xr15c11.q)=0.3 v(xcore.xr15c11.qb)={vdd}
.ic v(xcore.xr15c12.q)={vdd} v(xcore.xr15c12.qb)=0.3
.ic v(xcore.xr15c13.q)=0.3 v(xcore.xr15c13.qb)={vdd}
.ic v(xcore.xr15c14.q)={vdd} v(xcore.xr15c14.qb)=0.3
.ic v(xcore.xr15c15.q)=0.3 v(xcore.xr15c15.qb)={vdd}

.option klu
.control
save xcore.vssc
save xcore.xr0c0.q xcore.xr0c0.qb xcore.xr0c1.q xcore.xr0c1.qb xcore.xr0c2.q xcore.xr0c2.qb xcore.xr0c3.q xcore.xr0c3.qb xcore.xr0c4.q xcore.xr0c4.qb xcore.xr0c5.q xcore.xr0c5.qb xcore.xr0c6.q xcore.xr0c6.qb xcore.xr0c7.q xcore.xr0c7.qb xcore.xr0c8.q xcore.xr0c8.qb xcore.xr0c9.q xcore.xr0c9.qb xcore.xr0c10.q xcore.xr0c10.qb xcore.xr0c11.q xcore.xr0c11.qb xcore.xr0c12.q xcore.xr0c12.qb xcore.xr0c13.q xcore.xr0c13.qb xcore.xr0c14.q xcore.xr0c14.qb xcore.xr0c15.q xcore.xr0c15.qb
save xcore.xr1c0.q xcore.xr1c0.qb xcore.xr1c1.q xcore.xr1c1.qb xcore.xr1c2.q xcore.xr1c2.qb xcore.xr1c3.q xcore.xr1c3.qb xcore.xr1c4.q xcore.xr1c4.qb xcore.xr1c5.q xcore.xr1c5.qb xcore.xr1c6.q xcore.xr1c6.qb xcore.xr1c7.q xcore.xr1c7.qb xcore.xr1c8.q xcore.xr1c8.qb xcore.xr1c9.q xcore.xr1c9.qb xcore.xr1c10.q xcore.xr1c10.qb xcore.xr1c11.q xcore.xr1c11.qb xcore.xr1c12.q xcore.xr1c12.qb xcore.xr1c13.q xcore.xr1c13.qb xcore.xr1c14.q xcore.xr1c14.qb xcore.xr1c15.q xcore.xr1c15.qb
save xcore.xr2c0.q xcore.xr2c0.qb xcore.xr2c1.q xcore.xr2c1.qb xcore.xr2c2.q xcore.xr2c2.qb xcore.xr2c3.q xcore.xr2c3.qb xcore.xr2c4.q xcore.xr2c4.qb xcore.xr2c5.q xcore.xr2c5.qb xcore.xr2c6.q xcore.xr2c6.qb xcore.xr2c7.q xcore.xr2c7.qb xcore.xr2c8.q xcore.xr2c8.qb xcore.xr2c9.q xcore.xr2c9.qb xcore.xr2c10.q xcore.xr2c10.qb xcore.xr2c11.q xcore.xr2c11.qb xcore.xr2c12.q xcore.xr2c12.qb xcore.xr2c13.q xcore.xr2c13.qb xcore.xr2c14.q xcore.xr2c14.qb xcore.xr2c15.q xcore.xr2c15.qb
save xcore.xr3c0.q xcore.xr3c0.qb xcore.xr3c1.q xcore.xr3c1.qb xcore.xr3c2.q xcore.xr3c2.qb xcore.xr3c3.q xcore.xr3c3.qb xcore.xr3c4.q xcore.xr3c4.qb xcore.xr3c5.q xcore.xr3c5.qb xcore.xr3c6.q xcore.xr3c6.qb xcore.xr3c7.q xcore.xr3c7.qb xcore.xr3c8.q xcore.xr3c8.qb xcore.xr3c9.q xcore.xr3c9.qb xcore.xr3c10.q xcore.xr3c10.qb xcore.xr3c11.q xcore.xr3c11.qb xcore.xr3c12.q xcore.xr3c12.qb xcore.xr3c13.q xcore.xr3c13.qb xcore.xr3c14.q xcore.xr3c14.qb xcore.xr3c15.q xcore.xr3c15.qb
save xcore.xr4c0.q xcore.xr4c0.qb xcore.xr4c1.q xcore.xr4c1.qb xcore.xr4c2.q xcore.xr4c2.qb xcore.xr4c3.q xcore.xr4c3.qb xcore.xr4c4.q xcore.xr4c4.qb xcore.xr4c5.q xcore.xr4c5.qb xcore.xr4c6.q xcore.xr4c6.qb xcore.xr4c7.q xcore.xr4c7.qb xcore.xr4c8.q xcore.xr4c8.qb xcore.xr4c9.q xcore.xr4c9.qb xcore.xr4c10.q xcore.xr4c10.qb xcore.xr4c11.q xcore.xr4c11.qb xcore.xr4c12.q xcore.xr4c12.qb xcore.xr4c13.q xcore.xr4c13.qb xcore.xr4c14.q xcore.xr4c14.qb xcore.xr4c15.q xcore.xr4c15.qb
save xcore.xr5c0.q xcore.xr5c0.qb xcore.xr5c1.q xcore.xr5c1.qb xcore.xr5c2.q xcore.xr5c2.qb xcore.xr5c3.q xcore.xr5c3.qb xcore.xr5c4.q xcore.xr5c4.qb xcore.xr5c5.q xcore.xr5c5.qb xcore.xr5c6.q xcore.xr5c6.qb xcore.xr5c7.q xcore.xr5c7.qb xcore.xr5c8.q xcore.xr5c8.qb xcore.xr5c9.q xcore.xr5c9.qb xcore.xr5c10.q xcore.xr5c10.qb xcore.xr5c11.q xcore.xr5c11.qb xcore.xr5c12.q xcore.xr5c12.qb xcore.xr5c13.q xcore.xr5c13.qb xcore.xr5c14.q xcore.xr5c14.qb xcore.xr5c15.q xcore.xr5c15.qb
save xcore.xr6c0.q xcore.xr6c0.qb xcore.xr6c1.q xcore.xr6c1.qb xcore.xr6c2.q xcore.xr6c2.qb xcore.xr6c3.q xcore.xr6c3.qb xcore.xr6c4.q xcore.xr6c4.qb xcore.xr6c5.q xcore.xr6c5.qb xcore.xr6c6.q xcore.xr6c6.qb xcore.xr6c7.q xcore.xr6c7.qb xcore.xr6c8.q xcore.xr6c8.qb xcore.xr6c9.q xcore.xr6c9.qb xcore.xr6c10.q xcore.xr6c10.qb xcore.xr6c11.q xcore.xr6c11.qb xcore.xr6c12.q xcore.xr6c12.qb xcore.xr6c13.q xcore.xr6c13.qb xcore.xr6c14.q xcore.xr6c14.qb xcore.xr6c15.q xcore.xr6c15.qb
save xcore.xr7c0.q xcore.xr7c0.qb xcore.xr7c1.q xcore.xr7c1.qb xcore.xr7c2.q xcore.xr7c2.qb xcore.xr7c3.q xcore.xr7c3.qb xcore.xr7c4.q xcore.xr7c4.qb xcore.xr7c5.q xcore.xr7c5.qb xcore.xr7c6.q xcore.xr7c6.qb xcore.xr7c7.q xcore.xr7c7.qb xcore.xr7c8.q xcore.xr7c8.qb xcore.xr7c9.q xcore.xr7c9.qb xcore.xr7c10.q xcore.xr7c10.qb xcore.xr7c11.q xcore.xr7c11.qb xcore.xr7c12.q xcore.xr7c12.qb xcore.xr7c13.q xcore.xr7c13.qb xcore.xr7c14.q xcore.xr7c14.qb xcore.xr7c15.q xcore.xr7c15.qb
save xcore.xr8c0.q xcore.xr8c0.qb xcore.xr8c1.q xcore.xr8c1.qb xcore.xr8c2.q xcore.xr8c2.qb xcore.xr8c3.q xcore.xr8c3.qb xcore.xr8c4.q xcore.xr8c4.qb xcore.xr8c5.q xcore.xr8c5.qb xcore.xr8c6.q xcore.xr8c6.qb xcore.xr8c7.q xcore.xr8c7.qb xcore.xr8c8.q xcore.xr8c8.qb xcore.xr8c9.q xcore.xr8c9.qb xcore.xr8c10.q xcore.xr8c10.qb xcore.xr8c11.q xcore.xr8c11.qb xcore.xr8c12.q xcore.xr8c12.qb xcore.xr8c13.q xcore.xr8c13.qb xcore.xr8c14.q xcore.xr8c14.qb xcore.xr8c15.q xcore.xr8c15.qb
save xcore.xr9c0.q xcore.xr9c0.qb xcore.xr9c1.q xcore.xr9c1.qb xcore.xr9c2.q xcore.xr9c2.qb xcore.xr9c3.q xcore.xr9c3.qb xcore.xr9c4.q xcore.xr9c4.qb xcore.xr9c5.q xcore.xr9c5.qb xcore.xr9c6.q xcore.xr9c6.qb xcore.xr9c7.q xcore.xr9c7.qb xcore.xr9c8.q xcore.xr9c8.qb xcore.xr9c9.q xcore.xr9c9.qb xcore.xr9c10.q xcore.xr9c10.qb xcore.xr9c11.q xcore.xr9c11.qb xcore.xr9c12.q xcore.xr9c12.qb xcore.xr9c13.q xcore.xr9c13.qb xcore.xr9c14.q xcore.xr9c14.qb xcore.xr9c15.q xcore.xr9c15.qb
save xcore.xr10c0.q xcore.xr10c0.qb xcore.xr10c1.q xcore.xr10c1.qb xcore.xr10c2.q xcore.xr10c2.qb xcore.xr10c3.q xcore.xr10c3.qb xcore.xr10c4.q xcore.xr10c4.qb xcore.xr10c5.q xcore.xr10c5.qb xcore.xr10c6.q xcore.xr10c6.qb xcore.xr10c7.q xcore.xr10c7.qb xcore.xr10c8.q xcore.xr10c8.qb xcore.xr10c9.q xcore.xr10c9.qb xcore.xr10c10.q xcore.xr10c10.qb xcore.xr10c11.q xcore.xr10c11.qb xcore.xr10c12.q xcore.xr10c12.qb xcore.xr10c13.q xcore.xr10c13.qb xcore.xr10c14.q xcore.xr10c14.qb xcore.xr10c15.q xcore.xr10c15.qb
save xcore.xr11c0.q xcore.xr11c0.qb xcore.xr11c1.q xcore.xr11c1.qb xcore.xr11c2.q xcore.xr11c2.qb xcore.xr11c3.q xcore.xr11c3.qb xcore.xr11c4.q xcore.xr11c4.qb xcore.xr11c5.q xcore.xr11c5.qb xcore.xr11c6.q xcore.xr11c6.qb xcore.xr11c7.q xcore.xr11c7.qb xcore.xr11c8.q xcore.xr11c8.qb xcore.xr11c9.q xcore.xr11c9.qb xcore.xr11c10.q xcore.xr11c10.qb xcore.xr11c11.q xcore.xr11c11.qb xcore.xr11c12.q xcore.xr11c12.qb xcore.xr11c13.q xcore.xr11c13.qb xcore.xr11c14.q xcore.xr11c14.qb xcore.xr11c15.q xcore.xr11c15.qb
save xcore.xr12c0.q xcore.xr12c0.qb xcore.xr12c1.q xcore.xr12c1.qb xcore.xr12c2.q xcore.xr12c2.qb xcore.xr12c3.q xcore.xr12c3.qb xcore.xr12c4.q xcore.xr12c4.qb xcore.xr12c5.q xcore.xr12c5.qb xcore.xr12c6.q xcore.xr12c6.qb xcore.xr12c7.q xcore.xr12c7.qb xcore.xr12c8.q xcore.xr12c8.qb xcore.xr12c9.q xcore.xr12c9.qb xcore.xr12c10.q xcore.xr12c10.qb xcore.xr12c11.q xcore.xr12c11.qb xcore.xr12c12.q xcore.xr12c12.qb xcore.xr12c13.q xcore.xr12c13.qb xcore.xr12c14.q xcore.xr12c14.qb xcore.xr12c15.q xcore.xr12c15.qb
save xcore.xr13c0.q xcore.xr13c0.qb xcore.xr13c1.q xcore.xr13c1.qb xcore.xr13c2.q xcore.xr13c2.qb xcore.xr13c3.q xcore.xr13c3.qb xcore.xr13c4.q xcore.xr13c4.qb xcore.xr13c5.q xcore.xr13c5.qb xcore.xr13c6.q xcore.xr13c6.qb xcore.xr13c7.q xcore.xr13c7.qb xcore.xr13c8.q xcore.xr13c8.qb xcore.xr13c9.q xcore.xr13c9.qb xcore.xr13c10.q xcore.xr13c10.qb xcore.xr13c11.q xcore.xr13c11.qb xcore.xr13c12.q xcore.xr13c12.qb xcore.xr13c13.q xcore.xr13c13.qb xcore.xr13c14.q xcore.xr13c14.qb xcore.xr13c15.q xcore.xr13c15.qb
save xcore.xr14c0.q xcore.xr14c0.qb xcore.xr14c1.q xcore.xr14c1.qb xcore.xr14c2.q xcore.xr14c2.qb xcore.xr14c3.q xcore.xr14c3.qb xcore.xr14c4.q xcore.xr14c4.qb xcore.xr14c5.q xcore.xr14c5.qb xcore.xr14c6.q xcore.xr14c6.qb xcore.xr14c7.q xcore.xr14c7.qb xcore.xr14c8.q xcore.xr14c8.qb xcore.xr14c9.q xcore.xr14c9.qb xcore.xr14c10.q xcore.xr14c10.qb xcore.xr14c11.q xcore.xr14c11.qb xcore.xr14c12.q xcore.xr14c12.qb xcore.xr14c13.q xcore.xr14c13.qb xcore.xr14c14.q xcore.xr14c14.qb xcore.xr14c15.q xcore.xr14c15.qb
save xcore.xr15c0.q xcore.xr15c0.qb xcore.xr15c1.q xcore.xr15c1.qb xcore.xr15c2.q xcore.xr15c2.qb xcore.xr15c3.q xcore.xr15c3.qb xcore.xr15c4.q xcore.xr15c4.qb xcore.xr15c5.q xcore.xr15c5.qb xcore.xr15c6.q xcore.xr15c6.qb xcore.xr15c7.q xcore.xr15c7.qb xcore.xr15c8.q xcore.xr15c8.qb xcore.xr15c9.q xcore.xr15c9.qb xcore.xr15c10.q xcore.xr15c10.qb xcore.xr15c11.q xcore.xr15c11.qb xcore.xr15c12.q xcore.xr15c12.qb xcore.xr15c13.q xcore.xr15c13.qb xcore.xr15c14.q xcore.xr15c14.qb xcore.xr15c15.q xcore.xr15c15.qb

* start from 0 V
tran 10u 5m 0 100u
meas tran zero_start find v(xcore.vssc) at=0.5u
meas tran zero_end find v(xcore.vssc) at=5m
let held = 0
let held = held + (v(xcore.xr0c0.qb) gt v(xcore.xr0c0.q)+0.3) + (v(xcore.xr0c1.q) gt v(xcore.xr0c1.qb)+0.3) + (v(xcore.xr0c2.qb) gt v(xcore.xr0c2.q)+0.3) + (v(xcore.xr0c3.q) gt v(xcore.xr0c3.qb)+0.3) + (v(xcore.xr0c4.qb) gt v(xcore.xr0c4.q)+0.3) + (v(xcore.xr0c5.q) gt v(xcore.xr0c5.qb)+0.3) + (v(xcore.xr0c6.qb) gt v(xcore.xr0c6.q)+0.3) + (v(xcore.xr0c7.q) gt v(xcore.xr0c7.qb)+0.3) + (v(xcore.xr0c8.qb) gt v(xcore.xr0c8.q)+0.3) + (v(xcore.xr0c9.q) gt v(xcore.xr0c9.qb)+0.3) + (v(xcore.xr0c10.qb) gt v(xcore.xr0c10.q)+0.3) + (v(xcore.xr0c11.q) gt v(xcore.xr0c11.qb)+0.3) + (v(xcore.xr0c12.qb) gt v(xcore.xr0c12.q)+0.3) + (v(xcore.xr0c13.q) gt v(xcore.xr0c13.qb)+0.3) + (v(xcore.xr0c14.qb) gt v(xcore.xr0c14.q)+0.3) + (v(xcore.xr0c15.q) gt v(xcore.xr0c15.qb)+0.3)
let held = held + (v(xcore.xr1c0.q) gt v(xcore.xr1c0.qb)+0.3) + (v(xcore.xr1c1.qb) gt v(xcore.xr1c1.q)+0.3) + (v(xcore.xr1c2.q) gt v(xcore.xr1c2.qb)+0.3) + (v(xcore.xr1c3.qb) gt v(xcore.xr1c3.q)+0.3) + (v(xcore.xr1c4.q) gt v(xcore.xr1c4.qb)+0.3) + (v(xcore.xr1c5.qb) gt v(xcore.xr1c5.q)+0.3) + (v(xcore.xr1c6.q) gt v(xcore.xr1c6.qb)+0.3) + (v(xcore.xr1c7.qb) gt v(xcore.xr1c7.q)+0.3) + (v(xcore.xr1c8.q) gt v(xcore.xr1c8.qb)+0.3) + (v(xcore.xr1c9.qb) gt v(xcore.xr1c9.q)+0.3) + (v(xcore.xr1c10.q) gt v(xcore.xr1c10.qb)+0.3) + (v(xcore.xr1c11.qb) gt v(xcore.xr1c11.q)+0.3) + (v(xcore.xr1c12.q) gt v(xcore.xr1c12.qb)+0.3) + (v(xcore.xr1c13.qb) gt v(xcore.xr1c13.q)+0.3) + (v(xcore.xr1c14.q) gt v(xcore.xr1c14.qb)+0.3) + (v(xcore.xr1c15.qb) gt v(xcore.xr1c15.q)+0.3)
let held = held + (v(xcore.xr2c0.qb) gt v(xcore.xr2c0.q)+0.3) + (v(xcore.xr2c1.q) gt v(xcore.xr2c1.qb)+0.3) + (v(xcore.xr2c2.qb) gt v(xcore.xr2c2.q)+0.3) + (v(xcore.xr2c3.q) gt v(xcore.xr2c3.qb)+0.3) + (v(xcore.xr2c4.qb) gt v(xcore.xr2c4.q)+0.3) + (v(xcore.xr2c5.q) gt v(xcore.xr2c5.qb)+0.3) + (v(xcore.xr2c6.qb) gt v(xcore.xr2c6.q)+0.3) + (v(xcore.xr2c7.q) gt v(xcore.xr2c7.qb)+0.3) + (v(xcore.xr2c8.qb) gt v(xcore.xr2c8.q)+0.3) + (v(xcore.xr2c9.q) gt v(xcore.xr2c9.qb)+0.3) + (v(xcore.xr2c10.qb) gt v(xcore.xr2c10.q)+0.3) + (v(xcore.xr2c11.q) gt v(xcore.xr2c11.qb)+0.3) + (v(xcore.xr2c12.qb) gt v(xcore.xr2c12.q)+0.3) + (v(xcore.xr2c13.q) gt v(xcore.xr2c13.qb)+0.3) + (v(xcore.xr2c14.qb) gt v(xcore.xr2c14.q)+0.3) + (v(xcore.xr2c15.q) gt v(xcore.xr2c15.qb)+0.3)
let held = held + (v(xcore.xr3c0.q) gt v(xcore.xr3c0.qb)+0.3) + (v(xcore.xr3c1.qb) gt v(xcore.xr3c1.q)+0.3) + (v(xcore.xr3c2.q) gt v(xcore.xr3c2.qb)+0.3) + (v(xcore.xr3c3.qb) gt v(xcore.xr3c3.q)+0.3) + (v(xcore.xr3c4.q) gt v(xcore.xr3c4.qb)+0.3) + (v(xcore.xr3c5.qb) gt v(xcore.xr3c5.q)+0.3) + (v(xcore.xr3c6.q) gt v(xcore.xr3c6.qb)+0.3) + (v(xcore.xr3c7.qb) gt v(xcore.xr3c7.q)+0.3) + (v(xcore.xr3c8.q) gt v(xcore.xr3c8.qb)+0.3) + (v(xcore.xr3c9.qb) gt v(xcore.xr3c9.q)+0.3) + (v(xcore.xr3c10.q) gt v(xcore.xr3c10.qb)+0.3) + (v(xcore.xr3c11.qb) gt v(xcore.xr3c11.q)+0.3) + (v(xcore.xr3c12.q) gt v(xcore.xr3c12.qb)+0.3) + (v(xcore.xr3c13.qb) gt v(xcore.xr3c13.q)+0.3) + (v(xcore.xr3c14.q) gt v(xcore.xr3c14.qb)+0.3) + (v(xcore.xr3c15.qb) gt v(xcore.xr3c15.q)+0.3)
let held = held + (v(xcore.xr4c0.qb) gt v(xcore.xr4c0.q)+0.3) + (v(xcore.xr4c1.q) gt v(xcore.xr4c1.qb)+0.3) + (v(xcore.xr4c2.qb) gt v(xcore.xr4c2.q)+0.3) + (v(xcore.xr4c3.q) gt v(xcore.xr4c3.qb)+0.3) + (v(xcore.xr4c4.qb) gt v(xcore.xr4c4.q)+0.3) + (v(xcore.xr4c5.q) gt v(xcore.xr4c5.qb)+0.3) + (v(xcore.xr4c6.qb) gt v(xcore.xr4c6.q)+0.3) + (v(xcore.xr4c7.q) gt v(xcore.xr4c7.qb)+0.3) + (v(xcore.xr4c8.qb) gt v(xcore.xr4c8.q)+0.3) + (v(xcore.xr4c9.q) gt v(xcore.xr4c9.qb)+0.3) + (v(xcore.xr4c10.qb) gt v(xcore.xr4c10.q)+0.3) + (v(xcore.xr4c11.q) gt v(xcore.xr4c11.qb)+0.3) + (v(xcore.xr4c12.qb) gt v(xcore.xr4c12.q)+0.3) + (v(xcore.xr4c13.q) gt v(xcore.xr4c13.qb)+0.3) + (v(xcore.xr4c14.qb) gt v(xcore.xr4c14.q)+0.3) + (v(xcore.xr4c15.q) gt v(xcore.xr4c15.qb)+0.3)
let held = held + (v(xcore.xr5c0.q) gt v(xcore.xr5c0.qb)+0.3) + (v(xcore.xr5c1.qb) gt v(xcore.xr5c1.q)+0.3) + (v(xcore.xr5c2.q) gt v(xcore.xr5c2.qb)+0.3) + (v(xcore.xr5c3.qb) gt v(xcore.xr5c3.q)+0.3) + (v(xcore.xr5c4.q) gt v(xcore.xr5c4.qb)+0.3) + (v(xcore.xr5c5.qb) gt v(xcore.xr5c5.q)+0.3) + (v(xcore.xr5c6.q) gt v(xcore.xr5c6.qb)+0.3) + (v(xcore.xr5c7.qb) gt v(xcore.xr5c7.q)+0.3) + (v(xcore.xr5c8.q) gt v(xcore.xr5c8.qb)+0.3) + (v(xcore.xr5c9.qb) gt v(xcore.xr5c9.q)+0.3) + (v(xcore.xr5c10.q) gt v(xcore.xr5c10.qb)+0.3) + (v(xcore.xr5c11.qb) gt v(xcore.xr5c11.q)+0.3) + (v(xcore.xr5c12.q) gt v(xcore.xr5c12.qb)+0.3) + (v(xcore.xr5c13.qb) gt v(xcore.xr5c13.q)+0.3) + (v(xcore.xr5c14.q) gt v(xcore.xr5c14.qb)+0.3) + (v(xcore.xr5c15.qb) gt v(xcore.xr5c15.q)+0.3)
let held = held + (v(xcore.xr6c0.qb) gt v(xcore.xr6c0.q)+0.3) + (v(xcore.xr6c1.q) gt v(xcore.xr6c1.qb)+0.3) + (v(xcore.xr6c2.qb) gt v(xcore.xr6c2.q)+0.3) + (v(xcore.xr6c3.q) gt v(xcore.xr6c3.qb)+0.3) + (v(xcore.xr6c4.qb) gt v(xcore.xr6c4.q)+0.3) + (v(xcore.xr6c5.q) gt v(xcore.xr6c5.qb)+0.3) + (v(xcore.xr6c6.qb) gt v(xcore.xr6c6.q)+0.3) + (v(xcore.xr6c7.q) gt v(xcore.xr6c7.qb)+0.3) + (v(xcore.xr6c8.qb) gt v(xcore.xr6c8.q)+0.3) + (v(xcore.xr6c9.q) gt v(xcore.xr6c9.qb)+0.3) + (v(xcore.xr6c10.qb) gt v(xcore.xr6c10.q)+0.3) + (v(xcore.xr6c11.q) gt v(xcore.xr6c11.qb)+0.3) + (v(xcore.xr6c12.qb) gt v(xcore.xr6c12.q)+0.3) + (v(xcore.xr6c13.q) gt v(xcore.xr6c13.qb)+0.3) + (v(xcore.xr6c14.qb) gt v(xcore.xr6c14.q)+0.3) + (v(xcore.xr6c15.q) gt v(xcore.xr6c15.qb)+0.3)
let held = held + (v(xcore.xr7c0.q) gt v(xcore.xr7c0.qb)+0.3) + (v(xcore.xr7c1.qb) gt v(xcore.xr7c1.q)+0.3) + (v(xcore.xr7c2.q) gt v(xcore.xr7c2.qb)+0.3) + (v(xcore.xr7c3.qb) gt v(xcore.xr7c3.q)+0.3) + (v(xcore.xr7c4.q) gt v(xcore.xr7c4.qb)+0.3) + (v(xcore.xr7c5.qb) gt v(xcore.xr7c5.q)+0.3) + (v(xcore.xr7c6.q) gt v(xcore.xr7c6.qb)+0.3) + (v(xcore.xr7c7.qb) gt v(xcore.xr7c7.q)+0.3) + (v(xcore.xr7c8.q) gt v(xcore.xr7c8.qb)+0.3) + (v(xcore.xr7c9.qb) gt v(xcore.xr7c9.q)+0.3) + (v(xcore.xr7c10.q) gt v(xcore.xr7c10.qb)+0.3) + (v(xcore.xr7c11.qb) gt v(xcore.xr7c11.q)+0.3) + (v(xcore.xr7c12.q) gt v(xcore.xr7c12.qb)+0.3) + (v(xcore.xr7c13.qb) gt v(xcore.xr7c13.q)+0.3) + (v(xcore.xr7c14.q) gt v(xcore.xr7c14.qb)+0.3) + (v(xcore.xr7c15.qb) gt v(xcore.xr7c15.q)+0.3)
let held = held + (v(xcore.xr8c0.qb) gt v(xcore.xr8c0.q)+0.3) + (v(xcore.xr8c1.q) gt v(xcore.xr8c1.qb)+0.3) + (v(xcore.xr8c2.qb) gt v(xcore.xr8c2.q)+0.3) + (v(xcore.xr8c3.q) gt v(xcore.xr8c3.qb)+0.3) + (v(xcore.xr8c4.qb) gt v(xcore.xr8c4.q)+0.3) + (v(xcore.xr8c5.q) gt v(xcore.xr8c5.qb)+0.3) + (v(xcore.xr8c6.qb) gt v(xcore.xr8c6.q)+0.3) + (v(xcore.xr8c7.q) gt v(xcore.xr8c7.qb)+0.3) + (v(xcore.xr8c8.qb) gt v(xcore.xr8c8.q)+0.3) + (v(xcore.xr8c9.q) gt v(xcore.xr8c9.qb)+0.3) + (v(xcore.xr8c10.qb) gt v(xcore.xr8c10.q)+0.3) + (v(xcore.xr8c11.q) gt v(xcore.xr8c11.qb)+0.3) + (v(xcore.xr8c12.qb) gt v(xcore.xr8c12.q)+0.3) + (v(xcore.xr8c13.q) gt v(xcore.xr8c13.qb)+0.3) + (v(xcore.xr8c14.qb) gt v(xcore.xr8c14.q)+0.3) + (v(xcore.xr8c15.q) gt v(xcore.xr8c15.qb)+0.3)
let held = held + (v(xcore.xr9c0.q) gt v(xcore.xr9c0.qb)+0.3) + (v(xcore.xr9c1.qb) gt v(xcore.xr9c1.q)+0.3) + (v(xcore.xr9c2.q) gt v(xcore.xr9c2.qb)+0.3) + (v(xcore.xr9c3.qb) gt v(xcore.xr9c3.q)+0.3) + (v(xcore.xr9c4.q) gt v(xcore.xr9c4.qb)+0.3) + (v(xcore.xr9c5.qb) gt v(xcore.xr9c5.q)+0.3) + (v(xcore.xr9c6.q) gt v(xcore.xr9c6.qb)+0.3) + (v(xcore.xr9c7.qb) gt v(xcore.xr9c7.q)+0.3) + (v(xcore.xr9c8.q) gt v(xcore.xr9c8.qb)+0.3) + (v(xcore.xr9c9.qb) gt v(xcore.xr9c9.q)+0.3) + (v(xcore.xr9c10.q) gt v(xcore.xr9c10.qb)+0.3) + (v(xcore.xr9c11.qb) gt v(xcore.xr9c11.q)+0.3) + (v(xcore.xr9c12.q) gt v(xcore.xr9c12.qb)+0.3) + (v(xcore.xr9c13.qb) gt v(xcore.xr9c13.q)+0.3) + (v(xcore.xr9c14.q) gt v(xcore.xr9c14.qb)+0.3) + (v(xcore.xr9c15.qb) gt v(xcore.xr9c15.q)+0.3)
let held = held + (v(xcore.xr10c0.qb) gt v(xcore.xr10c0.q)+0.3) + (v(xcore.xr10c1.q) gt v(xcore.xr10c1.qb)+0.3) + (v(xcore.xr10c2.qb) gt v(xcore.xr10c2.q)+0.3) + (v(xcore.xr10c3.q) gt v(xcore.xr10c3.qb)+0.3) + (v(xcore.xr10c4.qb) gt v(xcore.xr10c4.q)+0.3) + (v(xcore.xr10c5.q) gt v(xcore.xr10c5.qb)+0.3) + (v(xcore.xr10c6.qb) gt v(xcore.xr10c6.q)+0.3) + (v(xcore.xr10c7.q) gt v(xcore.xr10c7.qb)+0.3) + (v(xcore.xr10c8.qb) gt v(xcore.xr10c8.q)+0.3) + (v(xcore.xr10c9.q) gt v(xcore.xr10c9.qb)+0.3) + (v(xcore.xr10c10.qb) gt v(xcore.xr10c10.q)+0.3) + (v(xcore.xr10c11.q) gt v(xcore.xr10c11.qb)+0.3) + (v(xcore.xr10c12.qb) gt v(xcore.xr10c12.q)+0.3) + (v(xcore.xr10c13.q) gt v(xcore.xr10c13.qb)+0.3) + (v(xcore.xr10c14.qb) gt v(xcore.xr10c14.q)+0.3) + (v(xcore.xr10c15.q) gt v(xcore.xr10c15.qb)+0.3)
let held = held + (v(xcore.xr11c0.q) gt v(xcore.xr11c0.qb)+0.3) + (v(xcore.xr11c1.qb) gt v(xcore.xr11c1.q)+0.3) + (v(xcore.xr11c2.q) gt v(xcore.xr11c2.qb)+0.3) + (v(xcore.xr11c3.qb) gt v(xcore.xr11c3.q)+0.3) + (v(xcore.xr11c4.q) gt v(xcore.xr11c4.qb)+0.3) + (v(xcore.xr11c5.qb) gt v(xcore.xr11c5.q)+0.3) + (v(xcore.xr11c6.q) gt v(xcore.xr11c6.qb)+0.3) + (v(xcore.xr11c7.qb) gt v(xcore.xr11c7.q)+0.3) + (v(xcore.xr11c8.q) gt v(xcore.xr11c8.qb)+0.3) + (v(xcore.xr11c9.qb) gt v(xcore.xr11c9.q)+0.3) + (v(xcore.xr11c10.q) gt v(xcore.xr11c10.qb)+0.3) + (v(xcore.xr11c11.qb) gt v(xcore.xr11c11.q)+0.3) + (v(xcore.xr11c12.q) gt v(xcore.xr11c12.qb)+0.3) + (v(xcore.xr11c13.qb) gt v(xcore.xr11c13.q)+0.3) + (v(xcore.xr11c14.q) gt v(xcore.xr11c14.qb)+0.3) + (v(xcore.xr11c15.qb) gt v(xcore.xr11c15.q)+0.3)
let held = held + (v(xcore.xr12c0.qb) gt v(xcore.xr12c0.q)+0.3) + (v(xcore.xr12c1.q) gt v(xcore.xr12c1.qb)+0.3) + (v(xcore.xr12c2.qb) gt v(xcore.xr12c2.q)+0.3) + (v(xcore.xr12c3.q) gt v(xcore.xr12c3.qb)+0.3) + (v(xcore.xr12c4.qb) gt v(xcore.xr12c4.q)+0.3) + (v(xcore.xr12c5.q) gt v(xcore.xr12c5.qb)+0.3) + (v(xcore.xr12c6.qb) gt v(xcore.xr12c6.q)+0.3) + (v(xcore.xr12c7.q) gt v(xcore.xr12c7.qb)+0.3) + (v(xcore.xr12c8.qb) gt v(xcore.xr12c8.q)+0.3) + (v(xcore.xr12c9.q) gt v(xcore.xr12c9.qb)+0.3) + (v(xcore.xr12c10.qb) gt v(xcore.xr12c10.q)+0.3) + (v(xcore.xr12c11.q) gt v(xcore.xr12c11.qb)+0.3) + (v(xcore.xr12c12.qb) gt v(xcore.xr12c12.q)+0.3) + (v(xcore.xr12c13.q) gt v(xcore.xr12c13.qb)+0.3) + (v(xcore.xr12c14.qb) gt v(xcore.xr12c14.q)+0.3) + (v(xcore.xr12c15.q) gt v(xcore.xr12c15.qb)+0.3)
let held = held + (v(xcore.xr13c0.q) gt v(xcore.xr13c0.qb)+0.3) + (v(xcore.xr13c1.qb) gt v(xcore.xr13c1.q)+0.3) + (v(xcore.xr13c2.q) gt v(xcore.xr13c2.qb)+0.3) + (v(xcore.xr13c3.qb) gt v(xcore.xr13c3.q)+0.3) + (v(xcore.xr13c4.q) gt v(xcore.xr13c4.qb)+0.3) + (v(xcore.xr13c5.qb) gt v(xcore.xr13c5.q)+0.3) + (v(xcore.xr13c6.q) gt v(xcore.xr13c6.qb)+0.3) + (v(xcore.xr13c7.qb) gt v(xcore.xr13c7.q)+0.3) + (v(xcore.xr13c8.q) gt v(xcore.xr13c8.qb)+0.3) + (v(xcore.xr13c9.qb) gt v(xcore.xr13c9.q)+0.3) + (v(xcore.xr13c10.q) gt v(xcore.xr13c10.qb)+0.3) + (v(xcore.xr13c11.qb) gt v(xcore.xr13c11.q)+0.3) + (v(xcore.xr13c12.q) gt v(xcore.xr13c12.qb)+0.3) + (v(xcore.xr13c13.qb) gt v(xcore.xr13c13.q)+0.3) + (v(xcore.xr13c14.q) gt v(xcore.xr13c14.qb)+0.3) + (v(xcore.xr13c15.qb) gt v(xcore.xr13c15.q)+0.3)
let held = held + (v(xcore.xr14c0.qb) gt v(xcore.xr14c0.q)+0.3) + (v(xcore.xr14c1.q) gt v(xcore.xr14c1.qb)+0.3) + (v(xcore.xr14c2.qb) gt v(xcore.xr14c2.q)+0.3) + (v(xcore.xr14c3.q) gt v(xcore.xr14c3.qb)+0.3) + (v(xcore.xr14c4.qb) gt v(xcore.xr14c4.q)+0.3) + (v(xcore.xr14c5.q) gt v(xcore.xr14c5.qb)+0.3) + (v(xcore.xr14c6.qb) gt v(xcore.xr14c6.q)+0.3) + (v(xcore.xr14c7.q) gt v(xcore.xr14c7.qb)+0.3) + (v(xcore.xr14c8.qb) gt v(xcore.xr14c8.q)+0.3) + (v(xcore.xr14c9.q) gt v(xcore.xr14c9.qb)+0.3) + (v(xcore.xr14c10.qb) gt v(xcore.xr14c10.q)+0.3) + (v(xcore.xr14c11.q) gt v(xcore.xr14c11.qb)+0.3) + (v(xcore.xr14c12.qb) gt v(xcore.xr14c12.q)+0.3) + (v(xcore.xr14c13.q) gt v(xcore.xr14c13.qb)+0.3) + (v(xcore.xr14c14.qb) gt v(xcore.xr14c14.q)+0.3) + (v(xcore.xr14c15.q) gt v(xcore.xr14c15.qb)+0.3)
let held = held + (v(xcore.xr15c0.q) gt v(xcore.xr15c0.qb)+0.3) + (v(xcore.xr15c1.qb) gt v(xcore.xr15c1.q)+0.3) + (v(xcore.xr15c2.q) gt v(xcore.xr15c2.qb)+0.3) + (v(xcore.xr15c3.qb) gt v(xcore.xr15c3.q)+0.3) + (v(xcore.xr15c4.q) gt v(xcore.xr15c4.qb)+0.3) + (v(xcore.xr15c5.qb) gt v(xcore.xr15c5.q)+0.3) + (v(xcore.xr15c6.q) gt v(xcore.xr15c6.qb)+0.3) + (v(xcore.xr15c7.qb) gt v(xcore.xr15c7.q)+0.3) + (v(xcore.xr15c8.q) gt v(xcore.xr15c8.qb)+0.3) + (v(xcore.xr15c9.qb) gt v(xcore.xr15c9.q)+0.3) + (v(xcore.xr15c10.q) gt v(xcore.xr15c10.qb)+0.3) + (v(xcore.xr15c11.qb) gt v(xcore.xr15c11.q)+0.3) + (v(xcore.xr15c12.q) gt v(xcore.xr15c12.qb)+0.3) + (v(xcore.xr15c13.qb) gt v(xcore.xr15c13.q)+0.3) + (v(xcore.xr15c14.q) gt v(xcore.xr15c14.qb)+0.3) + (v(xcore.xr15c15.qb) gt v(xcore.xr15c15.q)+0.3)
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
let held = held + (v(xcore.xr0c0.qb) gt v(xcore.xr0c0.q)+0.3) + (v(xcore.xr0c1.q) gt v(xcore.xr0c1.qb)+0.3) + (v(xcore.xr0c2.qb) gt v(xcore.xr0c2.q)+0.3) + (v(xcore.xr0c3.q) gt v(xcore.xr0c3.qb)+0.3) + (v(xcore.xr0c4.qb) gt v(xcore.xr0c4.q)+0.3) + (v(xcore.xr0c5.q) gt v(xcore.xr0c5.qb)+0.3) + (v(xcore.xr0c6.qb) gt v(xcore.xr0c6.q)+0.3) + (v(xcore.xr0c7.q) gt v(xcore.xr0c7.qb)+0.3) + (v(xcore.xr0c8.qb) gt v(xcore.xr0c8.q)+0.3) + (v(xcore.xr0c9.q) gt v(xcore.xr0c9.qb)+0.3) + (v(xcore.xr0c10.qb) gt v(xcore.xr0c10.q)+0.3) + (v(xcore.xr0c11.q) gt v(xcore.xr0c11.qb)+0.3) + (v(xcore.xr0c12.qb) gt v(xcore.xr0c12.q)+0.3) + (v(xcore.xr0c13.q) gt v(xcore.xr0c13.qb)+0.3) + (v(xcore.xr0c14.qb) gt v(xcore.xr0c14.q)+0.3) + (v(xcore.xr0c15.q) gt v(xcore.xr0c15.qb)+0.3)
let held = held + (v(xcore.xr1c0.q) gt v(xcore.xr1c0.qb)+0.3) + (v(xcore.xr1c1.qb) gt v(xcore.xr1c1.q)+0.3) + (v(xcore.xr1c2.q) gt v(xcore.xr1c2.qb)+0.3) + (v(xcore.xr1c3.qb) gt v(xcore.xr1c3.q)+0.3) + (v(xcore.xr1c4.q) gt v(xcore.xr1c4.qb)+0.3) + (v(xcore.xr1c5.qb) gt v(xcore.xr1c5.q)+0.3) + (v(xcore.xr1c6.q) gt v(xcore.xr1c6.qb)+0.3) + (v(xcore.xr1c7.qb) gt v(xcore.xr1c7.q)+0.3) + (v(xcore.xr1c8.q) gt v(xcore.xr1c8.qb)+0.3) + (v(xcore.xr1c9.qb) gt v(xcore.xr1c9.q)+0.3) + (v(xcore.xr1c10.q) gt v(xcore.xr1c10.qb)+0.3) + (v(xcore.xr1c11.qb) gt v(xcore.xr1c11.q)+0.3) + (v(xcore.xr1c12.q) gt v(xcore.xr1c12.qb)+0.3) + (v(xcore.xr1c13.qb) gt v(xcore.xr1c13.q)+0.3) + (v(xcore.xr1c14.q) gt v(xcore.xr1c14.qb)+0.3) + (v(xcore.xr1c15.qb) gt v(xcore.xr1c15.q)+0.3)
let held = held + (v(xcore.xr2c0.qb) gt v(xcore.xr2c0.q)+0.3) + (v(xcore.xr2c1.q) gt v(xcore.xr2c1.qb)+0.3) + (v(xcore.xr2c2.qb) gt v(xcore.xr2c2.q)+0.3) + (v(xcore.xr2c3.q) gt v(xcore.xr2c3.qb)+0.3) + (v(xcore.xr2c4.qb) gt v(xcore.xr2c4.q)+0.3) + (v(xcore.xr2c5.q) gt v(xcore.xr2c5.qb)+0.3) + (v(xcore.xr2c6.qb) gt v(xcore.xr2c6.q)+0.3) + (v(xcore.xr2c7.q) gt v(xcore.xr2c7.qb)+0.3) + (v(xcore.xr2c8.qb) gt v(xcore.xr2c8.q)+0.3) + (v(xcore.xr2c9.q) gt v(xcore.xr2c9.qb)+0.3) + (v(xcore.xr2c10.qb) gt v(xcore.xr2c10.q)+0.3) + (v(xcore.xr2c11.q) gt v(xcore.xr2c11.qb)+0.3) + (v(xcore.xr2c12.qb) gt v(xcore.xr2c12.q)+0.3) + (v(xcore.xr2c13.q) gt v(xcore.xr2c13.qb)+0.3) + (v(xcore.xr2c14.qb) gt v(xcore.xr2c14.q)+0.3) + (v(xcore.xr2c15.q) gt v(xcore.xr2c15.qb)+0.3)
let held = held + (v(xcore.xr3c0.q) gt v(xcore.xr3c0.qb)+0.3) + (v(xcore.xr3c1.qb) gt v(xcore.xr3c1.q)+0.3) + (v(xcore.xr3c2.q) gt v(xcore.xr3c2.qb)+0.3) + (v(xcore.xr3c3.qb) gt v(xcore.xr3c3.q)+0.3) + (v(xcore.xr3c4.q) gt v(xcore.xr3c4.qb)+0.3) + (v(xcore.xr3c5.qb) gt v(xcore.xr3c5.q)+0.3) + (v(xcore.xr3c6.q) gt v(xcore.xr3c6.qb)+0.3) + (v(xcore.xr3c7.qb) gt v(xcore.xr3c7.q)+0.3) + (v(xcore.xr3c8.q) gt v(xcore.xr3c8.qb)+0.3) + (v(xcore.xr3c9.qb) gt v(xcore.xr3c9.q)+0.3) + (v(xcore.xr3c10.q) gt v(xcore.xr3c10.qb)+0.3) + (v(xcore.xr3c11.qb) gt v(xcore.xr3c11.q)+0.3) + (v(xcore.xr3c12.q) gt v(xcore.xr3c12.qb)+0.3) + (v(xcore.xr3c13.qb) gt v(xcore.xr3c13.q)+0.3) + (v(xcore.xr3c14.q) gt v(xcore.xr3c14.qb)+0.3) + (v(xcore.xr3c15.qb) gt v(xcore.xr3c15.q)+0.3)
let held = held + (v(xcore.xr4c0.qb) gt v(xcore.xr4c0.q)+0.3) + (v(xcore.xr4c1.q) gt v(xcore.xr4c1.qb)+0.3) + (v(xcore.xr4c2.qb) gt v(xcore.xr4c2.q)+0.3) + (v(xcore.xr4c3.q) gt v(xcore.xr4c3.qb)+0.3) + (v(xcore.xr4c4.qb) gt v(xcore.xr4c4.q)+0.3) + (v(xcore.xr4c5.q) gt v(xcore.xr4c5.qb)+0.3) + (v(xcore.xr4c6.qb) gt v(xcore.xr4c6.q)+0.3) + (v(xcore.xr4c7.q) gt v(xcore.xr4c7.qb)+0.3) + (v(xcore.xr4c8.qb) gt v(xcore.xr4c8.q)+0.3) + (v(xcore.xr4c9.q) gt v(xcore.xr4c9.qb)+0.3) + (v(xcore.xr4c10.qb) gt v(xcore.xr4c10.q)+0.3) + (v(xcore.xr4c11.q) gt v(xcore.xr4c11.qb)+0.3) + (v(xcore.xr4c12.qb) gt v(xcore.xr4c12.q)+0.3) + (v(xcore.xr4c13.q) gt v(xcore.xr4c13.qb)+0.3) + (v(xcore.xr4c14.qb) gt v(xcore.xr4c14.q)+0.3) + (v(xcore.xr4c15.q) gt v(xcore.xr4c15.qb)+0.3)
let held = held + (v(xcore.xr5c0.q) gt v(xcore.xr5c0.qb)+0.3) + (v(xcore.xr5c1.qb) gt v(xcore.xr5c1.q)+0.3) + (v(xcore.xr5c2.q) gt v(xcore.xr5c2.qb)+0.3) + (v(xcore.xr5c3.qb) gt v(xcore.xr5c3.q)+0.3) + (v(xcore.xr5c4.q) gt v(xcore.xr5c4.qb)+0.3) + (v(xcore.xr5c5.qb) gt v(xcore.xr5c5.q)+0.3) + (v(xcore.xr5c6.q) gt v(xcore.xr5c6.qb)+0.3) + (v(xcore.xr5c7.qb) gt v(xcore.xr5c7.q)+0.3) + (v(xcore.xr5c8.q) gt v(xcore.xr5c8.qb)+0.3) + (v(xcore.xr5c9.qb) gt v(xcore.xr5c9.q)+0.3) + (v(xcore.xr5c10.q) gt v(xcore.xr5c10.qb)+0.3) + (v(xcore.xr5c11.qb) gt v(xcore.xr5c11.q)+0.3) + (v(xcore.xr5c12.q) gt v(xcore.xr5c12.qb)+0.3) + (v(xcore.xr5c13.qb) gt v(xcore.xr5c13.q)+0.3) + (v(xcore.xr5c14.q) gt v(xcore.xr5c14.qb)+0.3) + (v(xcore.xr5c15.qb) gt v(xcore.xr5c15.q)+0.3)
let held = held + (v(xcore.xr6c0.qb) gt v(xcore.xr6c0.q)+0.3) + (v(xcore.xr6c1.q) gt v(xcore.xr6c1.qb)+0.3) + (v(xcore.xr6c2.qb) gt v(xcore.xr6c2.q)+0.3) + (v(xcore.xr6c3.q) gt v(xcore.xr6c3.qb)+0.3) + (v(xcore.xr6c4.qb) gt v(xcore.xr6c4.q)+0.3) + (v(xcore.xr6c5.q) gt v(xcore.xr6c5.qb)+0.3) + (v(xcore.xr6c6.qb) gt v(xcore.xr6c6.q)+0.3) + (v(xcore.xr6c7.q) gt v(xcore.xr6c7.qb)+0.3) + (v(xcore.xr6c8.qb) gt v(xcore.xr6c8.q)+0.3) + (v(xcore.xr6c9.q) gt v(xcore.xr6c9.qb)+0.3) + (v(xcore.xr6c10.qb) gt v(xcore.xr6c10.q)+0.3) + (v(xcore.xr6c11.q) gt v(xcore.xr6c11.qb)+0.3) + (v(xcore.xr6c12.qb) gt v(xcore.xr6c12.q)+0.3) + (v(xcore.xr6c13.q) gt v(xcore.xr6c13.qb)+0.3) + (v(xcore.xr6c14.qb) gt v(xcore.xr6c14.q)+0.3) + (v(xcore.xr6c15.q) gt v(xcore.xr6c15.qb)+0.3)
let held = held + (v(xcore.xr7c0.q) gt v(xcore.xr7c0.qb)+0.3) + (v(xcore.xr7c1.qb) gt v(xcore.xr7c1.q)+0.3) + (v(xcore.xr7c2.q) gt v(xcore.xr7c2.qb)+0.3) + (v(xcore.xr7c3.qb) gt v(xcore.xr7c3.q)+0.3) + (v(xcore.xr7c4.q) gt v(xcore.xr7c4.qb)+0.3) + (v(xcore.xr7c5.qb) gt v(xcore.xr7c5.q)+0.3) + (v(xcore.xr7c6.q) gt v(xcore.xr7c6.qb)+0.3) + (v(xcore.xr7c7.qb) gt v(xcore.xr7c7.q)+0.3) + (v(xcore.xr7c8.q) gt v(xcore.xr7c8.qb)+0.3) + (v(xcore.xr7c9.qb) gt v(xcore.xr7c9.q)+0.3) + (v(xcore.xr7c10.q) gt v(xcore.xr7c10.qb)+0.3) + (v(xcore.xr7c11.qb) gt v(xcore.xr7c11.q)+0.3) + (v(xcore.xr7c12.q) gt v(xcore.xr7c12.qb)+0.3) + (v(xcore.xr7c13.qb) gt v(xcore.xr7c13.q)+0.3) + (v(xcore.xr7c14.q) gt v(xcore.xr7c14.qb)+0.3) + (v(xcore.xr7c15.qb) gt v(xcore.xr7c15.q)+0.3)
let held = held + (v(xcore.xr8c0.qb) gt v(xcore.xr8c0.q)+0.3) + (v(xcore.xr8c1.q) gt v(xcore.xr8c1.qb)+0.3) + (v(xcore.xr8c2.qb) gt v(xcore.xr8c2.q)+0.3) + (v(xcore.xr8c3.q) gt v(xcore.xr8c3.qb)+0.3) + (v(xcore.xr8c4.qb) gt v(xcore.xr8c4.q)+0.3) + (v(xcore.xr8c5.q) gt v(xcore.xr8c5.qb)+0.3) + (v(xcore.xr8c6.qb) gt v(xcore.xr8c6.q)+0.3) + (v(xcore.xr8c7.q) gt v(xcore.xr8c7.qb)+0.3) + (v(xcore.xr8c8.qb) gt v(xcore.xr8c8.q)+0.3) + (v(xcore.xr8c9.q) gt v(xcore.xr8c9.qb)+0.3) + (v(xcore.xr8c10.qb) gt v(xcore.xr8c10.q)+0.3) + (v(xcore.xr8c11.q) gt v(xcore.xr8c11.qb)+0.3) + (v(xcore.xr8c12.qb) gt v(xcore.xr8c12.q)+0.3) + (v(xcore.xr8c13.q) gt v(xcore.xr8c13.qb)+0.3) + (v(xcore.xr8c14.qb) gt v(xcore.xr8c14.q)+0.3) + (v(xcore.xr8c15.q) gt v(xcore.xr8c15.qb)+0.3)
let held = held + (v(xcore.xr9c0.q) gt v(xcore.xr9c0.qb)+0.3) + (v(xcore.xr9c1.qb) gt v(xcore.xr9c1.q)+0.3) + (v(xcore.xr9c2.q) gt v(xcore.xr9c2.qb)+0.3) + (v(xcore.xr9c3.qb) gt v(xcore.xr9c3.q)+0.3) + (v(xcore.xr9c4.q) gt v(xcore.xr9c4.qb)+0.3) + (v(xcore.xr9c5.qb) gt v(xcore.xr9c5.q)+0.3) + (v(xcore.xr9c6.q) gt v(xcore.xr9c6.qb)+0.3) + (v(xcore.xr9c7.qb) gt v(xcore.xr9c7.q)+0.3) + (v(xcore.xr9c8.q) gt v(xcore.xr9c8.qb)+0.3) + (v(xcore.xr9c9.qb) gt v(xcore.xr9c9.q)+0.3) + (v(xcore.xr9c10.q) gt v(xcore.xr9c10.qb)+0.3) + (v(xcore.xr9c11.qb) gt v(xcore.xr9c11.q)+0.3) + (v(xcore.xr9c12.q) gt v(xcore.xr9c12.qb)+0.3) + (v(xcore.xr9c13.qb) gt v(xcore.xr9c13.q)+0.3) + (v(xcore.xr9c14.q) gt v(xcore.xr9c14.qb)+0.3) + (v(xcore.xr9c15.qb) gt v(xcore.xr9c15.q)+0.3)
let held = held + (v(xcore.xr10c0.qb) gt v(xcore.xr10c0.q)+0.3) + (v(xcore.xr10c1.q) gt v(xcore.xr10c1.qb)+0.3) + (v(xcore.xr10c2.qb) gt v(xcore.xr10c2.q)+0.3) + (v(xcore.xr10c3.q) gt v(xcore.xr10c3.qb)+0.3) + (v(xcore.xr10c4.qb) gt v(xcore.xr10c4.q)+0.3) + (v(xcore.xr10c5.q) gt v(xcore.xr10c5.qb)+0.3) + (v(xcore.xr10c6.qb) gt v(xcore.xr10c6.q)+0.3) + (v(xcore.xr10c7.q) gt v(xcore.xr10c7.qb)+0.3) + (v(xcore.xr10c8.qb) gt v(xcore.xr10c8.q)+0.3) + (v(xcore.xr10c9.q) gt v(xcore.xr10c9.qb)+0.3) + (v(xcore.xr10c10.qb) gt v(xcore.xr10c10.q)+0.3) + (v(xcore.xr10c11.q) gt v(xcore.xr10c11.qb)+0.3) + (v(xcore.xr10c12.qb) gt v(xcore.xr10c12.q)+0.3) + (v(xcore.xr10c13.q) gt v(xcore.xr10c13.qb)+0.3) + (v(xcore.xr10c14.qb) gt v(xcore.xr10c14.q)+0.3) + (v(xcore.xr10c15.q) gt v(xcore.xr10c15.qb)+0.3)
let held = held + (v(xcore.xr11c0.q) gt v(xcore.xr11c0.qb)+0.3) + (v(xcore.xr11c1.qb) gt v(xcore.xr11c1.q)+0.3) + (v(xcore.xr11c2.q) gt v(xcore.xr11c2.qb)+0.3) + (v(xcore.xr11c3.qb) gt v(xcore.xr11c3.q)+0.3) + (v(xcore.xr11c4.q) gt v(xcore.xr11c4.qb)+0.3) + (v(xcore.xr11c5.qb) gt v(xcore.xr11c5.q)+0.3) + (v(xcore.xr11c6.q) gt v(xcore.xr11c6.qb)+0.3) + (v(xcore.xr11c7.qb) gt v(xcore.xr11c7.q)+0.3) + (v(xcore.xr11c8.q) gt v(xcore.xr11c8.qb)+0.3) + (v(xcore.xr11c9.qb) gt v(xcore.xr11c9.q)+0.3) + (v(xcore.xr11c10.q) gt v(xcore.xr11c10.qb)+0.3) + (v(xcore.xr11c11.qb) gt v(xcore.xr11c11.q)+0.3) + (v(xcore.xr11c12.q) gt v(xcore.xr11c12.qb)+0.3) + (v(xcore.xr11c13.qb) gt v(xcore.xr11c13.q)+0.3) + (v(xcore.xr11c14.q) gt v(xcore.xr11c14.qb)+0.3) + (v(xcore.xr11c15.qb) gt v(xcore.xr11c15.q)+0.3)
let held = held + (v(xcore.xr12c0.qb) gt v(xcore.xr12c0.q)+0.3) + (v(xcore.xr12c1.q) gt v(xcore.xr12c1.qb)+0.3) + (v(xcore.xr12c2.qb) gt v(xcore.xr12c2.q)+0.3) + (v(xcore.xr12c3.q) gt v(xcore.xr12c3.qb)+0.3) + (v(xcore.xr12c4.qb) gt v(xcore.xr12c4.q)+0.3) + (v(xcore.xr12c5.q) gt v(xcore.xr12c5.qb)+0.3) + (v(xcore.xr12c6.qb) gt v(xcore.xr12c6.q)+0.3) + (v(xcore.xr12c7.q) gt v(xcore.xr12c7.qb)+0.3) + (v(xcore.xr12c8.qb) gt v(xcore.xr12c8.q)+0.3) + (v(xcore.xr12c9.q) gt v(xcore.xr12c9.qb)+0.3) + (v(xcore.xr12c10.qb) gt v(xcore.xr12c10.q)+0.3) + (v(xcore.xr12c11.q) gt v(xcore.xr12c11.qb)+0.3) + (v(xcore.xr12c12.qb) gt v(xcore.xr12c12.q)+0.3) + (v(xcore.xr12c13.q) gt v(xcore.xr12c13.qb)+0.3) + (v(xcore.xr12c14.qb) gt v(xcore.xr12c14.q)+0.3) + (v(xcore.xr12c15.q) gt v(xcore.xr12c15.qb)+0.3)
let held = held + (v(xcore.xr13c0.q) gt v(xcore.xr13c0.qb)+0.3) + (v(xcore.xr13c1.qb) gt v(xcore.xr13c1.q)+0.3) + (v(xcore.xr13c2.q) gt v(xcore.xr13c2.qb)+0.3) + (v(xcore.xr13c3.qb) gt v(xcore.xr13c3.q)+0.3) + (v(xcore.xr13c4.q) gt v(xcore.xr13c4.qb)+0.3) + (v(xcore.xr13c5.qb) gt v(xcore.xr13c5.q)+0.3) + (v(xcore.xr13c6.q) gt v(xcore.xr13c6.qb)+0.3) + (v(xcore.xr13c7.qb) gt v(xcore.xr13c7.q)+0.3) + (v(xcore.xr13c8.q) gt v(xcore.xr13c8.qb)+0.3) + (v(xcore.xr13c9.qb) gt v(xcore.xr13c9.q)+0.3) + (v(xcore.xr13c10.q) gt v(xcore.xr13c10.qb)+0.3) + (v(xcore.xr13c11.qb) gt v(xcore.xr13c11.q)+0.3) + (v(xcore.xr13c12.q) gt v(xcore.xr13c12.qb)+0.3) + (v(xcore.xr13c13.qb) gt v(xcore.xr13c13.q)+0.3) + (v(xcore.xr13c14.q) gt v(xcore.xr13c14.qb)+0.3) + (v(xcore.xr13c15.qb) gt v(xcore.xr13c15.q)+0.3)
let held = held + (v(xcore.xr14c0.qb) gt v(xcore.xr14c0.q)+0.3) + (v(xcore.xr14c1.q) gt v(xcore.xr14c1.qb)+0.3) + (v(xcore.xr14c2.qb) gt v(xcore.xr14c2.q)+0.3) + (v(xcore.xr14c3.q) gt v(xcore.xr14c3.qb)+0.3) + (v(xcore.xr14c4.qb) gt v(xcore.xr14c4.q)+0.3) + (v(xcore.xr14c5.q) gt v(xcore.xr14c5.qb)+0.3) + (v(xcore.xr14c6.qb) gt v(xcore.xr14c6.q)+0.3) + (v(xcore.xr14c7.q) gt v(xcore.xr14c7.qb)+0.3) + (v(xcore.xr14c8.qb) gt v(xcore.xr14c8.q)+0.3) + (v(xcore.xr14c9.q) gt v(xcore.xr14c9.qb)+0.3) + (v(xcore.xr14c10.qb) gt v(xcore.xr14c10.q)+0.3) + (v(xcore.xr14c11.q) gt v(xcore.xr14c11.qb)+0.3) + (v(xcore.xr14c12.qb) gt v(xcore.xr14c12.q)+0.3) + (v(xcore.xr14c13.q) gt v(xcore.xr14c13.qb)+0.3) + (v(xcore.xr14c14.qb) gt v(xcore.xr14c14.q)+0.3) + (v(xcore.xr14c15.q) gt v(xcore.xr14c15.qb)+0.3)
let held = held + (v(xcore.xr15c0.q) gt v(xcore.xr15c0.qb)+0.3) + (v(xcore.xr15c1.qb) gt v(xcore.xr15c1.q)+0.3) + (v(xcore.xr15c2.q) gt v(xcore.xr15c2.qb)+0.3) + (v(xcore.xr15c3.qb) gt v(xcore.xr15c3.q)+0.3) + (v(xcore.xr15c4.q) gt v(xcore.xr15c4.qb)+0.3) + (v(xcore.xr15c5.qb) gt v(xcore.xr15c5.q)+0.3) + (v(xcore.xr15c6.q) gt v(xcore.xr15c6.qb)+0.3) + (v(xcore.xr15c7.qb) gt v(xcore.xr15c7.q)+0.3) + (v(xcore.xr15c8.q) gt v(xcore.xr15c8.qb)+0.3) + (v(xcore.xr15c9.qb) gt v(xcore.xr15c9.q)+0.3) + (v(xcore.xr15c10.q) gt v(xcore.xr15c10.qb)+0.3) + (v(xcore.xr15c11.qb) gt v(xcore.xr15c11.q)+0.3) + (v(xcore.xr15c12.q) gt v(xcore.xr15c12.qb)+0.3) + (v(xcore.xr15c13.qb) gt v(xcore.xr15c13.q)+0.3) + (v(xcore.xr15c14.q) gt v(xcore.xr15c14.qb)+0.3) + (v(xcore.xr15c15.qb) gt v(xcore.xr15c15.q)+0.3)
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
