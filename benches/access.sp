budlow access: far row and far column, read both ways
.include $ROOT/spice/core.spice
.include $ROOT/spice/column.spice
.include $ROOT/spice/macro.spice
.include $ROOT/benches/ramp_fine.inc
.include $ROOT/benches/harness.inc
.include $ROOT/benches/seq_cosim.inc
.include $ROOT/build/stim/access_sources.sp
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq/budlow_seq_cosim.vvp"] delay=10p

* the default tolerance, as in the function bench, for half the Newton iterations
.options reltol=1e-3

xdut CLK CE WE A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 SLEEP RST_N READY SLEEP_ACK ACC_EN_SEQ READY_SEQ SEQ_RST_N VDD_SEQ VDD_M 0 macro

.include $ROOT/build/stim/start_macro.sp

.control
save v(clk) v(ce) v(we) v(xdut.xcore.vssc) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
tran 0.1n 0.95u 0 10n uic

* source line bounce over the read cycles (CE high, WE low), each of them a whole-row read
let half = 0.5 * vecmax(v(clk))
let reading = (v(ce) gt half) * (v(we) lt half)
if mean(reading) eq 0
  echo "error: no read cycle in the record"
  quit 1
end
let read_bounce_mv = vecmax(v(xdut.xcore.vssc) * reading) * 1000
echo "read_bounce_mv = $&read_bounce_mv"

set wr_singlescale
set wr_vecnames
wrdata access.txt v(clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
shell cp $ROOT/build/stim/access_reads.txt access_reads.txt
.endc
.end
