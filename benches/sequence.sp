budlow seeded random sequence: writes, reads and idle cycles over all rows, every read checked
.include $ROOT/spice/core.spice
.include $ROOT/spice/column.spice
.include $ROOT/spice/macro.spice
.include $ROOT/benches/ramp_fine.inc
.include $ROOT/benches/harness.inc
.include $ROOT/benches/seq_cosim.inc
.include $ROOT/build/stim/sequence_sources.sp
* the function bench's solver settings, so that a stop met here would also be met there
.options reltol=1e-3
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq/budlow_seq_cosim.vvp"] delay=10p

xdut CLK CE WE A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 SLEEP RST_N READY SLEEP_ACK ACC_EN_SEQ READY_SEQ SEQ_RST_N VDD_SEQ VDD_M 0 macro

.include $ROOT/build/stim/start_macro.sp

.control
set xtrtol=2
save v(clk) v(vdd_m) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(xdut.wl0) v(xdut.wl1) v(xdut.wl2) v(xdut.wl3) v(xdut.wl4) v(xdut.wl5) v(xdut.wl6) v(xdut.wl7) v(xdut.wl8) v(xdut.wl9) v(xdut.wl10) v(xdut.wl11) v(xdut.wl12) v(xdut.wl13) v(xdut.wl14) v(xdut.wl15)
* to the end mark of the program
tran 0.1n 4.125u 0 10n uic
rusage all

* the record and operations under the names that measure.function reads by default
set wr_singlescale
set wr_vecnames
wrdata function.txt v(clk) v(vdd_m) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(xdut.wl0) v(xdut.wl1) v(xdut.wl2) v(xdut.wl3) v(xdut.wl4) v(xdut.wl5) v(xdut.wl6) v(xdut.wl7) v(xdut.wl8) v(xdut.wl9) v(xdut.wl10) v(xdut.wl11) v(xdut.wl12) v(xdut.wl13) v(xdut.wl14) v(xdut.wl15)
shell cp $ROOT/build/stim/sequence.ops function.ops
.endc
.end
