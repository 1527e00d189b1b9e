hold and read SNM of open-loop probe cells at the largest sleep offset
.include $ROOT/spice/bitcell.spice

* largest sleep offset at 1.08 V: ss_cold with the clamp's threshold 4.5 sigma high (89 mV at
* 19.8 mV sigma, as a gate offset), every other device nominal, gave 366.6 mV
* the offset bench's offset_mv is judged against it at every corner
.param largest_offset=0.367

* droop below VDD of the bitline on a read cell's high side while SAE is high and the wordline open,
* from the sense amplifier's kickback: 164 mV at its deepest (fs_hot, 1.32 V), rounded up
* the split bench's droop_mv is judged against it
.param read_droop=0.2
.csparam droop={read_droop}

* rise above VDD of the read cell's low-side bitline when the precharge releases it, from the
* precharge gate's coupling: 33 mV at fs_hot, 1.32 V, rounded up
* the split bench's overshoot_mv is judged against it
.param read_overshoot=0.05
.csparam overshoot={read_overshoot}

vdd vdd_s 0 {vdd}
rvdd vdd_s vdd 1
vss vss 0 0

* probe source node held at the largest offset by a bench source; the core is not in the deck,
* so no probe current can reach its clamp
vhold probe_vssc 0 {largest_offset}
vsweep sweep 0 0

* probe bitlines and wordline
vprobe_bit probe_bit 0 {vdd}
vprobe_wl probe_wl_s 0 0
rprobe_wl probe_wl_s probe_wl 10

* probe cells, each split into its two halves
rbt0 probe_bit bt0 10
rbc0 probe_bit bc0 10
xp0t sweep t0 bt0 probe_wl probe_vssc vdd vss bitcell_half
xp0c sweep c0 bc0 probe_wl probe_vssc vdd vss bitcell_half
rbt1 probe_bit bt1 10
rbc1 probe_bit bc1 10
xp1t sweep t1 bt1 probe_wl probe_vssc vdd vss bitcell_half
xp1c sweep c1 bc1 probe_wl probe_vssc vdd vss bitcell_half
rbt2 probe_bit bt2 10
rbc2 probe_bit bc2 10
xp2t sweep t2 bt2 probe_wl probe_vssc vdd vss bitcell_half
xp2c sweep c2 bc2 probe_wl probe_vssc vdd vss bitcell_half
rbt3 probe_bit bt3 10
rbc3 probe_bit bc3 10
xp3t sweep t3 bt3 probe_wl probe_vssc vdd vss bitcell_half
xp3c sweep c3 bc3 probe_wl probe_vssc vdd vss bitcell_half
rbt4 probe_bit bt4 10
rbc4 probe_bit bc4 10
xp4t sweep t4 bt4 probe_wl probe_vssc vdd vss bitcell_half
xp4c sweep c4 bc4 probe_wl probe_vssc vdd vss bitcell_half
rbt5 probe_bit bt5 10
rbc5 probe_bit bc5 10
xp5t sweep t5 bt5 probe_wl probe_vssc vdd vss bitcell_half
xp5c sweep c5 bc5 probe_wl probe_vssc vdd vss bitcell_half
rbt6 probe_bit bt6 10
rbc6 probe_bit bc6 10
xp6t sweep t6 bt6 probe_wl probe_vssc vdd vss bitcell_half
xp6c sweep c6 bc6 probe_wl probe_vssc vdd vss bitcell_half
rbt7 probe_bit bt7 10
rbc7 probe_bit bc7 10
xp7t sweep t7 bt7 probe_wl probe_vssc vdd vss bitcell_half
xp7c sweep c7 bc7 probe_wl probe_vssc vdd vss bitcell_half
rbt8 probe_bit bt8 10
rbc8 probe_bit bc8 10
xp8t sweep t8 bt8 probe_wl probe_vssc vdd vss bitcell_half
xp8c sweep c8 bc8 probe_wl probe_vssc vdd vss bitcell_half
rbt9 probe_bit bt9 10
rbc9 probe_bit bc9 10
xp9t sweep t9 bt9 probe_wl probe_vssc vdd vss bitcell_half
xp9c sweep c9 bc9 probe_wl probe_vssc vdd vss bitcell_half
rbt10 probe_bit bt10 10
rbc10 probe_bit bc10 10
xp10t sweep t10 bt10 probe_wl probe_vssc vdd vss bitcell_half
xp10c sweep c10 bc10 probe_wl probe_vssc vdd vss bitcell_half
rbt11 probe_bit bt11 10
rbc11 probe_bit bc11 10
xp11t sweep t11 bt11 probe_wl probe_vssc vdd vss bitcell_half
xp11c sweep c11 bc11 probe_wl probe_vssc vdd vss bitcell_half
rbt12 probe_bit bt12 10
rbc12 probe_bit bc12 10
xp12t sweep t12 bt12 probe_wl probe_vssc vdd vss bitcell_half
xp12c sweep c12 bc12 probe_wl probe_vssc vdd vss bitcell_half
rbt13 probe_bit bt13 10
rbc13 probe_bit bc13 10
xp13t sweep t13 bt13 probe_wl probe_vssc vdd vss bitcell_half
xp13c sweep c13 bc13 probe_wl probe_vssc vdd vss bitcell_half
rbt14 probe_bit bt14 10
rbc14 probe_bit bc14 10
xp14t sweep t14 bt14 probe_wl probe_vssc vdd vss bitcell_half
xp14c sweep c14 bc14 probe_wl probe_vssc vdd vss bitcell_half
rbt15 probe_bit bt15 10
rbc15 probe_bit bc15 10
xp15t sweep t15 bt15 probe_wl probe_vssc vdd vss bitcell_half
xp15c sweep c15 bc15 probe_wl probe_vssc vdd vss bitcell_half
rbt16 probe_bit bt16 10
rbc16 probe_bit bc16 10
xp16t sweep t16 bt16 probe_wl probe_vssc vdd vss bitcell_half
xp16c sweep c16 bc16 probe_wl probe_vssc vdd vss bitcell_half
rbt17 probe_bit bt17 10
rbc17 probe_bit bc17 10
xp17t sweep t17 bt17 probe_wl probe_vssc vdd vss bitcell_half
xp17c sweep c17 bc17 probe_wl probe_vssc vdd vss bitcell_half
rbt18 probe_bit bt18 10
rbc18 probe_bit bc18 10
xp18t sweep t18 bt18 probe_wl probe_vssc vdd vss bitcell_half
xp18c sweep c18 bc18 probe_wl probe_vssc vdd vss bitcell_half
rbt19 probe_bit bt19 10
rbc19 probe_bit bc19 10
xp19t sweep t19 bt19 probe_wl probe_vssc vdd vss bitcell_half
xp19c sweep c19 bc19 probe_wl probe_vssc vdd vss bitcell_half
rbt20 probe_bit bt20 10
rbc20 probe_bit bc20 10
xp20t sweep t20 bt20 probe_wl probe_vssc vdd vss bitcell_half
xp20c sweep c20 bc20 probe_wl probe_vssc vdd vss bitcell_half
rbt21 probe_bit bt21 10
rbc21 probe_bit bc21 10
xp21t sweep t21 bt21 probe_wl probe_vssc vdd vss bitcell_half
xp21c sweep c21 bc21 probe_wl probe_vssc vdd vss bitcell_half
rbt22 probe_bit bt22 10
rbc22 probe_bit bc22 10
xp22t sweep t22 bt22 probe_wl probe_vssc vdd vss bitcell_half
xp22c sweep c22 bc22 probe_wl probe_vssc vdd vss bitcell_half
rbt23 probe_bit bt23 10
rbc23 probe_bit bc23 10
xp23t sweep t23 bt23 probe_wl probe_vssc vdd vss bitcell_half
xp23c sweep c23 bc23 probe_wl probe_vssc vdd vss bitcell_half
rbt24 probe_bit bt24 10
rbc24 probe_bit bc24 10
xp24t sweep t24 bt24 probe_wl probe_vssc vdd vss bitcell_half
xp24c sweep c24 bc24 probe_wl probe_vssc vdd vss bitcell_half
rbt25 probe_bit bt25 10
rbc25 probe_bit bc25 10
xp25t sweep t25 bt25 probe_wl probe_vssc vdd vss bitcell_half
xp25c sweep c25 bc25 probe_wl probe_vssc vdd vss bitcell_half
rbt26 probe_bit bt26 10
rbc26 probe_bit bc26 10
xp26t sweep t26 bt26 probe_wl probe_vssc vdd vss bitcell_half
xp26c sweep c26 bc26 probe_wl probe_vssc vdd vss bitcell_half
rbt27 probe_bit bt27 10
rbc27 probe_bit bc27 10
xp27t sweep t27 bt27 probe_wl probe_vssc vdd vss bitcell_half
xp27c sweep c27 bc27 probe_wl probe_vssc vdd vss bitcell_half
rbt28 probe_bit bt28 10
rbc28 probe_bit bc28 10
xp28t sweep t28 bt28 probe_wl probe_vssc vdd vss bitcell_half
xp28c sweep c28 bc28 probe_wl probe_vssc vdd vss bitcell_half
rbt29 probe_bit bt29 10
rbc29 probe_bit bc29 10
xp29t sweep t29 bt29 probe_wl probe_vssc vdd vss bitcell_half
xp29c sweep c29 bc29 probe_wl probe_vssc vdd vss bitcell_half
rbt30 probe_bit bt30 10
rbc30 probe_bit bc30 10
xp30t sweep t30 bt30 probe_wl probe_vssc vdd vss bitcell_half
xp30c sweep c30 bc30 probe_wl probe_vssc vdd vss bitcell_half
rbt31 probe_bit bt31 10
rbc31 probe_bit bc31 10
xp31t sweep t31 bt31 probe_wl probe_vssc vdd vss bitcell_half
xp31c sweep c31 bc31 probe_wl probe_vssc vdd vss bitcell_half

.option klu
.control
save t0 c0 t1 c1 t2 c2 t3 c3 t4 c4 t5 c5 t6 c6 t7 c7
save t8 c8 t9 c9 t10 c10 t11 c11 t12 c12 t13 c13 t14 c14 t15 c15
save t16 c16 t17 c17 t18 c18 t19 c19 t20 c20 t21 c21 t22 c22 t23 c23
save t24 c24 t25 c25 t26 c26 t27 c27 t28 c28 t29 c29 t30 c30 t31 c31

let largest_offset_mv = @vhold[dc] * 1000
print largest_offset_mv
let first = floor(largest_offset_mv / 5) * 0.005
let supply = @vdd[dc]
set first = $&first
set supply = $&supply
set wordline = $&supply

* hold sweep from the grid point below the offset
dc vsweep $first $supply 0.005
set wr_singlescale
set wr_vecnames
set numdgt=7
wrdata hold_curves.txt t0 c0 t1 c1 t2 c2 t3 c3 t4 c4 t5 c5 t6 c6 t7 c7 t8 c8 t9 c9 t10 c10 t11 c11 t12 c12 t13 c13 t14 c14 t15 c15 t16 c16 t17 c17 t18 c18 t19 c19 t20 c20 t21 c21 t22 c22 t23 c23 t24 c24 t25 c25 t26 c26 t27 c27 t28 c28 t29 c29 t30 c30 t31 c31

* read sweep, wordline at VDD, bitlines at the precharge's overshoot, probe source at the bounce
let raised = @vdd[dc] + overshoot
set raised = $&raised
alter vprobe_wl dc=$wordline
alter vprobe_bit dc=$raised
alter vhold dc=0.03
dc vsweep 0.03 $supply 0.005
wrdata read_curves.txt t0 c0 t1 c1 t2 c2 t3 c3 t4 c4 t5 c5 t6 c6 t7 c7 t8 c8 t9 c9 t10 c10 t11 c11 t12 c12 t13 c13 t14 c14 t15 c15 t16 c16 t17 c17 t18 c18 t19 c19 t20 c20 t21 c21 t22 c22 t23 c23 t24 c24 t25 c25 t26 c26 t27 c27 t28 c28 t29 c29 t30 c30 t31 c31

* the same read with both bitlines at the drooped level
let drooped = @vdd[dc] - droop
set drooped = $&drooped
alter vprobe_bit dc=$drooped
dc vsweep 0.03 $supply 0.005
wrdata disturb_curves.txt t0 c0 t1 c1 t2 c2 t3 c3 t4 c4 t5 c5 t6 c6 t7 c7 t8 c8 t9 c9 t10 c10 t11 c11 t12 c12 t13 c13 t14 c14 t15 c15 t16 c16 t17 c17 t18 c18 t19 c19 t20 c20 t21 c21 t22 c22 t23 c23 t24 c24 t25 c25 t26 c26 t27 c27 t28 c28 t29 c29 t30 c30 t31 c31
.endc
.end
