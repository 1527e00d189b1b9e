control block alone in its sleep state: CLK stopped low, ACC_EN, CE and WE low
.include $ROOT/spice/control.spice

vdd vdd 0 {vdd}
vss vss 0 0

* sleep levels through the pins' source resistance
vclk clk_s 0 0
vce ce_s 0 0
vwe we_s 0 0
vacc acc_s 0 0
xrclk clk_s clk vss rppd w=0.5u l=2u
xrce ce_s ce vss rppd w=0.5u l=2u
xrwe we_s we vss rppd w=0.5u l=2u
xracc acc_s acc vss rppd w=0.5u l=2u

xcontrol clk ce we acc pre_n wlen sae wei vdd vss control

* control wires along the 16 columns, as in the macro
xwpre pre_n vss cparasitic c=10f
xwsae sae vss cparasitic c=10f
xwwei wei vss cparasitic c=10f
xwwlen wlen vss cparasitic c=3f

.control
* the block has no latch, so its operating point is unique; the levels are still checked
op
let half = 0.5 * v(vdd)
if v(xcontrol.start) > 0.1 * half or v(xcontrol.pulse_n) < 1.9 * half or v(pre_n) > 0.1 * half
  echo "error: the control block is not in its sleep state"
  quit 1
end
if v(wlen) > 0.1 * half or v(sae) > 0.1 * half or v(wei) > 0.1 * half
  echo "error: an enable is not low in sleep"
  quit 1
end
let i_control_na = -i(vdd) * 1e9
echo "i_control_na = $&i_control_na"
.endc
.end
