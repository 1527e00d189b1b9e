model block: the macro's periphery without its core, @STATE@, operating points down the supply
.include @HEADER@
.include @FOLDER@/periphery_cells.spice
.include @ROOT@/spice/column.spice
.include @ROOT@/spice/macro.spice
.include @ROOT@/spice/budlow.spice
.include @ROOT@/benches/harness.inc

* the load buffers' supply hangs off the swept one, and its current is taken out of the total
vsupply VDD_SOURCE 0 dc @TOP@
vbench VDD_BENCH VDD_SOURCE dc 0

* pins held at a rail through the harness's source resistors, so a high pin follows the supply
@PINS@

xdut CLK CE WE A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 SLEEP RST_N READY WAKE0 WAKE1 WAKE2 WAKE3 VDD_M 0 budlow

@STATE_LINES@

* every node from the end of the run from power-up, so that the sweep starts on its state
.include @FOLDER@/@NAME@_nodeset.sp

.control
set wr_singlescale
set wr_vecnames
save i(vsupply) i(vbench) v(xdut.vdd_seq) v(xdut.xmacro.slp_n) v(xdut.xmacro.xsleep.latch) @SWITCH@
* one sweep, so that every point starts from the last and keeps the latches' state
dc vsupply @TOP@ @BOTTOM@ -@STEP@
let switch = @SWITCH@
wrdata @NAME@.txt i(vsupply) i(vbench) v(xdut.vdd_seq) v(xdut.xmacro.slp_n) v(xdut.xmacro.xsleep.latch) switch
.endc
.end
