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
* every cell starts from .ic there, since at the cold corners the operating point leaves them metastable
.include $ROOT/build/stim/split_loads.sp

.ic v(q)={vdd}

.control
save v(clk) v(sae) v(wl14) v(wl15) v(bl) v(blb) v(q) v(xc14.q) v(xc15.q)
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

* both read cells must still hold their data
meas tran kept0 find v(xc14.q) at=39n
meas tran kept1 find v(xc15.q) at=39n
if kept0 > half or kept1 < half
  echo "error: a read cell lost its data"
  quit 1
end

* kickback onto the read cell's high side: the lowest level of its bitline while SAE is high and
* the wordline still open, on BLB for the 0 of row 14 and on BL for the 1 of row 15
meas tran sae1_end when v(sae)=$&half fall=1
meas tran wl1_end when v(wl14)=$&half fall=1
meas tran sae2_end when v(sae)=$&half fall=2
meas tran wl2_end when v(wl15)=$&half fall=1
let open1 = sae1_end
if wl1_end < sae1_end
  let open1 = wl1_end
end
let open2 = sae2_end
if wl2_end < sae2_end
  let open2 = wl2_end
end
if open1 <= sae1 or open2 <= sae2 or open1 > clk2
  echo "error: SAE and the wordline were never high together"
  quit 1
end
meas tran high_side1 min v(blb) from=$&sae1 to=$&open1
meas tran high_side2 min v(bl) from=$&sae2 to=$&open2

* precharge release: the highest level of the read cell's low-side bitline from the clock edge until
* its wordline closes, on BL for the 0 of row 14 and on BLB for the 1 of row 15
meas tran low_side1 max v(bl) from=$&clk1 to=$&wl1_end
meas tran low_side2 max v(blb) from=$&clk2 to=$&wl2_end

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
let droop = 1000 * (supply - high_side1)
if high_side2 < high_side1
  let droop = 1000 * (supply - high_side2)
end
let overshoot = 1000 * (low_side1 - supply)
if low_side2 > low_side1
  let overshoot = 1000 * (low_side2 - supply)
end
echo "split_mv = $&split"
echo "split_zero_mv = $&split_zero"
echo "split_one_mv = $&split_one"
echo "sae_delay_ns = $&sae_delay"
echo "sense_delay_ns = $&sense_delay"
echo "droop_mv = $&droop"
echo "overshoot_mv = $&overshoot"
.endc
.end
