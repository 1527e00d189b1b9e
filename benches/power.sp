budlow active power: writes and reads alternating on toggling data at 20 MHz
.include $ROOT/spice/core.spice
.include $ROOT/spice/column.spice
.include $ROOT/spice/macro.spice
.include $ROOT/spice/budlow.spice
.include $ROOT/benches/ramp.inc
.include $ROOT/benches/harness.inc
.include $ROOT/build/stim/power_sources.sp

xdut CLK CE WE A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 SLEEP RST_N READY WAKE0 WAKE1 WAKE2 WAKE3 VDD_M 0 budlow

.include $ROOT/build/stim/start_budlow.sp

.control
save i(vsupply) v(vdd_source)
tran 0.1n 1.1u 0 10n uic
meas tran current avg i(vsupply) from=0.625u to=1.025u
meas tran supply avg v(vdd_source) from=0.625u to=1.025u
let p_active_uw = -current * supply * 1e6
echo "p_active_uw = $&p_active_uw"
.endc
.end
