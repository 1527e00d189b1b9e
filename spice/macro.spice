.subckt macro CLK CE WE A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 SLEEP RST_N READY SLEEP_ACK ACC_EN_SEQ READY_SEQ SEQ_RST_N VDD_SEQ VDD VSS

* timing and sleep
xcontrol CLK CE WE ACC_EN PRE_N WLEN SAE WEI VDD VSS control
xsleep SLEEP RST_N SLEEP_ACK ACC_EN_SEQ READY_SEQ SLP_N ACC_EN READY SEQ_RST_N VDD_SEQ VDD VSS sleep_control

* rows
xdecoder A0 A1 A2 A3 WLEN WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD VSS row_decoder

* array
xcore WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15 BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15 SLP_N VDD VSS core

* columns
xcolumn0 BL0 BLB0 PRE_N WEI SAE D0 Q0 VDD VSS column
xcolumn1 BL1 BLB1 PRE_N WEI SAE D1 Q1 VDD VSS column
xcolumn2 BL2 BLB2 PRE_N WEI SAE D2 Q2 VDD VSS column
xcolumn3 BL3 BLB3 PRE_N WEI SAE D3 Q3 VDD VSS column
xcolumn4 BL4 BLB4 PRE_N WEI SAE D4 Q4 VDD VSS column
xcolumn5 BL5 BLB5 PRE_N WEI SAE D5 Q5 VDD VSS column
xcolumn6 BL6 BLB6 PRE_N WEI SAE D6 Q6 VDD VSS column
xcolumn7 BL7 BLB7 PRE_N WEI SAE D7 Q7 VDD VSS column
xcolumn8 BL8 BLB8 PRE_N WEI SAE D8 Q8 VDD VSS column
xcolumn9 BL9 BLB9 PRE_N WEI SAE D9 Q9 VDD VSS column
xcolumn10 BL10 BLB10 PRE_N WEI SAE D10 Q10 VDD VSS column
xcolumn11 BL11 BLB11 PRE_N WEI SAE D11 Q11 VDD VSS column
xcolumn12 BL12 BLB12 PRE_N WEI SAE D12 Q12 VDD VSS column
xcolumn13 BL13 BLB13 PRE_N WEI SAE D13 Q13 VDD VSS column
xcolumn14 BL14 BLB14 PRE_N WEI SAE D14 Q14 VDD VSS column
xcolumn15 BL15 BLB15 PRE_N WEI SAE D15 Q15 VDD VSS column

* control wires along the 16 columns
xpre PRE_N VSS cparasitic c=10f
xsae SAE VSS cparasitic c=10f
xwei WEI VSS cparasitic c=10f
xwlen WLEN VSS cparasitic c=3f
xslp SLP_N VSS cparasitic c=5f
* enable from the sleep control to the clock gate, about 20 um
xacc ACC_EN VSS cparasitic c=2f
.ends
