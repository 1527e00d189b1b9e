source-line bounce of a whole-row read through the drawn ground return
.include $ROOT/spice/core.spice
.include $ROOT/spice/column.spice
.include $ROOT/build/layout/core_return.sp

vdd vdd_s 0 {vdd}
rvdd vdd_s vdd 1

* the drawn source line from the far row to the footer and the return from the footer to the VSS pin,
* at high metal resistance, computed by the layout script from its own rails and vias; extraction is
* capacitance only, so both carry the whole row's current in one resistor at the VSS pin
rreturn vss_core 0 {return_ohm_high + return_vssc_ohm_high}

* precharge off at 1 ns and back on at 4.6 ns, wordline enable from 1.2 to 4.2 ns, 100 ps edges
vpre pre_s 0 pwl(0 0 1n 0 1.1n {vdd} 4.6n {vdd} 4.7n 0)
vwlen wlen_s 0 pwl(0 0 1.2n 0 1.3n {vdd} 4.2n {vdd} 4.3n 0)
vlow low_s 0 0
vhigh high_s 0 {vdd}
vslp slp_s 0 {vdd}
xrpre pre_s pre_n 0 rppd w=0.5u l=2u
xrwlen wlen_s wlen 0 rppd w=0.5u l=2u
xrwei low_s wei 0 rppd w=0.5u l=2u
xrsae low_s sae 0 rppd w=0.5u l=2u
xrd low_s d 0 rppd w=0.5u l=2u
xrslp slp_s slp_n 0 rppd w=0.5u l=2u
xra0 high_s a0 0 rppd w=0.5u l=2u
xra1 high_s a1 0 rppd w=0.5u l=2u
xra2 high_s a2 0 rppd w=0.5u l=2u
xra3 high_s a3 0 rppd w=0.5u l=2u

* far row 15 through the decoder's own driver
xdecoder a0 a1 a2 a3 wlen wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd 0 row_decoder

xcore wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ slp_n vdd vss_core core

* the 16 columns with their own precharge, sense amplifiers idle as bitline load
xcolumn0 bl0 blb0 pre_n wei sae d q0 vdd 0 column
xcolumn1 bl1 blb1 pre_n wei sae d q1 vdd 0 column
xcolumn2 bl2 blb2 pre_n wei sae d q2 vdd 0 column
xcolumn3 bl3 blb3 pre_n wei sae d q3 vdd 0 column
xcolumn4 bl4 blb4 pre_n wei sae d q4 vdd 0 column
xcolumn5 bl5 blb5 pre_n wei sae d q5 vdd 0 column
xcolumn6 bl6 blb6 pre_n wei sae d q6 vdd 0 column
xcolumn7 bl7 blb7 pre_n wei sae d q7 vdd 0 column
xcolumn8 bl8 blb8 pre_n wei sae d q8 vdd 0 column
xcolumn9 bl9 blb9 pre_n wei sae d q9 vdd 0 column
xcolumn10 bl10 blb10 pre_n wei sae d q10 vdd 0 column
xcolumn11 bl11 blb11 pre_n wei sae d q11 vdd 0 column
xcolumn12 bl12 blb12 pre_n wei sae d q12 vdd 0 column
xcolumn13 bl13 blb13 pre_n wei sae d q13 vdd 0 column
xcolumn14 bl14 blb14 pre_n wei sae d q14 vdd 0 column
xcolumn15 bl15 blb15 pre_n wei sae d q15 vdd 0 column

* control wires along the 16 columns, as in the macro
xwpre pre_n 0 cparasitic c=10f
xwsae sae 0 cparasitic c=10f
xwwei wei 0 cparasitic c=10f
xwwlen wlen 0 cparasitic c=3f

* power-up pattern, held for the operating point and released at the start
.include $ROOT/build/stim/core_start_awake.sp

* with the drawn core of the 32 um footer, every start from the held operating point at ss_cold stopped at
* its first time step (trouble at vdd#branch); 1 Tohm from every node to ground mends it and carries
* about a picoampere a node against the milliamperes of the read
.option klu rshunt=1e12
.control
save v(xcore.vssc) v(wl15) v(bl0) v(blb0) v(bl1) v(blb1) v(bl2) v(blb2) v(bl3) v(blb3) v(bl4) v(blb4) v(bl5) v(blb5) v(bl6) v(blb6) v(bl7) v(blb7) v(bl8) v(blb8) v(bl9) v(blb9) v(bl10) v(blb10) v(bl11) v(blb11) v(bl12) v(blb12) v(bl13) v(blb13) v(bl14) v(blb14) v(bl15) v(blb15)
tran 10p 6n 0 20p
rusage all
meas tran vssc_idle find v(xcore.vssc) at=1n
meas tran vssc_peak max v(xcore.vssc) from=1n to=6n

* every pair must have split before the wordline closes, or the row was never read
let split_min = 10
foreach index 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let pair = abs(v(bl$index) - v(blb$index))
  meas tran split_pair find pair at=4.2n
  if split_pair < split_min
    let split_min = split_pair
  end
end
let split_min_mv = split_min * 1000
let bounce_mv = vssc_peak * 1000
let idle_mv = vssc_idle * 1000
echo "bounce_mv = $&bounce_mv"
echo "vssc_idle_mv = $&idle_mv"
echo "split_min_mv = $&split_min_mv"
if split_min < 0.1
  echo "error: a bitline pair split by less than 100 mV, so the row was not read whole"
  quit 1
end
.endc
.end
