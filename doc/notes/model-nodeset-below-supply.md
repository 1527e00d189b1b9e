# Model block run at 1.32 V lost every cell from nodesets at a lower supply

The model bench's core run sweeps the source line at 1.32, 1.08, 0.84 and 0.6 V and at the corner's
own supply, highest first, from one set of nodesets on every cell. Those were written at the
corner's supply, `{vdd}`. Run with `--at vdd=0.48` at ff_70 (build/work_check_ff70), the operating
point at 1.32 V started from cells at 0.48 V and 0 V and settled with none of the 256 cells held:
both nodes of each cell sat together near its trip point, with 95 nA in the off pull-ups where the
0.84 V run drew 6 nA. The runs at 1.08 and 0.84 V from the same nodesets held every cell, and every
corner of the CI sits at 1.08 V or more, so the CI runs never met it.

The nodesets are now written at the highest supply of the block runs, 1.32 V, so a run starts from
a level at or above its own supply, as the fast corners' runs down to 0.6 V had always done. The
same check at ff_70 and 0.48 V then ran through (build/work_check_ff70b), with 70.52 nA from the
model and 70.04 nA from the transistors.
