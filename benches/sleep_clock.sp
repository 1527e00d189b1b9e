budlow sleep_clock: asleep from power-up, CLK stopped, then running at 32 kHz and at 20 MHz
.include $ROOT/spice/core.spice
.include $ROOT/spice/column.spice
.include $ROOT/spice/macro.spice
.include $ROOT/spice/budlow.spice
.include $ROOT/benches/ramp_fine.inc
.include $ROOT/benches/harness.inc
.include $ROOT/build/stim/sleep_clock_sources.sp

xdut CLK CE WE A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 SLEEP RST_N READY WAKE0 WAKE1 WAKE2 WAKE3 VDD_M 0 budlow

.include $ROOT/build/stim/start_budlow.sp

* asleep from power-up: latch set, sequencer supply at 0 V
.ic v(xdut.xmacro.xsleep.latch)=0.1 v(xdut.xmacro.xsleep.latch_n)=0 v(xdut.vdd_seq)=0

.control
save i(vsupply) i(vsource_clk) v(clk) v(xdut.xmacro.slp_n) v(xdut.xmacro.xcore.vssc)
* a 2 us maximum step, since between the slow clock's edges only the source line moves
tran 1n 354.575u 0 2u uic
set wr_singlescale
set wr_vecnames
let footer_enable = v(xdut.xmacro.slp_n)
let vssc = v(xdut.xmacro.xcore.vssc)
* the charge that the clock's driver gives the CLK pin on each rising edge, which comes from its own supply
let clock_drive = (abs(i(vsource_clk)) - i(vsource_clk)) / 2
wrdata standby.txt i(vsupply) clock_drive v(clk) footer_enable vssc
meas tran offset avg vssc from=30u to=40u
let offset_mv = offset * 1000
echo "offset_mv = $&offset_mv"
shell cp $ROOT/build/stim/sleep_clock.ops standby.ops
.endc
.end
