.subckt sense_amp BL BLB SAE PRE_N Q VDD VSS
* preamplifier
* the PRE_N foot is on through the whole access and makes a two-device stack in sleep
xfoot FOOT PRE_N VSS VSS sg13_lv_nmos w=1.0u l=0.13u
* weak tail, so the pair stays in saturation with a low overdrive while D1 and D2 integrate;
* 0.5 um gave 10.6 mV sigma at ff_hot and 0.15 um cost 0.15 ns of sense time at ss_cold
xtail TAIL SAE FOOT VSS sg13_lv_nmos w=0.3u l=0.13u
* 0.2 um rather than 0.15 um, because the unscaled length mismatch of the kit weighs on a minimum channel
xin1 D1 BL TAIL VSS sg13_lv_nmos w=6.0u l=0.2u
xin2 D2 BLB TAIL VSS sg13_lv_nmos w=6.0u l=0.2u
xrst1 D1 SAE VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xrst2 D2 SAE VDD VDD sg13_lv_pmos w=0.3u l=0.13u

* latch enable
* stacked pull-down, since SAE_N sits high all through sleep
xenp SAE_N SAE VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xenn1 SAE_N SAE ENSTACK VSS sg13_lv_nmos w=0.45u l=0.13u
xenn2 ENSTACK SAE VSS VSS sg13_lv_nmos w=0.45u l=0.13u
* a narrower or longer head slows the latch until D1 and D2 have converged (1.0/0.3 um gave 22 mV at fs_hot)
xhead LT SAE_N VDD VDD sg13_lv_pmos w=2.0u l=0.13u

* latch
* the PMOS pair turns on while D1 and D2 are still above the triode edge of the preamplifier,
* so the latch is isolated from the input pair until the preamplifier has gained;
* it weighs 1.3 to 1.8 times an input step over the corners (note on the offset variance), hence its area
xgp1 X1 D1 LT VDD sg13_lv_pmos w=4.0u l=0.25u
xgp2 X2 D2 LT VDD sg13_lv_pmos w=4.0u l=0.25u
xlp1 P1 P2 X1 VDD sg13_lv_pmos w=2.0u l=0.13u
xlp2 P2 P1 X2 VDD sg13_lv_pmos w=2.0u l=0.13u
xln1 P1 P2 VSS VSS sg13_lv_nmos w=1.0u l=0.3u
xln2 P2 P1 VSS VSS sg13_lv_nmos w=1.0u l=0.3u

* clear while SAE is low
xclr1 P1 SAE_N VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xclr2 P2 SAE_N VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* output inverters
* P1 and P2 see equal loads and must not drive the output stage directly, whose gate load
* follows the state of Q and gave a read-to-read hysteresis of tens of millivolts
xsetbp SETB P1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xsetbn1 SETB P1 SETBSTACK VSS sg13_lv_nmos w=0.3u l=0.13u
xsetbn2 SETBSTACK P1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xrstnp RSTN P2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xrstnn1 RSTN P2 RSTNSTACK VSS sg13_lv_nmos w=0.3u l=0.13u
xrstnn2 RSTNSTACK P2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xrstp RST RSTN VDD VDD sg13_lv_pmos w=0.2u l=0.5u
xrstn RST RSTN VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* output driver
* each side is a two-device stack that is fully off between reads, so either state of Q
* leaks through two off devices
xqp1 QUP SETB VDD VDD sg13_lv_pmos w=0.6u l=0.2u
xqp2 Q SETB QUP VDD sg13_lv_pmos w=0.6u l=0.2u
xqn1 Q RST QDOWN VSS sg13_lv_nmos w=0.5u l=0.13u
xqn2 QDOWN RST VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* output keeper
* the feedback inverter is gated off by the driver that sets or resets Q, so the
* driver never fights it (a plain keeper stalled Q near 0.3 V at ss_cold)
xkp QB Q VDD VDD sg13_lv_pmos w=0.15u l=1.0u
xkn1 QB Q KSTACK VSS sg13_lv_nmos w=0.15u l=0.13u
xkn2 KSTACK Q VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xfp1 FUP RST VDD VDD sg13_lv_pmos w=0.15u l=0.5u
xfp2 Q QB FUP VDD sg13_lv_pmos w=0.15u l=0.5u
xfn1 Q QB FDOWN VSS sg13_lv_nmos w=0.15u l=0.13u
xfn2 FDOWN SETB VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* estimated wire loads, equal on each side of the pair for a mirrored layout
* preamplifier outputs to the latch pair gates, about 4 um each
xwd1 D1 VSS cparasitic c=0.6f
xwd2 D2 VSS cparasitic c=0.6f
* tail and foot, short diffusion straps between wide devices
xwtail TAIL VSS cparasitic c=0.4f
xwfoot FOOT VSS cparasitic c=0.3f
* latch head rail across both 4 um pair devices
xwlt LT VSS cparasitic c=0.8f
xwx1 X1 VSS cparasitic c=0.3f
xwx2 X2 VSS cparasitic c=0.3f
* latch nodes with their cross-coupling and the clear and output gates, about 6 um each
xwp1 P1 VSS cparasitic c=0.8f
xwp2 P2 VSS cparasitic c=0.8f
* enable to the head and both clear gates
xwsaen SAE_N VSS cparasitic c=0.6f
* output stage, local
xwsetb SETB VSS cparasitic c=0.5f
xwrstn RSTN VSS cparasitic c=0.4f
xwrst RST VSS cparasitic c=0.5f
xwqb QB VSS cparasitic c=0.3f
.ends
