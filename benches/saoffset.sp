sense amplifier input offset by bisection
.include $ROOT/spice/column.spice
.include $ROOT/spice/bitcell.spice

.param vcm={vdd-0.05}
.csparam supply={vdd}
.csparam common={vcm}
vdd vdd 0 {vdd}
vss vss 0 0

* differential input through the source resistors, released 0.1 ns before every SAE pulse and
* applied again 0.1 ns after its end, so the bitlines float while the input pair kicks back
* the release is a bench switch: a kit PMOS of 2 um put 95 mV of its channel charge on both
* bitlines and took 4.5 % off the split at fs_hot, which a precharged bitline does not see
vbl bl_s 0 {vcm}
vblb blb_s 0 {vcm}
xrbl bl_s bl_r vss rppd w=0.5u l=2u
xrblb blb_s blb_r vss rppd w=0.5u l=2u
sdrivebl bl_r bl drive 0 drive
sdriveblb blb_r blb drive 0 drive
vdrive drive 0 pulse({vdd} 0 0.2n 0.1n 0.1n 1.6n 2.4n)
.model drive sw vt=0.5 vh=0.1 ron=1 roff=1e15

* controls through source resistors
* precharge stays off
vpre pre_s 0 {vdd}
vwei wei_s 0 0
vd d_s 0 0
vsae sae_s 0 pulse(0 {vdd} 0.4n 0.1n 0.1n 1.2n 2.4n)
xrpre pre_s pre_n vss rppd w=0.5u l=2u
xrwei wei_s wei vss rppd w=0.5u l=2u
xrd d_s d vss rppd w=0.5u l=2u
xrsae sae_s sae vss rppd w=0.5u l=2u

* column with 16 idle cells and the wire
xcol bl blb pre_n wei sae d q vdd vss column
xc0 bl blb vss vss vdd vss bitcell
xc1 bl blb vss vss vdd vss bitcell
xc2 bl blb vss vss vdd vss bitcell
xc3 bl blb vss vss vdd vss bitcell
xc4 bl blb vss vss vdd vss bitcell
xc5 bl blb vss vss vdd vss bitcell
xc6 bl blb vss vss vdd vss bitcell
xc7 bl blb vss vss vdd vss bitcell
xc8 bl blb vss vss vdd vss bitcell
xc9 bl blb vss vss vdd vss bitcell
xc10 bl blb vss vss vdd vss bitcell
xc11 bl blb vss vss vdd vss bitcell
xc12 bl blb vss vss vdd vss bitcell
xc13 bl blb vss vss vdd vss bitcell
xc14 bl blb vss vss vdd vss bitcell
xc15 bl blb vss vss vdd vss bitcell
* extracted wire of a bitline, every column's within 0.02 fF, on both sides; the kickback adds gain
* ahead of the latch, so the largest bitline gives the largest sigma
xwbl bl vss cparasitic c=8.44f
xwblb blb vss cparasitic c=8.44f

* output load
xbq q_load q vdd vss sg13g2_buf_1
xwq q vss cparasitic c=5f

.nodeset v(xc0.q)=0 v(xc1.q)={vdd} v(xc2.q)=0 v(xc3.q)={vdd} v(xc4.q)=0 v(xc5.q)={vdd} v(xc6.q)=0 v(xc7.q)={vdd}
.nodeset v(xc8.q)=0 v(xc9.q)={vdd} v(xc10.q)=0 v(xc11.q)={vdd} v(xc12.q)=0 v(xc13.q)={vdd} v(xc14.q)=0 v(xc15.q)={vdd}

.control
let low = -0.08
let high = 0.08
let mid = 0
let step = 0
let halt = 2.0e-9
stop when time > 2.0n
tran 100p 19n

* one SAE pulse a step, the input moved between pulses while it drives the bitlines
* SAE stays high 1.2 ns as in a read, since Q needs about 1 ns at ss_cold, and low 1.0 ns
* so that the latch is level again before the next step; Q holds its decision after SAE falls,
* and is read 0.2 ns after it, so the bitlines have 0.6 ns to reach the new split
while step < 8
  if v(q)[length(v(q)) - 1] > supply / 2
    let high = mid
  else
    let low = mid
  end
  let step = step + 1
  let mid = (low + high) / 2
  if step < 8
    alter vbl dc = common + mid / 2
    alter vblb dc = common - mid / 2
    let halt = halt + 2.4e-9
    delete all
    stop when time > $&halt
    resume
  end
end

* a result at the edge of the range means the offset lies outside it
let offset = mid * 1000
if abs(offset) < 79
  echo "offset_mv = $&offset"
else
  echo "offset outside the +-80 mV search range"
end
.endc
.end
