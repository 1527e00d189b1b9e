budlow function: checkerboard, sleep, wake, read back
.include $ROOT/spice/core.spice
.include $ROOT/spice/column.spice
.include $ROOT/spice/macro.spice
.include $ROOT/benches/ramp_fine.inc
.include $ROOT/benches/harness.inc
.include $ROOT/benches/seq_cosim.inc
.include $ROOT/build/stim/function_sources.sp
* a tenth of the default tolerance costs twice the Newton iterations and moved no edge of the
* access by more than 12 ps in the first 550 ns at tt
.options reltol=1e-3
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq/budlow_seq_cosim.vvp"] delay=10p

xdut CLK CE WE A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 SLEEP RST_N READY SLEEP_ACK ACC_EN_SEQ READY_SEQ SEQ_RST_N VDD_SEQ VDD_M 0 macro

.include $ROOT/build/stim/start_macro.sp

.control
* ngspice lowers trtol to 1 in any circuit with an XSPICE device (the co-simulated sequencer), and
* xtrtol overrides it: at 2 the whole run took about 18 % fewer Newton iterations at all five corners
* and read all 256 bits, while trtol 7 and chgtol 1e-13 each stopped at some corner with a time step
* too small (note Function run at a trtol lowered by the co-simulated sequencer)
set xtrtol=2
save v(clk) v(sleep) v(ready) v(vdd_m) v(xdut.xcore.vssc) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(xdut.wl0) v(xdut.wl1) v(xdut.wl2) v(xdut.wl3) v(xdut.wl4) v(xdut.wl5) v(xdut.wl6) v(xdut.wl7) v(xdut.wl8) v(xdut.wl9) v(xdut.wl10) v(xdut.wl11) v(xdut.wl12) v(xdut.wl13) v(xdut.wl14) v(xdut.wl15)
tran 0.1n 5.00228m 0 10u uic
rusage all
meas tran supply find v(vdd_m) at=1u
let half = 0.5 * supply
meas tran vssc_wake find v(xdut.xcore.vssc) when v(sleep)=$&half fall=last
meas tran released when v(sleep)=$&half fall=last
* first fall below 20 mV after the release, as later reads bounce the source line past 20 mV again,
* and READY's first rise after the release, so an early glitch of READY is not hidden by its last rise.
* the search starts 100 ns early, as $& prints only six digits, which round 5 ms to 5 ns.
* each time is one trig and targ measure, since two times near 5 ms printed apart lose the nanoseconds
let search = released - 100e-9
meas tran ready_margin trig v(xdut.xcore.vssc) val=0.02 fall=1 td=$&search targ v(ready) val=$&half rise=1 td=$&search
meas tran wake trig v(sleep) val=$&half fall=last targ v(xdut.xcore.vssc) val=0.02 fall=1 td=$&search
let vssc_at_wake_mv = vssc_wake * 1000
let ready_margin_ns = ready_margin * 1e9
let wake_ns = wake * 1e9
echo "vssc_at_wake_mv = $&vssc_at_wake_mv"
echo "ready_margin_ns = $&ready_margin_ns"
echo "wake_ns = $&wake_ns"
set wr_singlescale
set wr_vecnames
wrdata function.txt v(clk) v(vdd_m) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(xdut.wl0) v(xdut.wl1) v(xdut.wl2) v(xdut.wl3) v(xdut.wl4) v(xdut.wl5) v(xdut.wl6) v(xdut.wl7) v(xdut.wl8) v(xdut.wl9) v(xdut.wl10) v(xdut.wl11) v(xdut.wl12) v(xdut.wl13) v(xdut.wl14) v(xdut.wl15)
shell cp $ROOT/build/stim/function.ops function.ops
.endc
.end
