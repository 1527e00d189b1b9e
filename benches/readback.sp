read back of rows 2, 5, 10 and 13 after writing them, one column with its 16 cells at the function bench's solver settings
.include $ROOT/spice/column.spice
.include $ROOT/spice/bitcell.spice
.include $ROOT/spice/source_driver.spice

* the function bench's tolerance and solver; its co-simulated sequencer lowers trtol to 1
* and xtrtol raises it to 2, and this deck has no XSPICE device, so trtol is set directly
.options reltol=1e-3 trtol=2 klu

* supply through the package, as in the macro benches
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd_package 0.5
lsupply vdd_package vdd 0.5n
rpackage vdd_package vdd 10
csupply vdd vdd_damp 200p
rdamp vdd_damp 0 3
vss vss 0 0

* 50 ns period, inputs change when CLK falls: two idle cycles, writes of 1, 0, 1, 0
* to rows 2, 5, 10 and 13, then reads of the same rows, and one idle cycle
vclk clk_s 0 pulse(0 {vdd} 50n 0.1n 0.1n 24.9n 50n)
vce ce_s 0 pwl(0 0 125n 0 125.1n {vdd} 525n {vdd} 525.1n 0)
vwe we_s 0 pwl(0 0 125n 0 125.1n {vdd} 325n {vdd} 325.1n 0)
vd d_s 0 pwl(0 0 125n 0 125.1n {vdd} 175n {vdd} 175.1n 0 225n 0 225.1n {vdd} 275n {vdd} 275.1n 0
+ 325n 0 325.1n {vdd} 375n {vdd} 375.1n 0 425n 0 425.1n {vdd} 475n {vdd} 475.1n 0)
va0 a0_s 0 pwl(0 0 175n 0 175.1n {vdd} 225n {vdd} 225.1n 0 275n 0 275.1n {vdd} 325n {vdd} 325.1n 0
+ 375n 0 375.1n {vdd} 425n {vdd} 425.1n 0 475n 0 475.1n {vdd} 525n {vdd} 525.1n 0)
va1 a1_s 0 pwl(0 0 125n 0 125.1n {vdd} 175n {vdd} 175.1n 0 225n 0 225.1n {vdd} 275n {vdd} 275.1n 0
+ 325n 0 325.1n {vdd} 375n {vdd} 375.1n 0 425n 0 425.1n {vdd} 475n {vdd} 475.1n 0)
va2 a2_s 0 pwl(0 0 175n 0 175.1n {vdd} 225n {vdd} 225.1n 0 275n 0 275.1n {vdd} 325n {vdd} 325.1n 0
+ 375n 0 375.1n {vdd} 425n {vdd} 425.1n 0 475n 0 475.1n {vdd} 525n {vdd} 525.1n 0)
va3 a3_s 0 pwl(0 0 225n 0 225.1n {vdd} 325n {vdd} 325.1n 0 425n 0 425.1n {vdd} 525n {vdd} 525.1n 0)
vacc acc_s 0 {vdd}
vslp slp_s 0 {vdd}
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

* corners 2, 1, 0.5 and 0.25 ns before every rising CLK edge, so that no long step ends at an edge;
* without them the first write stops at 150 ns with a time step too small at ss_cold and tt
vsteps steps 0 pulse(0 0 48n 1n 0.25n 0.5n 50n)
xrsteps steps 0 vss rppd w=0.5u l=2u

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

* column with its 16 cells and wire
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

* the other 15 columns load SAE, PRE_N and WEI and resolve with it, their cells on the accessed rows
xcol1 bl1 blb1 pre_n wei sae d q1 vdd vss column
xl1r2 bl1 blb1 wl2 vssc vdd vss bitcell
xl1r5 bl1 blb1 wl5 vssc vdd vss bitcell
xl1r10 bl1 blb1 wl10 vssc vdd vss bitcell
xl1r13 bl1 blb1 wl13 vssc vdd vss bitcell
xwbl1 bl1 vss cparasitic c=8f
xwblb1 blb1 vss cparasitic c=8f
xwq1 q1 vss cparasitic c=5f
xcol2 bl2 blb2 pre_n wei sae d q2 vdd vss column
xl2r2 bl2 blb2 wl2 vssc vdd vss bitcell
xl2r5 bl2 blb2 wl5 vssc vdd vss bitcell
xl2r10 bl2 blb2 wl10 vssc vdd vss bitcell
xl2r13 bl2 blb2 wl13 vssc vdd vss bitcell
xwbl2 bl2 vss cparasitic c=8f
xwblb2 blb2 vss cparasitic c=8f
xwq2 q2 vss cparasitic c=5f
xcol3 bl3 blb3 pre_n wei sae d q3 vdd vss column
xl3r2 bl3 blb3 wl2 vssc vdd vss bitcell
xl3r5 bl3 blb3 wl5 vssc vdd vss bitcell
xl3r10 bl3 blb3 wl10 vssc vdd vss bitcell
xl3r13 bl3 blb3 wl13 vssc vdd vss bitcell
xwbl3 bl3 vss cparasitic c=8f
xwblb3 blb3 vss cparasitic c=8f
xwq3 q3 vss cparasitic c=5f
xcol4 bl4 blb4 pre_n wei sae d q4 vdd vss column
xl4r2 bl4 blb4 wl2 vssc vdd vss bitcell
xl4r5 bl4 blb4 wl5 vssc vdd vss bitcell
xl4r10 bl4 blb4 wl10 vssc vdd vss bitcell
xl4r13 bl4 blb4 wl13 vssc vdd vss bitcell
xwbl4 bl4 vss cparasitic c=8f
xwblb4 blb4 vss cparasitic c=8f
xwq4 q4 vss cparasitic c=5f
xcol5 bl5 blb5 pre_n wei sae d q5 vdd vss column
xl5r2 bl5 blb5 wl2 vssc vdd vss bitcell
xl5r5 bl5 blb5 wl5 vssc vdd vss bitcell
xl5r10 bl5 blb5 wl10 vssc vdd vss bitcell
xl5r13 bl5 blb5 wl13 vssc vdd vss bitcell
xwbl5 bl5 vss cparasitic c=8f
xwblb5 blb5 vss cparasitic c=8f
xwq5 q5 vss cparasitic c=5f
xcol6 bl6 blb6 pre_n wei sae d q6 vdd vss column
xl6r2 bl6 blb6 wl2 vssc vdd vss bitcell
xl6r5 bl6 blb6 wl5 vssc vdd vss bitcell
xl6r10 bl6 blb6 wl10 vssc vdd vss bitcell
xl6r13 bl6 blb6 wl13 vssc vdd vss bitcell
xwbl6 bl6 vss cparasitic c=8f
xwblb6 blb6 vss cparasitic c=8f
xwq6 q6 vss cparasitic c=5f
xcol7 bl7 blb7 pre_n wei sae d q7 vdd vss column
xl7r2 bl7 blb7 wl2 vssc vdd vss bitcell
xl7r5 bl7 blb7 wl5 vssc vdd vss bitcell
xl7r10 bl7 blb7 wl10 vssc vdd vss bitcell
xl7r13 bl7 blb7 wl13 vssc vdd vss bitcell
xwbl7 bl7 vss cparasitic c=8f
xwblb7 blb7 vss cparasitic c=8f
xwq7 q7 vss cparasitic c=5f
xcol8 bl8 blb8 pre_n wei sae d q8 vdd vss column
xl8r2 bl8 blb8 wl2 vssc vdd vss bitcell
xl8r5 bl8 blb8 wl5 vssc vdd vss bitcell
xl8r10 bl8 blb8 wl10 vssc vdd vss bitcell
xl8r13 bl8 blb8 wl13 vssc vdd vss bitcell
xwbl8 bl8 vss cparasitic c=8f
xwblb8 blb8 vss cparasitic c=8f
xwq8 q8 vss cparasitic c=5f
xcol9 bl9 blb9 pre_n wei sae d q9 vdd vss column
xl9r2 bl9 blb9 wl2 vssc vdd vss bitcell
xl9r5 bl9 blb9 wl5 vssc vdd vss bitcell
xl9r10 bl9 blb9 wl10 vssc vdd vss bitcell
xl9r13 bl9 blb9 wl13 vssc vdd vss bitcell
xwbl9 bl9 vss cparasitic c=8f
xwblb9 blb9 vss cparasitic c=8f
xwq9 q9 vss cparasitic c=5f
xcol10 bl10 blb10 pre_n wei sae d q10 vdd vss column
xl10r2 bl10 blb10 wl2 vssc vdd vss bitcell
xl10r5 bl10 blb10 wl5 vssc vdd vss bitcell
xl10r10 bl10 blb10 wl10 vssc vdd vss bitcell
xl10r13 bl10 blb10 wl13 vssc vdd vss bitcell
xwbl10 bl10 vss cparasitic c=8f
xwblb10 blb10 vss cparasitic c=8f
xwq10 q10 vss cparasitic c=5f
xcol11 bl11 blb11 pre_n wei sae d q11 vdd vss column
xl11r2 bl11 blb11 wl2 vssc vdd vss bitcell
xl11r5 bl11 blb11 wl5 vssc vdd vss bitcell
xl11r10 bl11 blb11 wl10 vssc vdd vss bitcell
xl11r13 bl11 blb11 wl13 vssc vdd vss bitcell
xwbl11 bl11 vss cparasitic c=8f
xwblb11 blb11 vss cparasitic c=8f
xwq11 q11 vss cparasitic c=5f
xcol12 bl12 blb12 pre_n wei sae d q12 vdd vss column
xl12r2 bl12 blb12 wl2 vssc vdd vss bitcell
xl12r5 bl12 blb12 wl5 vssc vdd vss bitcell
xl12r10 bl12 blb12 wl10 vssc vdd vss bitcell
xl12r13 bl12 blb12 wl13 vssc vdd vss bitcell
xwbl12 bl12 vss cparasitic c=8f
xwblb12 blb12 vss cparasitic c=8f
xwq12 q12 vss cparasitic c=5f
xcol13 bl13 blb13 pre_n wei sae d q13 vdd vss column
xl13r2 bl13 blb13 wl2 vssc vdd vss bitcell
xl13r5 bl13 blb13 wl5 vssc vdd vss bitcell
xl13r10 bl13 blb13 wl10 vssc vdd vss bitcell
xl13r13 bl13 blb13 wl13 vssc vdd vss bitcell
xwbl13 bl13 vss cparasitic c=8f
xwblb13 blb13 vss cparasitic c=8f
xwq13 q13 vss cparasitic c=5f
xcol14 bl14 blb14 pre_n wei sae d q14 vdd vss column
xl14r2 bl14 blb14 wl2 vssc vdd vss bitcell
xl14r5 bl14 blb14 wl5 vssc vdd vss bitcell
xl14r10 bl14 blb14 wl10 vssc vdd vss bitcell
xl14r13 bl14 blb14 wl13 vssc vdd vss bitcell
xwbl14 bl14 vss cparasitic c=8f
xwblb14 blb14 vss cparasitic c=8f
xwq14 q14 vss cparasitic c=5f
xcol15 bl15 blb15 pre_n wei sae d q15 vdd vss column
xl15r2 bl15 blb15 wl2 vssc vdd vss bitcell
xl15r5 bl15 blb15 wl5 vssc vdd vss bitcell
xl15r10 bl15 blb15 wl10 vssc vdd vss bitcell
xl15r13 bl15 blb15 wl13 vssc vdd vss bitcell
xwbl15 bl15 vss cparasitic c=8f
xwblb15 blb15 vss cparasitic c=8f
xwq15 q15 vss cparasitic c=5f

* power-up state, the inverse of the data written, so every write flips its cells
.ic v(xc0.q)=0 v(xc0.qb)={vdd} v(xc1.q)={vdd} v(xc1.qb)=0 v(xc2.q)=0 v(xc2.qb)={vdd} v(xc3.q)={vdd} v(xc3.qb)=0
.ic v(xc4.q)=0 v(xc4.qb)={vdd} v(xc5.q)={vdd} v(xc5.qb)=0 v(xc6.q)=0 v(xc6.qb)={vdd} v(xc7.q)={vdd} v(xc7.qb)=0
.ic v(xc8.q)=0 v(xc8.qb)={vdd} v(xc9.q)={vdd} v(xc9.qb)=0 v(xc10.q)=0 v(xc10.qb)={vdd} v(xc11.q)={vdd} v(xc11.qb)=0
.ic v(xc12.q)=0 v(xc12.qb)={vdd} v(xc13.q)={vdd} v(xc13.qb)=0 v(xc14.q)=0 v(xc14.qb)={vdd} v(xc15.q)={vdd} v(xc15.qb)=0
.ic v(xl1r2.q)=0 v(xl1r2.qb)={vdd} v(xl1r5.q)={vdd} v(xl1r5.qb)=0 v(xl1r10.q)=0 v(xl1r10.qb)={vdd} v(xl1r13.q)={vdd} v(xl1r13.qb)=0
.ic v(xl2r2.q)=0 v(xl2r2.qb)={vdd} v(xl2r5.q)={vdd} v(xl2r5.qb)=0 v(xl2r10.q)=0 v(xl2r10.qb)={vdd} v(xl2r13.q)={vdd} v(xl2r13.qb)=0
.ic v(xl3r2.q)=0 v(xl3r2.qb)={vdd} v(xl3r5.q)={vdd} v(xl3r5.qb)=0 v(xl3r10.q)=0 v(xl3r10.qb)={vdd} v(xl3r13.q)={vdd} v(xl3r13.qb)=0
.ic v(xl4r2.q)=0 v(xl4r2.qb)={vdd} v(xl4r5.q)={vdd} v(xl4r5.qb)=0 v(xl4r10.q)=0 v(xl4r10.qb)={vdd} v(xl4r13.q)={vdd} v(xl4r13.qb)=0
.ic v(xl5r2.q)=0 v(xl5r2.qb)={vdd} v(xl5r5.q)={vdd} v(xl5r5.qb)=0 v(xl5r10.q)=0 v(xl5r10.qb)={vdd} v(xl5r13.q)={vdd} v(xl5r13.qb)=0
.ic v(xl6r2.q)=0 v(xl6r2.qb)={vdd} v(xl6r5.q)={vdd} v(xl6r5.qb)=0 v(xl6r10.q)=0 v(xl6r10.qb)={vdd} v(xl6r13.q)={vdd} v(xl6r13.qb)=0
.ic v(xl7r2.q)=0 v(xl7r2.qb)={vdd} v(xl7r5.q)={vdd} v(xl7r5.qb)=0 v(xl7r10.q)=0 v(xl7r10.qb)={vdd} v(xl7r13.q)={vdd} v(xl7r13.qb)=0
.ic v(xl8r2.q)=0 v(xl8r2.qb)={vdd} v(xl8r5.q)={vdd} v(xl8r5.qb)=0 v(xl8r10.q)=0 v(xl8r10.qb)={vdd} v(xl8r13.q)={vdd} v(xl8r13.qb)=0
.ic v(xl9r2.q)=0 v(xl9r2.qb)={vdd} v(xl9r5.q)={vdd} v(xl9r5.qb)=0 v(xl9r10.q)=0 v(xl9r10.qb)={vdd} v(xl9r13.q)={vdd} v(xl9r13.qb)=0
.ic v(xl10r2.q)=0 v(xl10r2.qb)={vdd} v(xl10r5.q)={vdd} v(xl10r5.qb)=0 v(xl10r10.q)=0 v(xl10r10.qb)={vdd} v(xl10r13.q)={vdd} v(xl10r13.qb)=0
.ic v(xl11r2.q)=0 v(xl11r2.qb)={vdd} v(xl11r5.q)={vdd} v(xl11r5.qb)=0 v(xl11r10.q)=0 v(xl11r10.qb)={vdd} v(xl11r13.q)={vdd} v(xl11r13.qb)=0
.ic v(xl12r2.q)=0 v(xl12r2.qb)={vdd} v(xl12r5.q)={vdd} v(xl12r5.qb)=0 v(xl12r10.q)=0 v(xl12r10.qb)={vdd} v(xl12r13.q)={vdd} v(xl12r13.qb)=0
.ic v(xl13r2.q)=0 v(xl13r2.qb)={vdd} v(xl13r5.q)={vdd} v(xl13r5.qb)=0 v(xl13r10.q)=0 v(xl13r10.qb)={vdd} v(xl13r13.q)={vdd} v(xl13r13.qb)=0
.ic v(xl14r2.q)=0 v(xl14r2.qb)={vdd} v(xl14r5.q)={vdd} v(xl14r5.qb)=0 v(xl14r10.q)=0 v(xl14r10.qb)={vdd} v(xl14r13.q)={vdd} v(xl14r13.qb)=0
.ic v(xl15r2.q)=0 v(xl15r2.qb)={vdd} v(xl15r5.q)={vdd} v(xl15r5.qb)=0 v(xl15r10.q)=0 v(xl15r10.qb)={vdd} v(xl15r13.q)={vdd} v(xl15r13.qb)=0
.ic v(q)=0

.control
save v(vdd_source) v(clk) v(q) v(xc2.q) v(xc5.q) v(xc10.q) v(xc13.q)
tran 0.1n 600n 0 10n
rusage totcputime

* each read checked 1 ns before the next CLK edge: Q alternates 1, 0, 1, 0
let high = 0.7 * v(vdd_source)[0]
let low = 0.3 * v(vdd_source)[0]
meas tran q2 find v(q) at=399n
meas tran q5 find v(q) at=449n
meas tran q10 find v(q) at=499n
meas tran q13 find v(q) at=549n
let bit_errors = (q2 lt high) + (q5 gt low) + (q10 lt high) + (q13 gt low)

* the cells after the writes
meas tran cell2 find v(xc2.q) at=340n
meas tran cell5 find v(xc5.q) at=340n
meas tran cell10 find v(xc10.q) at=340n
meas tran cell13 find v(xc13.q) at=340n
let write_errors = (cell2 lt high) + (cell5 gt low) + (cell10 lt high) + (cell13 gt low)
echo "write_errors = $&write_errors"
echo "bit_errors = $&bit_errors"
.endc
.end
