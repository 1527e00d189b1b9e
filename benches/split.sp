bitline split at sense enable, one column with the macro's control, decoder and loads
.include $ROOT/spice/column.spice
.include $ROOT/spice/bitcell.spice
.include $ROOT/spice/source_driver.spice

.csparam supply={vdd}
vdd vdd 0 {vdd}
vss vss 0 0

* inputs through source resistors, two reads: row 14 holds 0 and row 15 holds 1
vclk clk_s 0 pulse(0 {vdd} 2n 0.1n 0.1n 9.9n 20n)
vce ce_s 0 {vdd}
vwe we_s 0 0
vacc acc_s 0 {vdd}
vslp slp_s 0 {vdd}
va0 a0_s 0 pwl(0 0 12n 0 12.1n {vdd})
va1 a1_s 0 {vdd}
va2 a2_s 0 {vdd}
va3 a3_s 0 {vdd}
vd d_s 0 0
xrclk clk_s clk vss rppd w=0.5u l=2u
xrce ce_s ce vss rppd w=0.5u l=2u
xrwe we_s we vss rppd w=0.5u l=2u
xracc acc_s acc vss rppd w=0.5u l=2u
xrslp slp_s slp vss rppd w=0.5u l=2u
xra0 a0_s a0 vss rppd w=0.5u l=2u
xra1 a1_s a1 vss rppd w=0.5u l=2u
xra2 a2_s a2 vss rppd w=0.5u l=2u
xra3 a3_s a3 vss rppd w=0.5u l=2u
xrd d_s d vss rppd w=0.5u l=2u

* timing
xcontrol clk ce we acc pre_n wlen sae wei vdd vss control
xdecoder a0 a1 a2 a3 wlen wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd vss row_decoder
xsource slp vssc vdd vss source_driver
xwpre pre_n vss cparasitic c=10f
xwsae sae vss cparasitic c=10f
xwwei wei vss cparasitic c=10f
xwwlen wlen vss cparasitic c=3f
xwwl0 wl0 vss cparasitic c=6f
xwwl1 wl1 vss cparasitic c=6f
xwwl2 wl2 vss cparasitic c=6f
xwwl3 wl3 vss cparasitic c=6f
xwwl4 wl4 vss cparasitic c=6f
xwwl5 wl5 vss cparasitic c=6f
xwwl6 wl6 vss cparasitic c=6f
xwwl7 wl7 vss cparasitic c=6f
xwwl8 wl8 vss cparasitic c=6f
xwwl9 wl9 vss cparasitic c=6f
xwwl10 wl10 vss cparasitic c=6f
xwwl11 wl11 vss cparasitic c=6f
xwwl12 wl12 vss cparasitic c=6f
xwwl13 wl13 vss cparasitic c=6f
xwwl14 wl14 vss cparasitic c=6f
xwwl15 wl15 vss cparasitic c=6f

* measured column with its 16 cells and wire
xcol bl blb pre_n wei sae d q vdd vss column
xc0 bl blb wl0 vssc vdd vss bitcell
xc1 bl blb wl1 vssc vdd vss bitcell
xc2 bl blb wl2 vssc vdd vss bitcell
xc3 bl blb wl3 vssc vdd vss bitcell
xc4 bl blb wl4 vssc vdd vss bitcell
xc5 bl blb wl5 vssc vdd vss bitcell
xc6 bl blb wl6 vssc vdd vss bitcell
xc7 bl blb wl7 vssc vdd vss bitcell
xc8 bl blb wl8 vssc vdd vss bitcell
xc9 bl blb wl9 vssc vdd vss bitcell
xc10 bl blb wl10 vssc vdd vss bitcell
xc11 bl blb wl11 vssc vdd vss bitcell
xc12 bl blb wl12 vssc vdd vss bitcell
xc13 bl blb wl13 vssc vdd vss bitcell
xc14 bl blb wl14 vssc vdd vss bitcell
xc15 bl blb wl15 vssc vdd vss bitcell
xwbl bl vss cparasitic c=8f
xwblb blb vss cparasitic c=8f
xbq q_load q vdd vss sg13g2_buf_1
xwq q vss cparasitic c=5f

* the other 15 columns load SAE, PRE_N and WEI, and their cells on rows 14 and 15 load the wordlines
xcol1 bl1 blb1 pre_n wei sae d q1 vdd vss column
xl1a bl1 blb1 wl14 vssc vdd vss bitcell
xl1b bl1 blb1 wl15 vssc vdd vss bitcell
xwbl1 bl1 vss cparasitic c=8f
xwblb1 blb1 vss cparasitic c=8f
xwq1 q1 vss cparasitic c=5f
xcol2 bl2 blb2 pre_n wei sae d q2 vdd vss column
xl2a bl2 blb2 wl14 vssc vdd vss bitcell
xl2b bl2 blb2 wl15 vssc vdd vss bitcell
xwbl2 bl2 vss cparasitic c=8f
xwblb2 blb2 vss cparasitic c=8f
xwq2 q2 vss cparasitic c=5f
xcol3 bl3 blb3 pre_n wei sae d q3 vdd vss column
xl3a bl3 blb3 wl14 vssc vdd vss bitcell
xl3b bl3 blb3 wl15 vssc vdd vss bitcell
xwbl3 bl3 vss cparasitic c=8f
xwblb3 blb3 vss cparasitic c=8f
xwq3 q3 vss cparasitic c=5f
xcol4 bl4 blb4 pre_n wei sae d q4 vdd vss column
xl4a bl4 blb4 wl14 vssc vdd vss bitcell
xl4b bl4 blb4 wl15 vssc vdd vss bitcell
xwbl4 bl4 vss cparasitic c=8f
xwblb4 blb4 vss cparasitic c=8f
xwq4 q4 vss cparasitic c=5f
xcol5 bl5 blb5 pre_n wei sae d q5 vdd vss column
xl5a bl5 blb5 wl14 vssc vdd vss bitcell
xl5b bl5 blb5 wl15 vssc vdd vss bitcell
xwbl5 bl5 vss cparasitic c=8f
xwblb5 blb5 vss cparasitic c=8f
xwq5 q5 vss cparasitic c=5f
xcol6 bl6 blb6 pre_n wei sae d q6 vdd vss column
xl6a bl6 blb6 wl14 vssc vdd vss bitcell
xl6b bl6 blb6 wl15 vssc vdd vss bitcell
xwbl6 bl6 vss cparasitic c=8f
xwblb6 blb6 vss cparasitic c=8f
xwq6 q6 vss cparasitic c=5f
xcol7 bl7 blb7 pre_n wei sae d q7 vdd vss column
xl7a bl7 blb7 wl14 vssc vdd vss bitcell
xl7b bl7 blb7 wl15 vssc vdd vss bitcell
xwbl7 bl7 vss cparasitic c=8f
xwblb7 blb7 vss cparasitic c=8f
xwq7 q7 vss cparasitic c=5f
xcol8 bl8 blb8 pre_n wei sae d q8 vdd vss column
xl8a bl8 blb8 wl14 vssc vdd vss bitcell
xl8b bl8 blb8 wl15 vssc vdd vss bitcell
xwbl8 bl8 vss cparasitic c=8f
xwblb8 blb8 vss cparasitic c=8f
xwq8 q8 vss cparasitic c=5f
xcol9 bl9 blb9 pre_n wei sae d q9 vdd vss column
xl9a bl9 blb9 wl14 vssc vdd vss bitcell
xl9b bl9 blb9 wl15 vssc vdd vss bitcell
xwbl9 bl9 vss cparasitic c=8f
xwblb9 blb9 vss cparasitic c=8f
xwq9 q9 vss cparasitic c=5f
xcol10 bl10 blb10 pre_n wei sae d q10 vdd vss column
xl10a bl10 blb10 wl14 vssc vdd vss bitcell
xl10b bl10 blb10 wl15 vssc vdd vss bitcell
xwbl10 bl10 vss cparasitic c=8f
xwblb10 blb10 vss cparasitic c=8f
xwq10 q10 vss cparasitic c=5f
xcol11 bl11 blb11 pre_n wei sae d q11 vdd vss column
xl11a bl11 blb11 wl14 vssc vdd vss bitcell
xl11b bl11 blb11 wl15 vssc vdd vss bitcell
xwbl11 bl11 vss cparasitic c=8f
xwblb11 blb11 vss cparasitic c=8f
xwq11 q11 vss cparasitic c=5f
xcol12 bl12 blb12 pre_n wei sae d q12 vdd vss column
xl12a bl12 blb12 wl14 vssc vdd vss bitcell
xl12b bl12 blb12 wl15 vssc vdd vss bitcell
xwbl12 bl12 vss cparasitic c=8f
xwblb12 blb12 vss cparasitic c=8f
xwq12 q12 vss cparasitic c=5f
xcol13 bl13 blb13 pre_n wei sae d q13 vdd vss column
xl13a bl13 blb13 wl14 vssc vdd vss bitcell
xl13b bl13 blb13 wl15 vssc vdd vss bitcell
xwbl13 bl13 vss cparasitic c=8f
xwblb13 blb13 vss cparasitic c=8f
xwq13 q13 vss cparasitic c=5f
xcol14 bl14 blb14 pre_n wei sae d q14 vdd vss column
xl14a bl14 blb14 wl14 vssc vdd vss bitcell
xl14b bl14 blb14 wl15 vssc vdd vss bitcell
xwbl14 bl14 vss cparasitic c=8f
xwblb14 blb14 vss cparasitic c=8f
xwq14 q14 vss cparasitic c=5f
xcol15 bl15 blb15 pre_n wei sae d q15 vdd vss column
xl15a bl15 blb15 wl14 vssc vdd vss bitcell
xl15b bl15 blb15 wl15 vssc vdd vss bitcell
xwbl15 bl15 vss cparasitic c=8f
xwblb15 blb15 vss cparasitic c=8f
xwq15 q15 vss cparasitic c=5f

* cells start from .ic, since at the cold corners the operating point leaves them metastable
.ic v(xc0.q)=0 v(xc0.qb)={vdd} v(xc1.q)={vdd} v(xc1.qb)=0 v(xc2.q)=0 v(xc2.qb)={vdd} v(xc3.q)={vdd} v(xc3.qb)=0
.ic v(xc4.q)=0 v(xc4.qb)={vdd} v(xc5.q)={vdd} v(xc5.qb)=0 v(xc6.q)=0 v(xc6.qb)={vdd} v(xc7.q)={vdd} v(xc7.qb)=0
.ic v(xc8.q)=0 v(xc8.qb)={vdd} v(xc9.q)={vdd} v(xc9.qb)=0 v(xc10.q)=0 v(xc10.qb)={vdd} v(xc11.q)={vdd} v(xc11.qb)=0
.ic v(xc12.q)=0 v(xc12.qb)={vdd} v(xc13.q)={vdd} v(xc13.qb)=0 v(xc14.q)=0 v(xc14.qb)={vdd} v(xc15.q)={vdd} v(xc15.qb)=0
.ic v(xl1a.q)=0 v(xl1a.qb)={vdd} v(xl1b.q)={vdd} v(xl1b.qb)=0 v(xl2a.q)=0 v(xl2a.qb)={vdd} v(xl2b.q)={vdd} v(xl2b.qb)=0
.ic v(xl3a.q)=0 v(xl3a.qb)={vdd} v(xl3b.q)={vdd} v(xl3b.qb)=0 v(xl4a.q)=0 v(xl4a.qb)={vdd} v(xl4b.q)={vdd} v(xl4b.qb)=0
.ic v(xl5a.q)=0 v(xl5a.qb)={vdd} v(xl5b.q)={vdd} v(xl5b.qb)=0 v(xl6a.q)=0 v(xl6a.qb)={vdd} v(xl6b.q)={vdd} v(xl6b.qb)=0
.ic v(xl7a.q)=0 v(xl7a.qb)={vdd} v(xl7b.q)={vdd} v(xl7b.qb)=0 v(xl8a.q)=0 v(xl8a.qb)={vdd} v(xl8b.q)={vdd} v(xl8b.qb)=0
.ic v(xl9a.q)=0 v(xl9a.qb)={vdd} v(xl9b.q)={vdd} v(xl9b.qb)=0 v(xl10a.q)=0 v(xl10a.qb)={vdd} v(xl10b.q)={vdd} v(xl10b.qb)=0
.ic v(xl11a.q)=0 v(xl11a.qb)={vdd} v(xl11b.q)={vdd} v(xl11b.qb)=0 v(xl12a.q)=0 v(xl12a.qb)={vdd} v(xl12b.q)={vdd} v(xl12b.qb)=0
.ic v(xl13a.q)=0 v(xl13a.qb)={vdd} v(xl13b.q)={vdd} v(xl13b.qb)=0 v(xl14a.q)=0 v(xl14a.qb)={vdd} v(xl14b.q)={vdd} v(xl14b.qb)=0
.ic v(xl15a.q)=0 v(xl15a.qb)={vdd} v(xl15b.q)={vdd} v(xl15b.qb)=0
.ic v(q)={vdd}

.control
save v(clk) v(sae) v(bl) v(blb) v(q) v(xc14.q) v(xc15.q)
tran 20p 40n
let half = supply / 2

* cells and control must be idle before the first edge
meas tran held0 find v(xc14.q) at=1.9n
meas tran held1 find v(xc15.q) at=1.9n
meas tran idle find v(sae) at=1.9n
if held0 > half or held1 < half or idle > half
  echo "error: cells or control not in their start states"
  quit 1
end

* read of a 0, Q falls
meas tran clk1 when v(clk)=$&half rise=1
meas tran sae1 when v(sae)=$&half rise=1
meas tran bl1 find v(bl) at=$&sae1
meas tran blb1 find v(blb) at=$&sae1
meas tran q1 when v(q)=$&half fall=1

* read of a 1, Q rises
meas tran clk2 when v(clk)=$&half rise=2
meas tran sae2 when v(sae)=$&half rise=2
meas tran bl2 find v(bl) at=$&sae2
meas tran blb2 find v(blb) at=$&sae2
meas tran q2 when v(q)=$&half rise=1

if q1 < sae1 or q2 < sae2 or q2 < clk2
  echo "error: Q did not follow the reads"
  quit 1
end

let split_zero = 1000 * (blb1 - bl1)
let split_one = 1000 * (bl2 - blb2)
let split = split_zero
if split_one < split_zero
  let split = split_one
end
let sae_delay = 1e9 * (sae1 - clk1)
if sae2 - clk2 > sae1 - clk1
  let sae_delay = 1e9 * (sae2 - clk2)
end
let sense_delay = 1e9 * (q1 - sae1)
if q2 - sae2 > q1 - sae1
  let sense_delay = 1e9 * (q2 - sae2)
end
echo "split_mv = $&split"
echo "split_zero_mv = $&split_zero"
echo "split_one_mv = $&split_one"
echo "sae_delay_ns = $&sae_delay"
echo "sense_delay_ns = $&sense_delay"
.endc
.end
