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

Written by `make model` (model/record.py) from the run of commit 5cd640c. The model's figures come from the model
bench's block runs and fit at each corner, the transistors' from the whole macro with the extracted
core, started from the core's own solved sleep state and run until the source line drifts less
than 1 mV in 20 us. CPU seconds are those of the bench's own process and its simulators.

| Corner | VDD (V) | T (C) | Model standby (nA) | Transistor standby (nA) | Error (%) | Model offset (mV) | Transistor offset (mV) | Model awake (nA) | Model reduction | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.20 | 27 | 5.62 | 5.51 | 2.0 | 242.2 | 242.7 | 19.6 | 4.97 | 172 |
| ss_cold | 1.08 | 0 | 0.61 | 0.60 | 0.2 | 294.4 | 296.2 | 1.7 | 4.32 | 175 |
| ff_hot | 1.32 | 70 | 116.02 | 115.71 | 0.3 | 234.9 | 236.1 | 737.8 | 11.78 | 167 |
| sf_cold | 1.08 | 0 | 3.05 | 3.02 | 1.1 | 291.4 | 291.3 | 8.8 | 4.08 | 167 |
| fs_hot | 1.32 | 70 | 31.71 | 31.45 | 0.8 | 223.2 | 224.6 | 203.9 | 10.74 | 164 |

The largest error is 2.0 % at tt, against the 25 % of the model's agreement row.

## Retention sweep

Written by `make sweep-vdd` (scripts/sweep_vdd.py) from the run of commit 59ef221 started 2026-12-21 16:49 (build/sweep). The macro is swept in sleep at the nine corners of signoff/sweeps/retention.toml: tt, ss and ff at 0, 27 and 70 C, passives typical. Standby current and sleep offset come from the model. The model bench ran at each corner at 1.32 V, and its fitted parameter file was fed to the model's Icarus bench every 20 mV from 1.32 V down. The model's block runs reach down to 0.6 V, so its figures below that supply are extrapolated.

The data-loss supply comes from the snm bench on transistors: 32 probe cells in each of 30 mismatch samples with the seeds of the CI rows, the probes held at the model's sleep offset at that supply. A bisection on VDD from 0.10 to 0.74 V stops when the bracket is 10 mV wide. A supply is lost where the worst cell of any sample has no square left in its butterfly (measure/retention.py), and the lowest supply found held is given with it.

| Corner | Highest supply lost | Lowest supply held | Worst hold SNM there | Offset there | Standby at 1.32 V, model | Standby at 1.32 V, transistors | Offset at 1.32 V, model | Offset at 1.32 V, transistors | Standby at the lowest held supply, model |
|---|---|---|---|---|---|---|---|---|---|
| tt_0 | 0.240 V | 0.250 V | 2.78 mV (sample 24, probe 19) | 129.8 mV | 5.71 nA | 5.50 nA | 279.1 mV | 278.7 mV | 0.211 nA |
| tt_27 | 0.260 V | 0.270 V | 2.61 mV (sample 24, probe 19) | 147.3 mV | 8.12 nA | 7.91 nA | 257.8 mV | 258.2 mV | 1.12 nA |
| tt_70 | 0.290 V | 0.300 V | 3.65 mV (sample 24, probe 19) | 168.2 mV | 22.7 nA | 22.6 nA | 236.8 mV | 237.9 mV | 10.4 nA |
| ss_0 | 0.200 V | 0.210 V | 2.68 mV (sample 24, probe 19) | 99.3 mV | 1.59 nA | 1.55 nA | 325.1 mV | 325.1 mV | 0.0111 nA |
| ss_27 | 0.230 V | 0.240 V | 0.74 mV (sample 24, probe 19) | 130.5 mV | 2.05 nA | 1.97 nA | 301.0 mV | 299.7 mV | 0.0686 nA |
| ss_70 | 0.270 V | 0.280 V | 0.03 mV (sample 24, probe 19) | 164.1 mV | 4.46 nA | 4.40 nA | 262.4 mV | 262.6 mV | 1.23 nA |
| ff_0 | 0.260 V | 0.270 V | 4.45 mV (sample 24, probe 19) | 156.9 mV | 20.0 nA | 19.4 nA | 245.3 mV | 246.2 mV | 2.42 nA |
| ff_27 | 0.270 V | 0.280 V | 0.83 mV (sample 24, probe 19) | 169.5 mV | 34.1 nA | 33.4 nA | 234.8 mV | 236.0 mV | 9.89 nA |
| ff_70 | 0.300 V | 0.310 V | 1.73 mV (sample 24, probe 19) | 188.9 mV | 116 nA | 116 nA | 234.9 mV | 236.1 mV | 66.0 nA |

Standby current of the model against the supply, with its sleep offset in parentheses. The columns below 0.60 V are the model's extrapolation, and a supply below the lowest held one is marked lost.

| Corner | 1.32 V | 1.08 V | 0.84 V | 0.60 V | 0.48 V | 0.40 V | 0.32 V |
|---|---|---|---|---|---|---|---|
| tt_0 | 5.71 nA (279 mV) | 2.32 nA (245 mV) | 0.972 nA (207 mV) | 0.475 nA (169 mV) | 0.352 nA (152 mV) | 0.292 nA (143 mV) | 0.245 nA (136 mV) |
| tt_27 | 8.12 nA (258 mV) | 4.00 nA (226 mV) | 2.29 nA (196 mV) | 1.61 nA (171 mV) | 1.40 nA (161 mV) | 1.28 nA (156 mV) | 1.18 nA (151 mV) |
| tt_70 | 22.7 nA (237 mV) | 16.8 nA (217 mV) | 13.8 nA (200 mV) | 12.0 nA (185 mV) | 11.3 nA (178 mV) | 10.9 nA (174 mV) | 10.5 nA (170 mV) |
| ss_0 | 1.59 nA (325 mV) | 0.605 nA (294 mV) | 0.200 nA (250 mV) | 0.0624 nA (195 mV) | 0.0355 nA (164 mV) | 0.0247 nA (143 mV) | 0.0174 nA (122 mV) |
| ss_27 | 2.05 nA (301 mV) | 0.814 nA (266 mV) | 0.334 nA (224 mV) | 0.162 nA (179 mV) | 0.119 nA (159 mV) | 0.0984 nA (148 mV) | 0.0819 nA (139 mV) |
| ss_70 | 4.46 nA (262 mV) | 2.72 nA (233 mV) | 1.95 nA (205 mV) | 1.56 nA (184 mV) | 1.42 nA (176 mV) | 1.34 nA (171 mV) | 1.26 nA (167 mV) |
| ff_0 | 20.0 nA (245 mV) | 9.71 nA (217 mV) | 5.42 nA (192 mV) | 3.67 nA (174 mV) | 3.13 nA (167 mV) | 2.83 nA (163 mV) | 2.57 nA (159 mV) |
| ff_27 | 34.1 nA (235 mV) | 21.1 nA (213 mV) | 15.2 nA (196 mV) | 12.3 nA (183 mV) | 11.3 nA (178 mV) | 10.7 nA (175 mV) | 10.2 nA (171 mV) |
| ff_70 | 116 nA (235 mV) | 95.5 nA (223 mV) | 83.0 nA (212 mV) | 74.4 nA (201 mV) | 70.8 nA (196 mV) | 68.5 nA (193 mV) | 66.3 nA (190 mV) |

The model against the transistors below 1.32 V, from `signoff sim signoff/sweeps/retention.toml model --corner NAME --at vdd=A,B`. That run fits its own model, with a block run at its own supply, and the sweep's model is the one fitted at 1.32 V, so below 0.60 V the table checks its extrapolation. Below 0.36 V, the lowest check, the model's figures are unchecked.

| Corner | VDD | Standby, sweep's model | Standby, the run's own model | Standby, transistors | Sweep's model against transistors | Offset, sweep's model | Offset, own model | Offset, transistors | CPU |
|---|---|---|---|---|---|---|---|---|---|
| tt_27 | 0.84 V | 2.29 nA | 2.29 nA | 2.28 nA | +0.5 % | 195.7 mV | 195.7 mV | 196.5 mV | 153 s |
| tt_27 | 0.48 V | 1.40 nA | 1.43 nA | 1.44 nA | -2.5 % | 161.1 mV | 160.5 mV | 162.0 mV | 160 s |
| tt_27 | 0.36 V | 1.23 nA | 1.31 nA | 1.32 nA | -6.5 % | 153.1 mV | 150.7 mV | 153.2 mV | 151 s |
| ff_70 | 0.84 V | 83.0 nA | 83.0 nA | 82.9 nA | +0.0 % | 212.0 mV | 212.0 mV | 212.7 mV | 153 s |
| ff_70 | 0.48 V | 70.8 nA | 70.5 nA | 70.0 nA | +1.0 % | 196.4 mV | 195.4 mV | 194.2 mV | 147 s |
| ff_70 | 0.36 V | 67.5 nA | 66.7 nA | 66.2 nA | +2.0 % | 191.5 mV | 188.5 mV | 186.6 mV | 150 s |

Supplies tried by the bisection, with the worst hold SNM of the 30 samples:

| Corner | Supplies tried |
|---|---|
| tt_0 | 0.740 V 216.33 mV, 0.100 V 0.00 mV, 0.420 V 79.84 mV, 0.260 V 7.29 mV, 0.180 V 0.00 mV, 0.220 V 0.00 mV, 0.240 V 0.00 mV, 0.250 V 2.78 mV |
| tt_27 | 0.740 V 214.18 mV, 0.100 V 0.00 mV, 0.420 V 71.70 mV, 0.260 V 0.00 mV, 0.340 V 34.45 mV, 0.300 V 16.06 mV, 0.280 V 7.02 mV, 0.270 V 2.61 mV |
| tt_70 | 0.740 V 200.77 mV, 0.100 V 0.00 mV, 0.420 V 58.25 mV, 0.260 V 0.00 mV, 0.340 V 21.57 mV, 0.300 V 3.65 mV, 0.280 V 0.00 mV, 0.290 V 0.00 mV |
| ss_0 | 0.740 V 200.23 mV, 0.100 V 0.00 mV, 0.420 V 82.65 mV, 0.260 V 23.16 mV, 0.180 V 0.00 mV, 0.220 V 6.75 mV, 0.200 V 0.00 mV, 0.210 V 2.68 mV |
| ss_27 | 0.740 V 208.14 mV, 0.100 V 0.00 mV, 0.420 V 78.59 mV, 0.260 V 9.31 mV, 0.180 V 0.00 mV, 0.220 V 0.00 mV, 0.240 V 0.74 mV, 0.230 V 0.00 mV |
| ss_70 | 0.740 V 206.88 mV, 0.100 V 0.00 mV, 0.420 V 63.26 mV, 0.260 V 0.00 mV, 0.340 V 26.77 mV, 0.300 V 8.67 mV, 0.280 V 0.03 mV, 0.270 V 0.00 mV |
| ff_0 | 0.740 V 213.47 mV, 0.100 V 0.00 mV, 0.420 V 74.31 mV, 0.260 V 0.00 mV, 0.340 V 37.11 mV, 0.300 V 18.30 mV, 0.280 V 9.10 mV, 0.270 V 4.45 mV |
| ff_27 | 0.740 V 203.63 mV, 0.100 V 0.00 mV, 0.420 V 65.65 mV, 0.260 V 0.00 mV, 0.340 V 28.41 mV, 0.300 V 9.87 mV, 0.280 V 0.83 mV, 0.270 V 0.00 mV |
| ff_70 | 0.740 V 184.48 mV, 0.100 V 0.00 mV, 0.420 V 51.57 mV, 0.260 V 0.00 mV, 0.340 V 15.00 mV, 0.300 V 0.00 mV, 0.320 V 6.09 mV, 0.310 V 1.73 mV |

Every run ran through.

| Stage | Runs | CPU minutes |
|---|---|---|
| model bench at 1.32 V | 9 | 23.5 |
| model in Icarus | 558 | 0.2 |
| model bench below 1.32 V | 6 | 15.4 |
| snm samples of the bisection | 2160 | 52.9 |
| all | | 91.9 |

The CSV files of build/sweep (standby.csv, butterfly.csv, data_loss.csv, bisection.csv) hold the figures for plotting.


## Benches of one CI corner, at every corner

Written by `make datasheet` (scripts/datasheet_record.py) from the run of commit b295bec, with the extracted core and
the other blocks as schematics. CI runs these benches at one corner each. A figure that a run did
not print is written as stopped. The standby bench waits 1 ms in sleep, which settles the source
line at the hot corners only, and its measure stops where a window has not settled. Its offset is
the mean from 1.0 to 1.1 ms, which at ss_cold is still rising (the settled offset there is
293.7 mV, from the offset bench).

### standby

| Corner | standby (nA) | offset (mV) | array reduction | macro reduction | control in sleep (nA) | cells lost |
|---|---|---|---|---|---|---|
| tt | 5.51 | 242.7 | 5.18 | 3.72 | 0.58 | 0 |
| ss_cold | stopped, no figure | 232.9 | stopped, no figure | stopped, no figure | stopped, no figure | 0 |
| ff_hot | 115.71 | 236.1 | 11.53 | 6.48 | 14.04 | 0 |
| sf_cold | 3.02 | 291.3 | 4.12 | 3.00 | 0.26 | 0 |
| fs_hot | 31.45 | 224.6 | 10.60 | 6.57 | 2.99 | 0 |

### access

| Corner | access (ns) |
|---|---|
| tt | 2.813 |
| ss_cold | 4.336 |
| ff_hot | 2.114 |
| sf_cold | 3.410 |
| fs_hot | 2.510 |

### power

| Corner | power at 20 MHz (uW) | read errors |
|---|---|---|
| tt | 46.2 | 0 |
| ss_cold | 35.6 | 0 |
| ff_hot | 60.3 | 0 |
| sf_cold | 36.6 | 0 |
| fs_hot | 57.5 | 0 |

### wakeup

| Corner | wake-up (ns) |
|---|---|
| tt | 2.200 |
| ss_cold | 3.401 |
| ff_hot | 1.642 |
| sf_cold | 2.727 |
| fs_hot | 1.903 |

### sleep_clock

Asleep from power-up, CLK stopped for 40 us, then 10 cycles at 32 kHz and 40 cycles at 20 MHz, each
settled current taken over its own window. The CLK driver's figure is the mean of the current that
flows from the driver into the CLK pin, counted only while it flows that way: the charge of the
rising edges and the pin's leakage while CLK is high, which the driver's own supply provides.

| Corner | CLK stopped (nA) | CLK at 32 kHz (nA) | CLK at 20 MHz (nA) | CLK driver at 32 kHz (nA) | CLK driver at 20 MHz (nA) |
|---|---|---|---|---|---|
| ff_hot | 115.71 | 115.76 | 115.64 | 1.366 | 469.4 |
| fs_hot | 31.45 | 31.48 | 31.21 | 1.039 | 454.1 |

## Sequencer bench and flow

Written by `make seq` (scripts/seq_record.py) from the run of commit d153e21. The sequencer's RTL ran in Icarus inside
the macro's model, and alone in its reset test. The flow is the stock OpenROAD flow on sg13g2_stdcell,
timed by OpenSTA with each corner's Liberty and a 5 % derate.

| Bench | Checks | Failures | Unknown outputs |
|---|---|---|---|
| sequencer in the model | 736 | 0 | |
| reset test | 10 | 0 | 0 of 29 samples |

| Liberty corner | Setup slack (ns) | Setup violations | Hold slack (ns) | Hold violations | Endpoints |
|---|---|---|---|---|---|
| slow | 13.248 | 0 | 0.320 | 0 | 17 |
| fast | 14.162 | 0 | 0.106 | 0 | 17 |

The routed sequencer has 0 detailed route and antenna violations, and no unconstrained endpoint or slew, capacitance or fanout violation.
