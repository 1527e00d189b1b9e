budlow seqwake: kit-cell sequencer woken from a collapsed supply with CLK running
.include $ROOT/spice/core.spice
.include $ROOT/spice/column.spice
.include $ROOT/spice/macro.spice
.include $ROOT/spice/budlow.spice
.include $ROOT/benches/ramp_fine.inc
.include $ROOT/benches/harness.inc
.include $ROOT/build/stim/seqwake_sources.sp

xdut CLK CE WE A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 SLEEP RST_N READY WAKE0 WAKE1 WAKE2 WAKE3 VDD_M 0 budlow

.include $ROOT/build/stim/start_budlow.sp

* asleep from power-up: latch set, sequencer supply at 0 V
.ic v(xdut.xmacro.xsleep.latch)=0.1 v(xdut.xmacro.xsleep.latch_n)=0 v(xdut.vdd_seq)=0

.control
save v(clk) v(sleep) v(ready) v(vdd_m) v(xdut.vdd_seq) v(xdut.seq_rst_n) v(xdut.xmacro.slp_n)
* a 0.5 ns maximum step, because with 10 ns the run stopped with a time step too small just
* after the supply ramp at the 1.32 V corners (fs_hot at 44.6 ns, ss, 1.32 V and 0 C at 68.1 ns)
tran 0.1n 0.425u 0 0.5n uic
meas tran supply find v(vdd_m) at=120n
let half = 0.5 * supply
let settled = 0.98 * supply
meas tran collapsed find v(xdut.vdd_seq) at=120n
meas tran footer find v(xdut.xmacro.slp_n) at=120n
meas tran released when v(sleep)=$&half fall=1
meas tran t_seq_supply when v(xdut.vdd_seq)=$&settled rise=1
meas tran t_seq_reset when v(xdut.seq_rst_n)=$&half rise=1
meas tran t_ready when v(ready)=$&half rise=1

* the state before the release must be sleep, or the count says nothing
if collapsed > 0.1 * supply
  echo "error: VDD_SEQ is $&collapsed V before the release, not collapsed"
  quit 1
end
if footer > 0.1 * supply
  echo "error: SLP_N is $&footer V before the release, the macro is not asleep"
  quit 1
end

* CLK rising edges that the sequencer saw between its reset release and READY
let count = 0
let clock = v(clk)
let index = 1
while index < length(time)
  if time[index] > t_seq_reset and time[index] < t_ready
    if clock[index - 1] < half and clock[index] >= half
      let count = count + 1
    end
  end
  let index = index + 1
end

let cycles_counted = count
let release_margin_ns = (t_seq_reset - t_seq_supply) * 1e9
let ready_after_release_ns = (t_ready - released) * 1e9
echo "cycles_counted = $&cycles_counted"
echo "release_margin_ns = $&release_margin_ns"
echo "ready_after_release_ns = $&ready_after_release_ns"
.endc
.end
