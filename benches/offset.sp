sleep offset of the core reached from two starts
.include $ROOT/spice/core.spice

vdd vdd_s 0 {vdd}
rvdd vdd_s vdd 1
vss vss 0 0

* sleep state through bench source impedances
vslp slp_s 0 0
rslp slp_s slp_n 1k
vbl bl_s 0 {vdd}
.include $ROOT/build/stim/core_connection.sp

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
.include $ROOT/build/stim/core_start.sp

.option klu
.control
save xcore.vssc
.include $ROOT/build/stim/core_save.ctl

* start from 0 V
tran 10u 5m 0 100u
meas tran zero_start find v(xcore.vssc) at=0.5u
meas tran zero_end find v(xcore.vssc) at=5m
.include $ROOT/build/stim/core_held.ctl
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
.include $ROOT/build/stim/core_held.ctl
meas tran high_held find held at=5m
if abs(high_start - 0.6) > 0.05
  echo "error: the source line did not start at 0.6 V"
  quit 1
end
if high_held ne 256
  echo "error: the checkerboard did not hold after the start at 0.6 V"
  quit 1
end

* offset_mv is judged against largest_offset of the snm bench, at which the probes are held
let start_spread_mv = abs(tran1.zero_end - high_end)*1000
let offset_mv = tran1.zero_end*1000
print start_spread_mv
print offset_mv
.endc
.end
