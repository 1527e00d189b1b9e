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

The cell, the source line and the wake-up, from `signoff sim signoff/sweeps/crossed.toml wakeup snm offset --samples 2` (build/crossed/drawn), on the drawn core with footer fingers along the edge (commit aee8a8f). The snm figures are the worse of the two samples. The sleep offset is the offset bench's, nominal. The wake-up time is the worst of the nominal run and the two samples, with the source line's level before the release beside it.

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

`make corners` runs signoff/sweeps/corners.toml, every row of the lock with its samples and three more: the function sequence at tt with 5 samples (function_mismatch) and the standby bench at ff_hot with 30 samples (standby_mismatch, reduction_mismatch). None of the three has been run yet. At about 16 minutes of CPU for one standby run and 20 to 28 minutes for one function run, they take about 10 hours of CPU.
