# SNM bench is slower than its 5 s budget

One sample of the snm bench took 51 s on one thread with the core present in both sweeps (tt, no samples). The kit's lv MOS subcircuits carry their own model cards, so every transistor instance costs about 3.3 ms to parse, and the core's 1543 transistors take about 5 s before any analysis. Each DC point with the core present takes three to four Newton iterations at about 25 ms each.

The read sweep does not need the core, because its probe source sits at the fixed read bounce. The deck now drops the core for that sweep with alterparam and reset, which keeps the probes' mismatch. A sample of 32 probes then takes 22 s of CPU time at ss_cold (seed 1), and 15.6 s with a single probe. The 5 s budget can't be met while the deck parses the whole core; the parse alone uses it up.

The core now stays in the circuit only for a four-point DC sweep of the probe inputs: 0 V (the sleep operating point, checked), the grid point below VSSC, probe 0's trip point (its input tied to its output) and VDD. The core's VSSC at the last three is printed as the start, trip and end values. Both butterfly sweeps then run without the core, with the probe source held at the VSSC read at the trip point, and the read sweep follows by `alter` instead of a second reset. A sample takes about 11 s of CPU instead of about 18.6 s (ss_cold, tt and ff_hot, seeds 1 and 2, measured on a loaded machine), and every printed figure is unchanged. About 6 s of it is parsing the deck and 2.4 s the one reset, so the 5 s budget still can't be met.

The core has since left the deck altogether, and a sample takes 2.5 to 3 s (note SNM bench without the core).
