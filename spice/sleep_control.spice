.subckt sleep_control SLEEP RST_N SLEEP_ACK ACC_EN_SEQ READY_SEQ SLP_N ACC_EN READY SEQ_RST_N VDD_SEQ VDD VSS
* sleep latch, always on
* latch_n = not(((sleep_ack and seq_rst_n) or latch) and sleep and rst_n): a low sleep or rst_n
* clears it and wins over sleep_ack, which counts only once the sequencer is out of reset, so
* the sequencer's outputs can't set the latch while vdd_seq ramps
xlsetn LATCH_N SLEEP_ACK LS0 VSS sg13_lv_nmos w=0.3u l=0.13u
xlenn LS0 SEQ_RST_N LS1 VSS sg13_lv_nmos w=0.3u l=0.13u
xlholdn LATCH_N LATCH LS1 VSS sg13_lv_nmos w=0.3u l=0.13u
xlslpn LS1 SLEEP LS2 VSS sg13_lv_nmos w=0.3u l=0.13u
xlrstn LS2 RST_N VSS VSS sg13_lv_nmos w=0.3u l=0.13u
* long pull-ups, because they are off with LATCH_N low all through sleep
xlslpp LATCH_N SLEEP VDD VDD sg13_lv_pmos w=0.3u l=0.5u
xlrstp LATCH_N RST_N VDD VDD sg13_lv_pmos w=0.15u l=0.5u
xlsetp LP1 SLEEP_ACK VDD VDD sg13_lv_pmos w=0.15u l=0.5u
xlenp LP1 SEQ_RST_N VDD VDD sg13_lv_pmos w=0.15u l=0.5u
xlholdp LATCH_N LATCH LP1 VDD sg13_lv_pmos w=0.15u l=0.5u

* latch output
* stacked pull-down, off all through sleep
xlatp LATCH LATCH_N VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xlatn1 LATCH LATCH_N LN1 VSS sg13_lv_nmos w=0.5u l=0.13u
xlatn2 LN1 LATCH_N VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* footer enable
xslpp SLP_N LATCH VDD VDD sg13_lv_pmos w=0.3u l=0.4u
xslpn SLP_N LATCH VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* sequencer supply switch
* 0.4 um long, because its off current flows all through sleep, and 6 um wide to hold the
* drop at a clock edge under 10 % of VDD
xsw VDD_SEQ LATCH VDD VDD sg13_lv_pmos w=6u l=0.4u ng=2
* mim capacitor, about 0.6 pF, supplies the clock-edge charge and leaks nothing in sleep
* an 8 um by 8 um nmos gate stopped the transient during power-up with "timestep too small"
xdecap VDD_SEQ VSS cap_cmim w=20u l=20u

* isolation
* the enable pull-down is a stack of two in series with the sequencer's input and the enable
* pull-up is in parallel with it, so a floating input draws no crowbar in sleep
xaccp1 ACC_N ACC_EN_SEQ VDD VDD sg13_lv_pmos w=0.15u l=0.13u
xaccp2 ACC_N SLP_N VDD VDD sg13_lv_pmos w=0.15u l=0.13u
xaccn1 ACC_N ACC_EN_SEQ AN1 VSS sg13_lv_nmos w=0.3u l=0.13u
xaccn2 AN1 SLP_N AN2 VSS sg13_lv_nmos w=0.3u l=0.13u
xaccn3 AN2 SLP_N VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xaccop ACC_EN ACC_N VDD VDD sg13_lv_pmos w=0.3u l=0.4u
xaccon ACC_EN ACC_N VSS VSS sg13_lv_nmos w=0.3u l=0.13u

xrdyp1 READY_N READY_SEQ VDD VDD sg13_lv_pmos w=0.15u l=0.13u
xrdyp2 READY_N SLP_N VDD VDD sg13_lv_pmos w=0.15u l=0.13u
xrdyn1 READY_N READY_SEQ RN1 VSS sg13_lv_nmos w=0.3u l=0.13u
xrdyn2 RN1 SLP_N RN2 VSS sg13_lv_nmos w=0.3u l=0.13u
xrdyn3 RN2 SLP_N VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xrdyop READY READY_N VDD VDD sg13_lv_pmos w=0.5u l=0.4u
xrdyon READY READY_N VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* reset release
* hold = not(slp_n and rst_n), asserts the reset at once
xholdp1 HOLD SLP_N VDD VDD sg13_lv_pmos w=0.15u l=0.13u
xholdp2 HOLD RST_N VDD VDD sg13_lv_pmos w=0.15u l=0.13u
xholdn1 HOLD RST_N HN1 VSS sg13_lv_nmos w=0.3u l=0.13u
xholdn2 HN1 SLP_N HN2 VSS sg13_lv_nmos w=0.3u l=0.13u
xholdn3 HN2 SLP_N VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* release delay
* a long weak pull-up charges a gate capacitor, so the release follows the fall of hold by a
* delay that tracks the pmos switch and outlasts the vdd_seq ramp, while the reset edge is fast
xdlyp DELAY HOLD VDD VDD sg13_lv_pmos w=0.15u l=4u
xdlyn DELAY HOLD VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xdlyc VSS DELAY VSS VSS sg13_lv_nmos w=1.5u l=1.5u
xdlbp DELAY_N DELAY VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xdlbn1 DELAY_N DELAY DN1 VSS sg13_lv_nmos w=0.3u l=0.13u
xdlbn2 DN1 DELAY VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* seq_rst_n = not(hold or delay_n)
xrstp1 SEQ_RST_N DELAY_N RP1 VDD sg13_lv_pmos w=0.5u l=0.2u
xrstp2 RP1 HOLD VDD VDD sg13_lv_pmos w=0.5u l=0.2u
xrstn1 SEQ_RST_N HOLD VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xrstn2 SEQ_RST_N DELAY_N VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* estimated wire loads
* latch nodes, local
xwlatch_n LATCH_N VSS cparasitic c=0.5f
* latch output to the footer enable and the wide switch gate
xwlatch LATCH VSS cparasitic c=1.0f
* isolation and reset release, local
xwacc_n ACC_N VSS cparasitic c=0.3f
xwready_n READY_N VSS cparasitic c=0.3f
xwhold HOLD VSS cparasitic c=0.5f
xwdelay DELAY VSS cparasitic c=0.3f
xwdelay_n DELAY_N VSS cparasitic c=0.3f
.ends
