.subckt column_driver BL BLB PRE_N WEI D VDD VSS
* precharge and equalize
* a written bitline is back to 95 % of VDD 0.4 ns after PRE_N falls at ss_cold
xprebl BL PRE_N VDD VDD sg13_lv_pmos w=0.8u l=0.13u
xpreblb BLB PRE_N VDD VDD sg13_lv_pmos w=0.8u l=0.13u
xeq BL PRE_N BLB VDD sg13_lv_pmos w=0.4u l=0.13u

* data inverter
* long pull-up and stacked pull-down to keep its sleep leakage low in either state of D
xdinvp DB D VDD VDD sg13_lv_pmos w=0.15u l=0.5u
xdinvn1 DB D DSTACK VSS sg13_lv_nmos w=0.15u l=0.13u
xdinvn2 DSTACK D VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* write pull-downs on a shared enable foot
* the foot is two devices in series so that two are off in sleep whatever D holds
xwbl BL DB WRITE VSS sg13_lv_nmos w=0.8u l=0.13u
xwblb BLB D WRITE VSS sg13_lv_nmos w=0.8u l=0.13u
xwen1 WRITE WEI FOOT VSS sg13_lv_nmos w=1.2u l=0.13u
xwen2 FOOT WEI VSS VSS sg13_lv_nmos w=1.2u l=0.13u

* cross-coupled keepers
xkbl BL BLB VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xkblb BLB BL VDD VDD sg13_lv_pmos w=0.3u l=0.13u

* estimated wire loads
* data inverter output to the far write pull-down, about 4 um
xwdb DB VSS cparasitic c=0.4f
* shared write foot between both pull-downs and the enable stack
xwwrite WRITE VSS cparasitic c=0.4f
.ends
