model block: the macro's periphery without its core, @STATE@ from power-up, CLK stopped
.include @HEADER@
.include @FOLDER@/periphery_cells.spice
.include @ROOT@/spice/column.spice
.include @ROOT@/spice/macro.spice
.include @ROOT@/spice/budlow.spice
.param vdd=@SUPPLY@
.include @ROOT@/benches/ramp_fine.inc
.include @ROOT@/benches/harness.inc

* pins held at a rail through the harness's source resistors
@PINS@

xdut CLK CE WE A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 SLEEP RST_N READY WAKE0 WAKE1 WAKE2 WAKE3 VDD_M 0 budlow

@STATE_LINES@

.control
set filetype=ascii
* only the last stretch is stored, as its last point is all that is kept
tran 1n @STOP@ @KEEP@ @MAXSTEP@ uic
write @NAME@.raw
.endc
.end
