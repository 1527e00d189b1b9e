budlow standby: power-up data held awake and idle, then in sleep, then in sleep with CLK running
.include $ROOT/spice/core.spice
.include $ROOT/spice/column.spice
.include $ROOT/spice/macro.spice
.include $ROOT/spice/budlow.spice
.include $ROOT/benches/ramp.inc
.include $ROOT/benches/harness.inc
.include $ROOT/build/stim/standby_sources.sp

xdut CLK CE WE A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 SLEEP RST_N READY WAKE0 WAKE1 WAKE2 WAKE3 VDD_M 0 budlow

.include $ROOT/build/stim/start_budlow.sp

.control
* footer and clamp by name from the simulated netlist, since the extraction renumbers them
set source_line_probes = ( `python3 $ROOT/scripts/source_line.py --save xdut.xmacro.xcore run.sp cells.spice` )
set source_line_sum = `python3 $ROOT/scripts/source_line.py xdut.xmacro.xcore run.sp cells.spice`
save i(vsupply) v(vdd_source) v(sleep) v(clk) v(xdut.xmacro.xcore.vssc) $source_line_probes @n.xdut.xmacro.xsleep.xsw.nsg13_lv_pmos[ids]
.include $ROOT/build/stim/cells_save_budlow.ctl
tran 1n 1.101m 0 2u uic
let source_line = $source_line_sum
* the kit pmos reports its channel current positive from source to drain
let sequencer = @n.xdut.xmacro.xsleep.xsw.nsg13_lv_pmos[ids]
let vssc = v(xdut.xmacro.xcore.vssc)
meas tran offset avg vssc from=1.0m to=1.1m
let offset_mv = offset * 1000
echo "offset_mv = $&offset_mv"

* every cell holds its power-up data through the record, as the awake window starts without writes
meas tran supply find v(vdd_source) at=1u
let half = 0.5 * supply
.include $ROOT/build/stim/cells_check_budlow.ctl
* a line that fails leaves its cell uncounted, so anything short of 256 stops the run
let cells_lost = 256 - cells_held
echo "cells_lost = $&cells_lost"
echo "cells_in_pattern = $&cells_in_pattern"
if cells_held < 256
  echo "error: cells lost their data, or were not checked"
  quit 1
end
set wr_singlescale
set wr_vecnames
wrdata standby.txt i(vsupply) source_line sequencer v(sleep) v(clk)
shell cp $ROOT/build/stim/standby.ops standby.ops
.endc
.end
