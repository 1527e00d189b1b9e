# SNM bench without the core

The snm bench expanded the whole core in every sample for two things that the SNM figures do not need: the core's own sleep operating point, checked against the largest offset, and the core's VSSC printed at the start, trip point and end of the sweep. The probes were already held at the largest offset (367 mV) by a bench source during both butterfly sweeps, so the core never bore on the figures, yet it cost most of the sample. One sample at ss_cold took 12.5 s of CPU time on a loaded machine (ngspice alone, sample 1 of `signoff sim signoff/budlow.toml snm --corner ss_cold --samples 2`), against the 5 s of design review R8.

The core is now gone from the deck. The probe source is a bench source at `largest_offset`, which stays in benches/snm.sp. The check that a corner's own offset lies below it moved to the offset bench, whose offset_mv is judged at every corner by a row whose maximum is the same 367 mV.

| Run (ss_cold, 1.08 V) | Before | After |
|---|---|---|
| CPU time of one sample, ngspice alone, same machine and load | 12.5 s | 2.5 to 3.0 s |
| hold SNM without mismatch | 317.89 mV | 317.89 mV |
| read SNM without mismatch | 220.01 mV | 220.01 mV |
| hold SNM, samples 1 and 2 | 300.83, 294.48 mV | 300.85, 300.66 mV |
| read SNM, samples 1 and 2 | 184.39, 170.13 mV | 185.64, 179.30 mV |

The figures without mismatch come from the same sample decks run on the corner's nominal libraries. With mismatch the figures move, since the kit draws each transistor's mismatch in the order of the netlist and the probes no longer follow the core's 1543 transistors, so every sample is a new draw of the same distribution.

## Probes apart from the core

Design review R4 asked the bench to print the core's VSSC at the start, trip point and end of the sweep, to show that probe current does not lift the source line. With the core out of the deck the probes are structurally apart from it: their source node is driven by an ideal bench source, and no clamp or footer shares it, so the three values would only repeat the source's own level. The bench no longer prints them. The same holds for R4's second test: a scratch copy of the nominal sample deck with probe 0 alone gave 317.89 mV hold and 220.01 mV read SNM, the values of probe 0 among 32 probes, within 0.002 mV. The project has no pytest of that comparison.
