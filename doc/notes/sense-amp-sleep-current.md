# Sleep current of the two-stage sense amplifier

One sense amplifier held in sleep (SAE and PRE_N low, both bitlines at VDD) draws 2.2 nA at ff_hot, against 1.16 nA for the single-stage latch it replaced (scratch transient of the amplifier alone, 2 us from the initial state, nominal MOS models, Q high). The extra current flows from the latch head through the PMOS pair on D1 and D2, which sits off with its full drain bias while the clear devices hold P1 and P2 at ground. The head leaks more than the pair below it, so LT floats up to 1.29 V and the two devices give no stack effect.

Sixteen columns would then draw about 17 nA more in sleep, which the 30 nA budget of the columns and the 110 nA design target of the macro cannot absorb without a fix. The remedies that were tried cost too much offset or speed: a 1.0/0.3 um head gave 22 mV sigma at fs_hot, a 2.0/0.2 um head 10.8 mV, and a stack of two 3.0/0.13 um head devices saved only 0.16 nA. A longer PMOS pair (4.0/0.4 um) saved 0.2 nA. The standby bench has not been run on this amplifier yet.

The standby bench at ff_hot on the drawn core then gave 121.3 nA in the CI run of commit 54a9a85, against 105.0 nA for the first cut on the schematic core. The row's limit of 160 nA holds, and the design target of 110 nA and the stretch row of 80 nA are missed. The fix of the amplifier's sleep current is still open.
