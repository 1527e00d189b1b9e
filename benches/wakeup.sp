budlow wake-up: SLEEP falls after the source line has settled in sleep
.include $ROOT/spice/core.spice
.include $ROOT/spice/column.spice
.include $ROOT/spice/macro.spice
.include $ROOT/benches/ramp_fine.inc
.include $ROOT/benches/harness.inc
.include $ROOT/benches/seq_cosim.inc
.include $ROOT/build/stim/wakeup_sources.sp
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq/budlow_seq_cosim.vvp"] delay=10p

xdut CLK CE WE A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 SLEEP RST_N READY SLEEP_ACK ACC_EN_SEQ READY_SEQ SEQ_RST_N VDD_SEQ VDD_M 0 macro

.include $ROOT/build/stim/start_macro.sp

.control
save v(sleep) v(vdd_source) v(xdut.xcore.vssc)
tran 0.1n 5.000625m 0 10u uic
meas tran supply find v(vdd_source) at=1u
let half = 0.5 * supply
meas tran vssc_before find v(xdut.xcore.vssc) when v(sleep)=$&half fall=last
* one trig and targ measure, as the difference of two times near 5 ms printed with six digits loses the nanoseconds
meas tran t_wake trig v(sleep) val=$&half fall=last targ v(xdut.xcore.vssc) val=0.02 fall=last
let t_wake_ns = t_wake * 1e9
let vssc_before_mv = vssc_before * 1000
echo "t_wake_ns = $&t_wake_ns"
echo "vssc_before_mv = $&vssc_before_mv"
* the source line must sit within 5 % of its settled offset when SLEEP falls
meas tran released when v(sleep)=$&half fall=last
let source = v(xdut.xcore.vssc)
.include $ROOT/benches/settled.ctl
.endc
.end
