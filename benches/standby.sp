budlow standby: power-up data held awake and idle, then in sleep, then in sleep with CLK running
.include $ROOT/spice/core.spice
.include $ROOT/spice/column.spice
.include $ROOT/spice/macro.spice
.include $ROOT/spice/budlow.spice
.include $ROOT/benches/ramp_fine.inc
.include $ROOT/benches/harness.inc
.include $ROOT/build/stim/standby_sources.sp

xdut CLK CE WE A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 SLEEP RST_N READY WAKE0 WAKE1 WAKE2 WAKE3 VDD_M 0 budlow

* breakpoints every 0.5 ns from 100 to 250 ns, where the sleep control releases the sequencer's
* reset behind its slow delay stage; at the 2 ns steps of the quiet reset phase, 4 of the first 17
* mismatch samples at ff_hot stopped there with a time step too small at node vdd_package
vsteps STEPS 0 pwl(0 0
+ 100n 0 100.5n 0 101n 0 101.5n 0 102n 0 102.5n 0 103n 0 103.5n 0 104n 0 104.5n 0 105n 0 105.5n 0 106n 0 106.5n 0 107n 0 107.5n 0
+ 108n 0 108.5n 0 109n 0 109.5n 0 110n 0 110.5n 0 111n 0 111.5n 0 112n 0 112.5n 0 113n 0 113.5n 0 114n 0 114.5n 0 115n 0 115.5n 0
+ 116n 0 116.5n 0 117n 0 117.5n 0 118n 0 118.5n 0 119n 0 119.5n 0 120n 0 120.5n 0 121n 0 121.5n 0 122n 0 122.5n 0 123n 0 123.5n 0
+ 124n 0 124.5n 0 125n 0 125.5n 0 126n 0 126.5n 0 127n 0 127.5n 0 128n 0 128.5n 0 129n 0 129.5n 0 130n 0 130.5n 0 131n 0 131.5n 0
+ 132n 0 132.5n 0 133n 0 133.5n 0 134n 0 134.5n 0 135n 0 135.5n 0 136n 0 136.5n 0 137n 0 137.5n 0 138n 0 138.5n 0 139n 0 139.5n 0
+ 140n 0 140.5n 0 141n 0 141.5n 0 142n 0 142.5n 0 143n 0 143.5n 0 144n 0 144.5n 0 145n 0 145.5n 0 146n 0 146.5n 0 147n 0 147.5n 0
+ 148n 0 148.5n 0 149n 0 149.5n 0 150n 0 150.5n 0 151n 0 151.5n 0 152n 0 152.5n 0 153n 0 153.5n 0 154n 0 154.5n 0 155n 0 155.5n 0
+ 156n 0 156.5n 0 157n 0 157.5n 0 158n 0 158.5n 0 159n 0 159.5n 0 160n 0 160.5n 0 161n 0 161.5n 0 162n 0 162.5n 0 163n 0 163.5n 0
+ 164n 0 164.5n 0 165n 0 165.5n 0 166n 0 166.5n 0 167n 0 167.5n 0 168n 0 168.5n 0 169n 0 169.5n 0 170n 0 170.5n 0 171n 0 171.5n 0
+ 172n 0 172.5n 0 173n 0 173.5n 0 174n 0 174.5n 0 175n 0 175.5n 0 176n 0 176.5n 0 177n 0 177.5n 0 178n 0 178.5n 0 179n 0 179.5n 0
+ 180n 0 180.5n 0 181n 0 181.5n 0 182n 0 182.5n 0 183n 0 183.5n 0 184n 0 184.5n 0 185n 0 185.5n 0 186n 0 186.5n 0 187n 0 187.5n 0
+ 188n 0 188.5n 0 189n 0 189.5n 0 190n 0 190.5n 0 191n 0 191.5n 0 192n 0 192.5n 0 193n 0 193.5n 0 194n 0 194.5n 0 195n 0 195.5n 0
+ 196n 0 196.5n 0 197n 0 197.5n 0 198n 0 198.5n 0 199n 0 199.5n 0 200n 0 200.5n 0 201n 0 201.5n 0 202n 0 202.5n 0 203n 0 203.5n 0
+ 204n 0 204.5n 0 205n 0 205.5n 0 206n 0 206.5n 0 207n 0 207.5n 0 208n 0 208.5n 0 209n 0 209.5n 0 210n 0 210.5n 0 211n 0 211.5n 0
+ 212n 0 212.5n 0 213n 0 213.5n 0 214n 0 214.5n 0 215n 0 215.5n 0 216n 0 216.5n 0 217n 0 217.5n 0 218n 0 218.5n 0 219n 0 219.5n 0
+ 220n 0 220.5n 0 221n 0 221.5n 0 222n 0 222.5n 0 223n 0 223.5n 0 224n 0 224.5n 0 225n 0 225.5n 0 226n 0 226.5n 0 227n 0 227.5n 0
+ 228n 0 228.5n 0 229n 0 229.5n 0 230n 0 230.5n 0 231n 0 231.5n 0 232n 0 232.5n 0 233n 0 233.5n 0 234n 0 234.5n 0 235n 0 235.5n 0
+ 236n 0 236.5n 0 237n 0 237.5n 0 238n 0 238.5n 0 239n 0 239.5n 0 240n 0 240.5n 0 241n 0 241.5n 0 242n 0 242.5n 0 243n 0 243.5n 0
+ 244n 0 244.5n 0 245n 0 245.5n 0 246n 0 246.5n 0 247n 0 247.5n 0 248n 0 248.5n 0 249n 0 249.5n 0 250n 0)

.include $ROOT/build/stim/start_budlow.sp

.control
* footer and clamp by name from the simulated netlist, since the extraction renumbers them; setcs
* keeps the case of the project's path, which ngspice folds to lower case in a set line
setcs source_line_probes = ( `python3 $ROOT/scripts/source_line.py xdut.xmacro.xcore run.sp cells.spice` )
* control block's share: channel current of every control device with a diffusion on VDD
setcs control_probes = ( `python3 $ROOT/scripts/source_line.py --supply control xdut.xmacro.xcontrol run.sp cells.spice` )
save i(vsupply) v(vdd_source) v(sleep) v(clk) v(xdut.xmacro.xcore.vssc) $source_line_probes $control_probes @n.xdut.xmacro.xsleep.xsw.nsg13_lv_pmos[ids]
.include $ROOT/build/stim/cells_save_budlow.ctl
tran 1n 1.101m 0 2u uic
* summed one probe at a time, as ngspice crashes on an expression line of about 1000 characters
let source_line = 0
foreach probe $source_line_probes
  let source_line = source_line + $probe
end
let control = 0
foreach probe $control_probes
  let control = control + $probe
end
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
wrdata standby.txt i(vsupply) source_line control sequencer v(sleep) v(clk)
shell cp $ROOT/build/stim/standby.ops standby.ops
.endc
.end
