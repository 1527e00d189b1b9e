# Standby bench without the checkerboard writes

The standby bench wrote the checkerboard with sixteen accesses before its awake window. In the CI run of commit 896a213 it took 2103 s of wall time at ff_hot, and 5291 of its time points fell in the first 50 us, most of them in the writes. The 30-sample mismatch run of design review R3 would have cost about 17 hours of CPU at that rate.

The writes add nothing to a leakage figure. The power-up state of the benches already sets every cell to the inverse checkerboard, which leaks as the checkerboard does, since every row and every column holds as many ones as zeros either way. The bench now starts its awake window right after reset and wake, and checks the pattern instead of writing it: scripts/stimulus.py writes two control scripts beside the power-up state, one that saves the true node of every cell and one that counts the cells still on the side of half VDD that the pattern gives, at the last time point of the record. The bench prints cells_lost and stops with an error unless all 256 cells were counted, so a line that fails to evaluate also stops it.

A copy of the deck with the supply ramp of the macro bench (a corner every 0.5 ns) stopped at 133.6 ns with a time step too small at node vdd_package, in the delay stage of the sleep control. The standby bench keeps the ramp with corners every 10 ns, with which the same copy ran on.

At ff_hot on the drawn core with footer fingers along the edge (signoff sim of the standby bench, 2026-12-20 20:55) the run took 587 s of wall time with six other runs on the machine, and gave 121.22 nA in sleep, a reduction of 11.775, an offset of 243.1 mV and no cell lost.
