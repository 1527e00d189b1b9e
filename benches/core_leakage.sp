leakage reduction of the core's source line, footer on against sleep
.include $ROOT/spice/core.spice

vdd vdd_s 0 {vdd}
rvdd vdd_s vdd 1
* the core's ground has its own source, so that i(vss) returns the source-line current
* with the small share of the footer gate buffer
vss vss 0 0

* footer on for 2 us, then sleep
vslp slp_s 0 pwl(0 {vdd} 2u {vdd} 2.1u 0)
rslp slp_s slp_n 1k

* bitlines precharged, wordlines low
vbl bl_s 0 {vdd}
.include $ROOT/build/stim/core_connection.sp

xcore wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0
+ blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14
+ blb15 slp_n vdd vss core

* checkerboard with the footer on
.include $ROOT/build/stim/core_start_awake.sp

.option klu
.control
save i(vss) v(xcore.vssc)
.include $ROOT/build/stim/core_save.ctl
* the source line settles with a time constant near 2.5 us at ff_hot; the last
* two windows tell how far it still moves
tran 20n 20u 0 200n
meas tran i_on avg i(vss) from=1u to=2u
meas tran i_sleep avg i(vss) from=18u to=20u
meas tran vssc_before avg v(xcore.vssc) from=15u to=17u
meas tran vssc_end avg v(xcore.vssc) from=18u to=20u
.include $ROOT/build/stim/core_held.ctl
meas tran held_end find held at=20u
let reduction = i_on / i_sleep
let offset_mv = vssc_end * 1000
let settle_mv = (vssc_end - vssc_before) * 1000
print reduction
print offset_mv
print settle_mv

* a line still moving 1 mV between the windows would leave the sleep current a few percent low
if abs(settle_mv) > 1
  echo "error: the source line has not settled by the end of the run"
  quit 1
end
if held_end ne 256
  echo "error: cells of the core lost their data"
  quit 1
end
.endc
.end
