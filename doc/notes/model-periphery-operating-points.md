# Periphery currents for the model, from transients and from lone operating points

The model takes the periphery's leakage from the macro without its core, asleep and awake, at
supplies from 1.32 V down to 0.6 V. Three ways of getting it were tried at ff_hot.

A transient from power-up at each supply, with the sequencer's supply held by a bench source at
seven fractions of VDD, 1 us each, took 40 to 50 s a supply asleep and about 100 s awake, where
the idle program clocks the sequencer through its reset. Five supplies came to about 10 minutes.
The totals still drifted by a few percent over the 7 us (75.1 nA at the first step, 72.7 nA at the
last, at 1.32 V).

A single transient that stepped the supply down through the five levels took about 50 s, but
after each step the current rose for microseconds (36 nA to 54.7 nA over 2.8 us at 0.84 V),
because the inner nodes of the stacked gates settle through leakage alone.

An operating point at each supply and sequencer level, with .nodeset on every node from the end
of a run from power-up, gave 73.8 nA at 1.32 V, where the transients had reached 72.7 to 75.1 nA.
Each operating point was solved afresh, though, and two of the 28 landed elsewhere: one at 77.2 nA
and one at 40.4 uA at 1.08 V, a state with a crowbar path. A .nodeset on a node that a bench
source drives also left ngspice without a solution ("out of memory").

The block runs now use one transient from power-up (400 ns, the last 50 ns kept) whose last point
gives the .nodeset of every node that no bench source drives, then one DC sweep of the supply from
1.32 V down to 0.6 V in 0.12 V steps, so that every point starts from the one before and keeps
its state. The sequencer's supply is left free, so the sweep solves its level where the switch's
off current meets the sequencer's own leakage (3.4 mV at ff_hot and 1.32 V, 41 mV at ss_cold and
1.08 V). Each point is checked for the state: SLP_N below a tenth of VDD and the latch above nine
tenths asleep, the reverse awake. Both states take about 45 s of CPU at every corner
(model bench runs of the model at tt, ss_cold, ff_hot, sf_cold and fs_hot).
