# Records

Runs that are too long for CI or that lie outside the locked corners. Each table names the command and the commit of the netlists it simulated. Failures stay in the tables.

## Crossed corners

The locked corners pair slow process with cold and low supply, and fast process with hot and high supply. The crossings below are allowed by the ranges of the specification and are defined in signoff/sweeps/crossed.toml. `make crossed` runs each block's shortest bench there once, with 2 mismatch samples where the bench has samples. The snm rows hold VDD at 1.08 V and 0.95 V whatever the corner gives.

| Corner | Process | VDD | Temperature | res, cap |
|---|---|---|---|---|
| ss_cold_high | ss | 1.32 V | 0 C | typ |
| ff_hot_low | ff | 1.08 V | 70 C | typ |
| ss_hot | ss | 1.08 V | 70 C | typ |
| ff_cold | ff | 1.32 V | 0 C | typ |
| ff_hot_wcs | ff | 1.32 V | 70 C | wcs |
| ss_cold_bcs | ss | 1.08 V | 0 C | bcs |

The sequencer wake bench, from `signoff sim signoff/sweeps/crossed.toml seqwake` on commit 896a213 (build/crossed/seqwake2, drawn core, 0.5 ns maximum step). The locked corners are listed too.

| Corner | cycles counted, WAKE = 2 | release margin |
|---|---|---|
| tt | 2 | 6.78 ns |
| ss_cold | 2 | 8.09 ns |
| ff_hot | 2 | 7.32 ns |
| sf_cold | 2 | 6.85 ns |
| fs_hot | 2 | 7.40 ns |
| ss_cold_high | 2 | 5.54 ns |
| ff_hot_low | 2 | 8.83 ns |
| ss_hot | 2 | 10.89 ns |
| ff_cold | 2 | 5.20 ns |
| ff_hot_wcs | 2 | 6.83 ns |
| ss_cold_bcs | 2 | 8.76 ns |

With the 10 ns maximum step of its first version, the bench stopped with a time step too small at ss_cold_high (68.1 ns, build/crossed/seqwake), and later at fs_hot in CI. The note on the sequencer wake bench's time step gives the attempts.

The cell, the source line and the wake-up, from `signoff sim signoff/sweeps/crossed.toml wakeup snm offset --samples 2` (build/crossed/drawn), on the drawn core with footer fingers along the edge (the benches and layout of commit aee8a8f, run from its work tree before the commit). The snm figures are the worse of the two samples. The sleep offset is the offset bench's, nominal. The wake-up time is the worst of the nominal run and the two samples, with the source line's level before the release beside it.

| Corner | hold SNM 1.08 V | read SNM 1.08 V | hold SNM 0.95 V | read SNM 0.95 V | sleep offset | wake-up time | VSSC before the release |
|---|---|---|---|---|---|---|---|
| ss_cold_high | 294.5 mV | 170.1 mV | 231.2 mV | 142.1 mV | 325.2 mV | 1.80 ns | 315.0 to 335.3 mV |
| ff_hot_low | 253.1 mV | 75.6 mV | 207.9 mV | 63.3 mV | 232.5 mV | 2.02 ns | 224.7 to 244.0 mV |
| ss_hot | 285.3 mV | 149.8 mV | 225.1 mV | 123.6 mV | 239.1 mV | 2.93 ns | 229.8 to 249.6 mV |
| ff_cold | 275.6 mV | 103.8 mV | 223.8 mV | 88.2 mV | 247.6 mV | 1.35 ns | 238.1 to 257.8 mV |
| ff_hot_wcs | 253.1 mV | 75.6 mV | 207.9 mV | 63.3 mV | 243.1 mV | 1.49 ns | 235.0 to 254.5 mV |
| ss_cold_bcs | 294.5 mV | 170.1 mV | 231.2 mV | 142.1 mV | 293.9 mV | 2.81 ns | 284.0 to 303.6 mV |

Every run passed. The snm deck holds VDD at 1.08 V or 0.95 V, so corners that differ only in supply or in the passives give the same SNM. The highest own offset of the snm runs was 275.3 mV, below the 367 mV at which the probes are held. The wake-up time stays far inside its 20 ns limit at every crossing, and the longest, 2.93 ns at ss_hot, pairs the slow footer at 1.08 V with the lower mobility at 70 C. An earlier run of the snm and offset benches on the schematic core (commit 1a20668) gave figures within 2 mV of these.

The sense amplifier with the macro's control and decoder, from `signoff sim signoff/sweeps/crossed.toml saoffset split --samples 2` on commit 54a9a85 (build/crossed/sa). The run was stopped early to free the cores for CI, after every saoffset sample and the nominal split run of every corner had finished.

| Corner | saoffset, sample 1 | saoffset, sample 2 | bitline split at SAE, nominal |
|---|---|---|---|
| ss_cold_high | -0.31 mV | -9.69 mV | 601.2 mV |
| ff_hot_low | -2.19 mV | -9.69 mV | 650.4 mV |
| ss_hot | -0.31 mV | -9.69 mV | 609.6 mV |
| ff_cold | -1.56 mV | -9.69 mV | 741.4 mV |
| ff_hot_wcs | -2.19 mV | -9.06 mV | 760.6 mV |
| ss_cold_bcs | -0.31 mV | -9.06 mV | 568.8 mV |

Two samples tell that the amplifier resolves at every crossing, not its sigma.

## Largest sleep offset

The hold SNM probes are held at 367 mV at every corner. The figure comes from two scratch copies of the snm deck at ss_cold and 1.08 V with every device nominal: 294.9 mV with the clamp as drawn and 366.6 mV with its threshold raised by 4.5 sigma (89 mV, from the kit's A_VT of 3.9 mV um on 0.30/0.13 um), applied as a series gate offset.

## Mismatch runs

`make corners` runs the rows of signoff/sweeps/corners.toml whose names end in _mismatch, with `signoff run --only spec`: the function sequence at tt with 5 samples (function_mismatch), the standby bench at ff_hot with 30 samples (standby_mismatch, standby_reduction_mismatch), the sense amplifier offset with 200 samples at fs_hot and ff_hot (sa_offset_sigma_mismatch), and a seeded random sequence of accesses at ss_cold and sf_cold without mismatch (sequence_mismatch). The function and standby runs of the first sections below were made on the drawn core with its 14 um footer, before the control block's stacked pull-ups and the wire loads of the schematic blocks, and the later sections give the runs on the repaired core.

### Function sequence at tt, 5 samples

The run of 2026-12-20 21:32 (build/signoff/budlow_corners, the work tree before commit aee8a8f, with the ramp of 10 ns corners) failed the row: samples 3 and 4 stopped at 31.0 ns and 30.8 ns during the supply ramp, with a time step too small. Copies of their decks with the macro bench's present ramp, a corner every 0.5 ns and nothing else changed, were then run to the end and measured with measure.function.

| Sample | Ramp | Bit errors | Bits checked | READY margin | VSSC at the wake | Unaddressed wordline peak | Iterations |
|---|---|---|---|---|---|---|---|
| 1 | 10 ns corners | 0 | 256 | 48.47 ns | 255.8 mV | 32.1 mV | 44,606 |
| 2 | 10 ns corners | 0 | 256 | 48.49 ns | 236.4 mV | 32.2 mV | 43,545 |
| 3 | 10 ns corners | stopped at 31.0 ns | | | | | |
| 3 | 0.5 ns corners | 0 | 256 | 48.44 ns | 243.4 mV | 31.8 mV | 45,390 |
| 4 | 10 ns corners | stopped at 30.8 ns | | | | | |
| 4 | 0.5 ns corners | 0 | 256 | 48.42 ns | 240.1 mV | 32.3 mV | 45,275 |
| 5 | 10 ns corners | 0 | 256 | 48.47 ns | 245.6 mV | 32.4 mV | 44,438 |

Every sample reads all 256 bits back once it is past power-up. One run took 3,280 to 3,300 s of analysis with nine runs on eight cores. The note on the function run with mismatch at power-up gives the cause of the two stops.

The run of 2026-12-21 02:59 (`make corners`, build/signoff/budlow_corners, the benches of commit 7993fbf: fine ramp, KLU and xtrtol 2) passed the row in one run:

| Sample | Bit errors | Bits checked | READY margin | VSSC at the wake | Unaddressed wordline peak | Iterations | Analysis |
|---|---|---|---|---|---|---|---|
| 1 | 0 | 256 | 48.48 ns | 255.8 mV | 31.8 mV | 36,949 | 1,262 s |
| 2 | 0 | 256 | 48.48 ns | 236.4 mV | 32.0 mV | 36,417 | 1,256 s |
| 3 | 0 | 256 | 48.45 ns | 243.4 mV | 31.6 mV | 36,757 | 1,242 s |
| 4 | 0 | 256 | 48.42 ns | 240.1 mV | 32.0 mV | 36,942 | 1,254 s |
| 5 | 0 | 256 | 48.47 ns | 245.6 mV | 32.0 mV | 36,381 | 1,246 s |

The five runs shared the eight cores with the standby samples of the same command.

### Standby bench at ff_hot, 30 samples

The first run (build/signoff/budlow_corners, 2026-12-20 21:32) used a check that compared every cell with the inverse checkerboard. It counted 1 to 7 cells out of pattern in samples 1 to 5, which had powered up the other way and held their data (note on the standby bench without writes). Its remaining samples were stopped, and the check now compares each cell with itself.

The second run (build/corners/standby, 2026-12-20 22:04, the bench of commit aee8a8f, run from its work tree before the commit) gave figures for 24 of 30 samples. Samples 6, 10, 13, 17, 20 and 28 stopped between 133.4 and 134.2 ns with a time step too small at node vdd_package, while the sleep control released the sequencer's reset. They were rerun from their own decks with the breakpoints that the standby bench now places from 100 to 250 ns (build/corners/standby_rerun), and measured with the bench's own post command.

| Samples | Sleep current | Reduction | Sleep offset | Cells lost | Cells in the inverse checkerboard |
|---|---|---|---|---|---|
| 24 of the second run | 118.2 to 130.6 nA | 10.60 to 14.38 | 216.1 to 279.4 mV | 0 | 249 to 255 |
| 6, rerun with the breakpoints | 122.0 to 134.8 nA | 10.53 to 13.08 | 204.6 to 261.7 mV | 0 | 251 to 255 |
| all 30 | 118.2 to 134.8 nA (sample 17) | 10.53 (sample 17) to 14.38 | 204.6 to 279.4 mV | 0 | 249 to 255 |

Every sample holds all 256 bits through the awake, sleep and clocked windows and meets both rows: at most 160 nA and a reduction of at least 3. The sample with the lowest offset (17, 204.6 mV) has both the highest current and the lowest reduction, as the clamp sets the offset. The standby current with CLK at 20 MHz in sleep differs from the current with CLK stopped by less than 0.1 nA in every sample.

The third run (`make corners` of 2026-12-21 02:59, build/signoff/budlow_corners, the benches of commit 7993fbf, with the breakpoints and KLU) ran all 30 samples through without a stop and passed both rows. Each sample gave the same figures as the table above to the printed digits: 118.2 nA (sample 3) to 134.8 nA (sample 17), a reduction of 10.53 (sample 17) to 14.38 (sample 3), an offset of 204.6 to 279.4 mV, no cell lost, 249 to 255 cells in the inverse checkerboard, and less than 0.1 nA between the current with CLK at 20 MHz and with CLK stopped. One sample took 422 to 517 s of wall time, beside up to seven other runs.

The whole command, with the five function samples beside it, took 2,680 s on eight cores and about 340 minutes of CPU, and signoff passed its three rows.

### Function and standby on the repaired core

`make corners` of 2026-12-21 09:44 (build/signoff/budlow_corners) ran the netlists of commit 2193c1b: the drawn core with the 32 um footer and the middle tie row, the control block's stacked pull-ups, the wire loads of the schematic blocks and the breakpoints before every CLK edge. The command was stopped once the sequence runs had started, as those had already run on the same netlists (below), so signoff gave no verdict, and the figures here are read from the run folders.

| Function sample at tt | Bit errors | Bits checked | READY margin | VSSC at the wake | Unaddressed wordline peak | Iterations | Analysis |
|---|---|---|---|---|---|---|---|
| 1 | 0 | 256 | 48.15 ns | 253.3 mV | 28.7 mV | 40,278 | 1,064 s |
| 2 | 0 | 256 | 48.11 ns | 273.6 mV | 29.8 mV | 40,372 | 1,074 s |
| 3 | 0 | 256 | 48.16 ns | 201.4 mV | 29.1 mV | 40,123 | 1,070 s |
| 4 | 0 | 256 | 48.14 ns | 234.5 mV | 29.4 mV | 40,667 | 1,081 s |
| 5 | 0 | 256 | 48.13 ns | 249.4 mV | 29.1 mV | 39,964 | 1,087 s |

Of the 30 standby samples at ff_hot, 29 ran through and sample 23 stopped at 25.0 ns of the supply ramp with a time step too small at vdd_package (note Access bench stopped in the supply ramp). Every macro-level bench now takes the fine ramp. Sample 23 was rerun from its own deck with the fine ramp in place of the coarse one and nothing else changed (build/corners/standby23), and measured with the bench's post command.

| Samples | Sleep current | Reduction, array | Reduction, macro | Sleep offset | Control's share | Cells lost | Cells in the inverse checkerboard |
|---|---|---|---|---|---|---|---|
| 29 that ran through | 114.1 (sample 3) to 128.9 nA (sample 27) | 10.09 (27) to 14.23 (18) | 6.28 to 7.47 | 197.0 to 261.9 mV | 12.8 to 16.2 nA | 0 | 249 to 256 |
| 23, coarse ramp | stopped at 25.0 ns | | | | | | |
| 23, fine ramp | 119.3 nA | 12.05 | 6.84 | 241.0 mV | 14.5 nA | 0 | 253 |

Every sample, 23 with the fine ramp included, holds all 256 bits and meets both rows, at most 160 nA and a reduction of at least 3. The standby current with CLK at 20 MHz in sleep differs from the current with CLK stopped by at most 0.11 nA, and the sequencer's share is 0.94 to 1.08 nA. One sample took about 6.2 minutes of CPU.

### Sense amplifier offset, 200 samples at fs_hot and ff_hot

`make corners` of 2026-12-21 09:44 (build/signoff/budlow_corners, the netlists of commit 2193c1b): the saoffset bench with floating bitlines on the inner bitline's 8.44 fF of wire, and the sense amplifier with its wire loads. 400 samples took 34.4 minutes of CPU, 5.2 s a sample beside other runs.

| Corner | Samples | Mean | Sigma | Least | Greatest |
|---|---|---|---|---|---|
| fs_hot | 200 | 0.77 mV | 6.10 mV | -17.81 mV | 15.31 mV |
| ff_hot | 200 | 0.81 mV | 5.91 mV | -18.44 mV | 15.31 mV |

With 200 samples the 95 % interval of the true sigma is about 0.90 to 1.11 times the sample figure, 5.5 to 6.8 mV at fs_hot, inside the 10 mV design target and the specification's 15 mV. A bisection step is 0.625 mV, so each sample is quantized to it. An earlier run with the edge column's 5.24 fF on both bitlines (build/corners_sa, commit db92ae8) gave 5.86 and 5.77 mV.

### Seeded random sequence at ss_cold and sf_cold

`signoff sim signoff/sweeps/corners.toml sequence --corner ss_cold,sf_cold` (build/corners_seq), the netlists of commit f1e0404 with the breakpoints before every rising CLK edge, two runs beside other runs on eight cores. The program 'sequence' of scripts/stimulus.py draws 38 writes and 29 reads over all 16 rows and idle cycles with random.Random(1931), and measure.function checks every read against the last write to its row.

| Corner | Result | Bits checked | Bit errors | Unaddressed wordline peak | Iterations | Analysis |
|---|---|---|---|---|---|---|
| ss_cold | runs through | 464 | 0 | 24.1 mV | 74,524 | 1,756 s |
| sf_cold | runs through | 464 | 0 | 27.6 mV | 75,111 | 1,779 s |

Neither run stopped. The same sequence had run through at both corners before the breakpoints, on the 14 um footer (note Time step too small at the first access after idle cycles), so these runs show that it passes, not that a stop is impossible.

## Model against the transistors

Written by `make model` (model/record.py) from the run of commit 438c3ca. The model's figures come from the model
bench's block runs and fit at each corner, the transistors' from the whole macro with the extracted
core, started from the core's own solved sleep state and run until the source line drifts less
than 1 mV in 20 us. CPU seconds are those of the bench's own process and its simulators.

| Corner | VDD (V) | T (C) | Model standby (nA) | Transistor standby (nA) | Error (%) | Model offset (mV) | Transistor offset (mV) | Model awake (nA) | Model reduction | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.20 | 27 | 5.62 | 5.51 | 2.0 | 242.2 | 242.7 | 19.6 | 4.97 | 86 |
| ss_cold | 1.08 | 0 | 0.61 | 0.60 | 0.2 | 294.4 | 296.2 | 1.7 | 4.32 | 88 |
| ff_hot | 1.32 | 70 | 116.02 | 115.71 | 0.3 | 234.9 | 236.1 | 737.8 | 11.78 | 80 |
| sf_cold | 1.08 | 0 | 3.05 | 3.02 | 1.1 | 291.4 | 291.3 | 8.8 | 4.08 | 83 |
| fs_hot | 1.32 | 70 | 31.71 | 31.45 | 0.8 | 223.2 | 224.6 | 203.9 | 10.74 | 84 |

The largest error is 2.0 % at tt, against the 25 % of the model's agreement row.
