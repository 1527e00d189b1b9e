# Sequencer wake bench stops after the supply ramp at 1.32 V

The CI run of commit 54a9a85 gave no seqwake figures at fs_hot: the transient stopped at 44.6 ns, just after the 50 ns supply ramp, with "Timestep too small, trouble with node vdd_package". The same bench had stopped at 68.1 ns at the crossed corner ss, 1.32 V and 0 C, while it passed at ff_hot, ff_cold and every 1.08 V corner. Both failing logs carry warnings that the kit resistors of the input sources see more than their vmax, which no passing run shows.

Neither reltol 1e-3 (a stop at 22.3 ns) nor rshunt 1e12 (again 68.1 ns) mended it, and Gear of first order was not tried to the end. With the maximum step cut from 10 ns to 0.5 ns both runs finished, with two cycles counted and release margins of 7.40 ns (fs_hot) and 5.54 ns (ss, 1.32 V, 0 C), in build/fix/run. The bench now runs with a 0.5 ns maximum step, which costs about 5 minutes of CPU a run. Which device drives the solver off at the longer step has not been found.
