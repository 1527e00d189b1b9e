model block: extracted core in sleep, source line held by a bench source at each level
.include @HEADER@
.include @NETLIST@

vcore vdd 0 dc {vdd}
vbitline bl_s 0 dc {vdd}
vss vss 0 0
vslp slp_s 0 0
rslp slp_s slp_n 1k
.include @ROOT@/build/stim/core_connection.sp
vforce xcore.vssc 0 dc 0

xcore wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0
+ blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14
+ blb15 slp_n vdd vss core

* pattern of the power-up program, footer gate off
.include @FOLDER@/core_nodeset.sp

.control
set wr_singlescale
set wr_vecnames
set clamp_probes = ( @CLAMP@ )
set footer_probes = ( @FOOTER@ )
save i(vcore) i(vbitline) i(vforce) xcore.vssc $clamp_probes $footer_probes
@PULLUP_SAVES@
.include @ROOT@/build/stim/core_save.ctl
@SWEEPS@
.endc
.end
