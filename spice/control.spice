* gates of the access timing

.subckt control_inv A Y VDD VSS pwidth=0.3u plength=0.13u nwidth=0.15u nlength=0.13u
xp Y A VDD VDD sg13_lv_pmos w={pwidth} l={plength}
xn Y A VSS VSS sg13_lv_nmos w={nwidth} l={nlength}
.ends

* pull-up as two series devices, for drivers whose output sits low in sleep
.subckt control_driver A Y VDD VSS pwidth=1u nwidth=0.5u nlength=0.13u
xp1 MID A VDD VDD sg13_lv_pmos w={pwidth} l=0.13u
xp2 Y A MID VDD sg13_lv_pmos w={pwidth} l=0.13u
xn Y A VSS VSS sg13_lv_nmos w={nwidth} l={nlength}
.ends

.subckt control_nand2 A B Y VDD VSS pwidth=0.3u nwidth=0.3u
xpa Y A VDD VDD sg13_lv_pmos w={pwidth} l=0.13u
xpb Y B VDD VDD sg13_lv_pmos w={pwidth} l=0.13u
xna Y A MID VSS sg13_lv_nmos w={nwidth} l=0.13u
xnb MID B VSS VSS sg13_lv_nmos w={nwidth} l=0.13u
.ends

* the same with each pull-up as two series devices
.subckt control_driver_nand2 A B Y VDD VSS pwidth=0.6u nwidth=0.3u
xpa1 UPA A VDD VDD sg13_lv_pmos w={pwidth} l=0.13u
xpa2 Y A UPA VDD sg13_lv_pmos w={pwidth} l=0.13u
xpb1 UPB B VDD VDD sg13_lv_pmos w={pwidth} l=0.13u
xpb2 Y B UPB VDD sg13_lv_pmos w={pwidth} l=0.13u
xna Y A MID VSS sg13_lv_nmos w={nwidth} l=0.13u
xnb MID B VSS VSS sg13_lv_nmos w={nwidth} l=0.13u
.ends

.subckt control_nand3 A B C Y VDD VSS pwidth=0.3u nwidth=0.3u
xpa Y A VDD VDD sg13_lv_pmos w={pwidth} l=0.13u
xpb Y B VDD VDD sg13_lv_pmos w={pwidth} l=0.13u
xpc Y C VDD VDD sg13_lv_pmos w={pwidth} l=0.13u
xna Y A MID1 VSS sg13_lv_nmos w={nwidth} l=0.13u
xnb MID1 B MID2 VSS sg13_lv_nmos w={nwidth} l=0.13u
xnc MID2 C VSS VSS sg13_lv_nmos w={nwidth} l=0.13u
.ends

.subckt control_nor2 A B Y VDD VSS pwidth=0.6u nwidth=0.2u
xpa MID A VDD VDD sg13_lv_pmos w={pwidth} l=0.13u
xpb Y B MID VDD sg13_lv_pmos w={pwidth} l=0.13u
xna Y A VSS VSS sg13_lv_nmos w={nwidth} l=0.13u
xnb Y B VSS VSS sg13_lv_nmos w={nwidth} l=0.13u
.ends

* delay stages with a parallel reset: the edge that starts an access ripples through
* the stages one by one, and the end of the access resets every stage at once.
* nand stage: output idle high, falls after its delay once A and EN are high.
* three short nmos in series (a long lv nmos leaks more, not less), a long pmos on A,
* a short pmos on EN for the reset, and a pmos gate as load, which sees no bias while idle.
.subckt control_dnand A EN Y VDD VSS cw=0.5u cl=0.5u
xpa Y A VDD VDD sg13_lv_pmos w=0.15u l=0.8u
xpe Y EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xn1 Y A S1 VSS sg13_lv_nmos w=0.15u l=0.13u
xn2 S1 A S2 VSS sg13_lv_nmos w=0.15u l=0.13u
xn3 S2 EN VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xload VDD Y VDD VDD sg13_lv_pmos w={cw} l={cl}
.ends

* nor stage: output idle low, rises after its delay once A and EN_N are low.
* long pmos on A in series with the reset pmos, a short nmos on EN_N for the reset,
* and an nmos gate as load, which sees no bias while idle.
.subckt control_dnor A EN_N Y VDD VSS cw=0.5u cl=0.5u
xpa MID A VDD VDD sg13_lv_pmos w=0.15u l=0.8u
xpe Y EN_N MID VDD sg13_lv_pmos w=0.3u l=0.13u
xna Y A VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xne Y EN_N VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xload VSS Y VSS VSS sg13_lv_nmos w={cw} l={cl}
.ends

.subckt control CLK CE WE ACC_EN PRE_N WLEN SAE WEI VDD VSS

* clock gate, the only gate a running clock reaches in sleep
* START and START_N also reset the pulse stages, three and two gate pairs, hence the wider devices;
* every driver whose output sits low in sleep has its pull-up stacked, and the nmos before it is wide
xgate CLK CE ACC_EN START_N VDD VSS control_nand3 pwidth=0.45u nwidth=1.2u
xstart START_N START VDD VSS control_driver pwidth=1.8u nwidth=0.5u

* access pulse, 5 loaded stages: about 3.4 ns of wordline at ss_cold and 3.0 ns of write enable
* at sf_cold, the write corner, set by the 0.7 um loads. every stage resets as soon as START falls,
* so the chain is idle again within one gate delay of CLK falling
xwidth1 START START W1 VDD VSS control_dnand cw=0.7u cl=0.5u
xwidth2 W1 START_N W2 VDD VSS control_dnor cw=0.7u cl=0.5u
xwidth3 W2 START W3 VDD VSS control_dnand cw=0.7u cl=0.5u
xwidth4 W3 START_N W4 VDD VSS control_dnor cw=0.7u cl=0.5u
xwidth5 W4 START DONE_N VDD VSS control_dnand cw=0.7u cl=0.5u
* wide nmos for the stacked pull-ups of PULSE, LATE and PRE_INT on its output
xpulse START DONE_N PULSE_N VDD VSS control_nand2 pwidth=0.6u nwidth=1.0u
xpulseb PULSE_N PULSE VDD VSS control_driver pwidth=0.9u nwidth=0.3u

* late copy of the pulse, fast on its leading edge and slow on its trailing edge,
* so the wordline opens right after the precharge ends and closes well before it restarts
xlate1 PULSE_N LATE VDD VSS control_driver pwidth=0.9u nwidth=0.15u nlength=0.8u
xlate2 LATE LATE_N VDD VSS control_inv pwidth=0.15u plength=2u nwidth=0.3u

* precharge off for the pulse and its late copy
xpre PULSE_N LATE_N PRE_INT VDD VSS control_driver_nand2 pwidth=0.6u nwidth=0.8u
* wide pmos for the 3 um stack of the PRE_N driver, which restarts the precharge
xpreb PRE_INT PRE_B VDD VSS control_inv pwidth=1.5u nwidth=0.45u
xpred PRE_B PRE_N VDD VSS control_driver pwidth=3u nwidth=0.8u

* wordline enable inside both
xwlen PULSE_N LATE_N WLEN_INT VDD VSS control_nor2 pwidth=0.6u nwidth=0.3u
xwlenb WLEN_INT WLEN_B VDD VSS control_inv pwidth=0.3u nwidth=0.3u
xwlend WLEN_B WLEN VDD VSS control_driver pwidth=0.8u nwidth=0.4u

* sense enable for reads, 2 loaded stages after the pulse starts: about 1.15 ns after WLEN at ss_cold
* and 0.95 ns at sf_cold, set by the 0.5 um loads.
* the second stage resets as soon as the pulse ends
xweb WE WE_N VDD VSS control_inv pwidth=0.3u nwidth=0.15u
xsense1 PULSE PULSE SENSE1 VDD VSS control_dnand cw=0.5u cl=0.5u
xsense2 SENSE1 PULSE_N SENSE VDD VSS control_dnor cw=0.5u cl=0.5u
xsae PULSE SENSE WE_N SAE_INT VDD VSS control_nand3 pwidth=0.3u nwidth=0.4u
xsaed SAE_INT SAE VDD VSS control_driver pwidth=1.5u nwidth=0.6u

* write enable for the whole pulse, writes only
xwei PULSE WE WEI_INT VDD VSS control_nand2 pwidth=0.3u nwidth=0.4u
xweid WEI_INT WEI VDD VSS control_driver pwidth=1.5u nwidth=0.6u

* estimated wire loads
* nets that cross the block to the stage resets, about 12 to 15 um
xwstart_n START_N VSS cparasitic c=1.2f
xwstart START VSS cparasitic c=1.5f
xwpulse_n PULSE_N VSS cparasitic c=1.5f
xwpulse PULSE VSS cparasitic c=1.0f
* neighbour stages, 3 to 5 um
xww1 W1 VSS cparasitic c=0.4f
xww2 W2 VSS cparasitic c=0.4f
xww3 W3 VSS cparasitic c=0.4f
xww4 W4 VSS cparasitic c=0.4f
xwdone_n DONE_N VSS cparasitic c=0.4f
xwlate LATE VSS cparasitic c=0.4f
xwlate_n LATE_N VSS cparasitic c=0.6f
xwpre_int PRE_INT VSS cparasitic c=0.4f
xwpre_b PRE_B VSS cparasitic c=0.6f
xwwlen_int WLEN_INT VSS cparasitic c=0.4f
xwwlen_b WLEN_B VSS cparasitic c=0.4f
xwwe_n WE_N VSS cparasitic c=0.6f
xwsense1 SENSE1 VSS cparasitic c=0.4f
xwsense SENSE VSS cparasitic c=0.4f
xwsae_int SAE_INT VSS cparasitic c=0.4f
xwwei_int WEI_INT VSS cparasitic c=0.4f
.ends
