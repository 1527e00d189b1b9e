budlow active power: writes and reads alternating on toggling data at 20 MHz
.include $ROOT/spice/core.spice
.include $ROOT/spice/column.spice
.include $ROOT/spice/macro.spice
.include $ROOT/spice/budlow.spice
.include $ROOT/benches/ramp_fine.inc
.include $ROOT/benches/harness.inc
.include $ROOT/build/stim/power_sources.sp

xdut CLK CE WE A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 SLEEP RST_N READY WAKE0 WAKE1 WAKE2 WAKE3 VDD_M 0 budlow

.include $ROOT/build/stim/start_budlow.sp

.control
save i(vsupply) v(vdd_source) v(clk) v(vdd_m) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(xdut.xmacro.wl0) v(xdut.xmacro.wl1) v(xdut.xmacro.wl2) v(xdut.xmacro.wl3) v(xdut.xmacro.wl4) v(xdut.xmacro.wl5) v(xdut.xmacro.wl6) v(xdut.xmacro.wl7) v(xdut.xmacro.wl8) v(xdut.xmacro.wl9) v(xdut.xmacro.wl10) v(xdut.xmacro.wl11) v(xdut.xmacro.wl12) v(xdut.xmacro.wl13) v(xdut.xmacro.wl14) v(xdut.xmacro.wl15)
* the last read is checked 1 ns before the next rising edge at 850 ns
tran 0.1n 0.855u 0 10n uic
rusage all
set wr_singlescale
set wr_vecnames
wrdata power.txt i(vsupply) v(vdd_source) v(clk) v(vdd_m) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(xdut.xmacro.wl0) v(xdut.xmacro.wl1) v(xdut.xmacro.wl2) v(xdut.xmacro.wl3) v(xdut.xmacro.wl4) v(xdut.xmacro.wl5) v(xdut.xmacro.wl6) v(xdut.xmacro.wl7) v(xdut.xmacro.wl8) v(xdut.xmacro.wl9) v(xdut.xmacro.wl10) v(xdut.xmacro.wl11) v(xdut.xmacro.wl12) v(xdut.xmacro.wl13) v(xdut.xmacro.wl14) v(xdut.xmacro.wl15)
shell cp $ROOT/build/stim/power.ops power.ops
.endc
.end
