# Access bench stopped in the supply ramp

In the CI run of commit d6a08c9 the access bench at ss_cold stopped at 41.3 ns with a time step too small, during the supply ramp and before the first CLK edge. It was the first run of the 32 um footer together with the control block's stacked pull-ups and the new wire loads; each change alone had run the same bench through (4.336 ns with the new control and wire loads on the old core, 3.991 ns with the new core and the old control). The log shows singular-matrix warnings at internal nodes of cell transistors just before the stop, the same signs as the stops of the macro bench's mismatch samples near 30 ns, where the 256 cells resolve together while the source line is grounded.

The access bench now ramps its supply with the macro bench's fine ramp, a corner every 0.5 ns, in place of corners every 10 ns. It then read 4.336 ns at ss_cold (`signoff sim signoff/budlow.toml access --corner ss_cold`, 6.0 minutes of CPU). In the next make corners run (build/signoff/budlow_corners, the netlists of commit 2193c1b), standby sample 23 of 30 at ff_hot stopped the same way at 25.0 ns, with trouble at vdd_package, so the standby bench takes the fine ramp too. The stop belongs to the array's power-up, which every macro-level bench shares, so the power, wake-up and seqwake benches, which had not stopped there yet, take the fine ramp as well, and the coarse ramp is gone.
