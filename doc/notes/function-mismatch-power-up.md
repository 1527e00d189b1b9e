# Function run with mismatch stops at power-up

The first run of the function sequence at tt with mismatch (`make corners`, signoff/sweeps/corners.toml, 2026-12-20 21:32) lost samples 3 and 4 at 31.0 ns and 30.8 ns, during the supply ramp, with a time step too small and no node named. The nominal runs of every corner had passed that point in CI.

A dump of every node up to a stop at the same place (a scratch copy of the tt deck at trtol 7) shows why the ramp is the weak spot. While VDD rises, the source line floats up with the cells, and both nodes of every cell rise together, about 60 mV apart. When the footer grounds the source line near 30 ns, the 256 cells regenerate at once, and the solver takes that in steps of up to 0.7 ns from the 10 ns segments of the ramp.

## Fix

The macro bench now ramps the supply with a corner every 0.5 ns (benches/ramp_fine.inc). Each corner is a breakpoint, so the step stays short while the array resolves. Copies of the decks of samples 3 and 4 with that ramp and nothing else changed ran to 300 ns (about 800 accepted points each), past the point where they had stopped. The other benches keep the ramp with corners every 10 ns, because a copy of the standby bench with the fine ramp stopped at 133.6 ns, in the release of the sequencer's reset.

The whole 5-sample run was repeated with the fine ramp, KLU and xtrtol 2 by `make corners` on the benches of commit 7993fbf, and every sample ran through and read all 256 bits (doc/records.md).
