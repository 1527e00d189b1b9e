# Standby bench without the checkerboard writes

The standby bench wrote the checkerboard with sixteen accesses before its awake window. In the CI run of commit 896a213 it took 2103 s of wall time at ff_hot, and 5291 of its time points fell in the first 50 us, most of them in the writes. The 30-sample mismatch run of design review R3 would have cost about 17 hours of CPU at that rate.

The writes add nothing to a leakage figure, as long as every bit is held. The power-up state of the benches already sets every cell to the inverse checkerboard at nominal, which leaks as the checkerboard does, since every row and every column holds as many ones as zeros either way. The bench now starts its awake window right after reset and wake, with the data that the array powered up with. scripts/stimulus.py writes two control scripts for it: one saves the true node of every cell, the other counts a cell as held when its node is past 70 % or below 30 % of VDD at the awake mark and on the same side of half VDD at the last time point. The bench prints cells_lost and cells_in_pattern, and stops with an error unless all 256 cells were counted as held, so a line that fails to evaluate also stops it.

## Mismatch

The first version of the check compared every cell with the inverse checkerboard at the end of the record. In the first samples of the 30-sample run at ff_hot (`make corners`, 2026-12-20 21:32) it counted 1 to 7 cells out of pattern in each of samples 1 to 5. A copy of the deck of sample 4 with the present check, which compares each cell at the awake mark with itself at the end, counted none lost. Those cells had powered up the other way, because their mismatch outweighs the 0.1 V imbalance at time zero, and they then held their data through the awake, sleep and clocked windows. A real array powers up into a pattern of its own in the same way, and the specification asks for every bit held, whatever the pattern.

Sample 6 of that run stopped at 134.2 ns with a time step too small at node vdd_package, while the delay stage of the sleep control released the sequencer's reset. The same stop, at 133.6 ns, was met by a nominal copy with the supply ramp of the macro bench (a corner every 0.5 ns), while the same copy with the ramp of corners every 10 ns ran on. The standby bench keeps that ramp. The cause of the stop has not been found.

## Result

At ff_hot on the drawn core with footer fingers along the edge (signoff sim of the standby bench, 2026-12-20 20:55, with the first version of the check) the run took 587 s of wall time with six other runs on the machine, and gave 121.22 nA in sleep, a reduction of 11.775, an offset of 243.1 mV and no cell lost.
