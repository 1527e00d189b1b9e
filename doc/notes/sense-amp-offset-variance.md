# Sense amplifier offset variance

The sense amplifier is a two-stage latch. A preamplifier pair on the bitlines discharges D1 and D2 from VDD through a weak tail while SAE is high. The latch sits behind a PMOS pair whose gates are D1 and D2, fed from a PMOS head that SAE_N turns on. Its outputs P1 and P2 are cleared to ground while SAE is low. The PMOS pair conducts once D1 and D2 are one PMOS threshold below VDD, before the preamplifier pair leaves saturation, so the latch devices see the input after the preamplifier gain. The single-stage latch it replaces had its NMOS pair in series with the input pair, which is in triode once TAIL falls because the bitlines sit near VDD. That pair weighed about 1.85 times an input step and gave three quarters of the variance.

The output stage is unchanged except for its inputs. P1 drives the SETB inverter directly, and P2 drives an equal inverter whose output RSTN makes RST, so that Q keeps its polarity (Q high when BL is above BLB).

## Devices

| Group | Single-stage latch | Two-stage latch |
|---|---|---|
| foot (PRE_N) | 1.0/0.13 | 1.0/0.13 |
| tail (SAE) | 1.0/0.13 | 0.3/0.13 |
| input pair | 6.0/0.15 | 6.0/0.2 |
| reset PMOS (SAE) | four of 0.3/0.13 | two of 0.3/0.13, on D1 and D2 |
| SAE_N inverter | none | 0.3/0.13 PMOS, two 0.45/0.13 NMOS in series |
| latch head (SAE_N) | none | 2.0/0.13 PMOS |
| latch input PMOS pair (D1, D2) | none | 4.0/0.25 |
| latch PMOS pair | 1.0/0.3 | 2.0/0.13 |
| latch NMOS pair | 1.5/0.5 | 1.0/0.3 |
| clear NMOS (SAE_N) | none | two of 0.3/0.13 |

Widths and lengths are in micrometres. The gate width on SAE is 2.1 um against 2.2 um before, all at 0.13 um, and the load on PRE_N is the same foot. Each bitline sees 1.2 um² of input gate against 0.9 um² before.

## Offset sigma by corner

Thirty samples a corner, signoff's default seeds, 8-step bisection of the saoffset bench.

| Corner | Single-stage latch | Two-stage latch |
|---|---|---|
| tt | 11.4 mV | 6.97 mV |
| ss_cold | 9.76 mV | 6.06 mV |
| ff_hot | 14.0 mV | 8.24 mV |
| sf_cold | 9.92 mV | 5.83 mV |
| fs_hot | 13.4 mV | 9.72 mV |

Both columns come from `signoff sim signoff/budlow.toml saoffset --corner tt,ss_cold,ff_hot,sf_cold,fs_hot --samples 30 -j 2`, the first on the single-stage latch and the second on the two-stage latch. The 150 samples took 13.2 minutes of CPU time, 5.3 s a sample, against 15.0 minutes before. fs_hot is now the worst corner. The slow PMOS turns the latch on later, when less of the preamplifier gain is left, so the latch input pair weighs more there.

## Variance by device pair

Each pair's share was found by stepping the gate of one device by 10 mV with a DC source in series, bisecting the offset over 12 steps (0.04 mV resolution) with the corner's nominal MOS models, and weighting the squared offset change by the kit's 1 sigma threshold mismatch for that device (A_VT of 3.9 mV um for the lv NMOS and 2.2 mV um for the lv PMOS). Both devices of each pair were stepped. The weight is the offset change over the gate step.

| Corner | Pair | Size | Weight | Variance | Share |
|---|---|---|---|---|---|
| ff_hot, single-stage | input | 6.0/0.15 | 1.00 | 33.8 mV² | 19 % |
| | latch NMOS | 1.5/0.5 | 1.85 | 139.3 mV² | 77 % |
| | latch PMOS | 1.0/0.3 | 0.50 | 8.3 mV² | 5 % |
| | output inverters | 0.2/0.5 | 0.08 | 0.6 mV² | 0 % |
| fs_hot, single-stage | input | 6.0/0.15 | 1.00 | 33.9 mV² | 21 % |
| | latch NMOS | 1.5/0.5 | 1.76 | 125.3 mV² | 76 % |
| | latch PMOS | 1.0/0.3 | 0.38 | 4.7 mV² | 3 % |
| ff_hot, two-stage | input | 6.0/0.2 | 1.00 | 25.3 mV² | 52 % |
| | latch input PMOS | 4.0/0.25 | 1.29 | 16.0 mV² | 33 % |
| | latch PMOS | 2.0/0.13 | 0.21 | 1.6 mV² | 3 % |
| | latch NMOS | 1.0/0.3 | 0.24 | 5.6 mV² | 12 % |
| fs_hot, two-stage | input | 6.0/0.2 | 1.00 | 25.3 mV² | 37 % |
| | latch input PMOS | 4.0/0.25 | 1.84 | 32.9 mV² | 49 % |
| | latch PMOS | 2.0/0.13 | 0.29 | 3.1 mV² | 5 % |
| | latch NMOS | 1.0/0.3 | 0.25 | 6.2 mV² | 9 % |

The reset PMOS on D1 and D2, the clear NMOS and the output inverters weigh less than 0.01 in the two-stage latch. The sums give 13.5 and 12.8 mV for the single-stage latch and 7.0 and 8.2 mV for the two-stage latch, below the sampled sigmas because threshold mismatch is not the only draw. The kit also draws mobility, width and length per device, and its width and length terms (4 nm and 2 nm at 1 sigma) do not shrink with area, so they weigh most on the minimum channels. The input pair is 0.2 um long for that reason.

## Check from the sample draws

The drawn threshold and mobility of every sense amplifier device were read back from each sample of the signoff runs above, and the offsets were fitted by least squares on the differences within each pair. The fitted weights agree with the gate steps.

| Run | Fit explains | Input pair | Latch NMOS | Latch input PMOS | Latch PMOS |
|---|---|---|---|---|---|
| single-stage, ff_hot | 89 % | 1.16 (20 %) | 1.93 (75 %) | | 0.37 (2 %) |
| single-stage, fs_hot | 91 % | 1.15 (22 %) | 1.84 (74 %) | | 0.28 (2 %) |
| two-stage, ff_hot | 82 % | 0.86 (24 %) | 0.28 (9 %) | 1.50 (26 %) | 0.24 (3 %) |
| two-stage, fs_hot | 84 % | 0.88 (18 %) | 0.34 (10 %) | 1.99 (33 %) | 0.35 (4 %) |

Shares in parentheses are of the sampled variance. The mobility draw of the latch input PMOS pair adds about 5 %, and the rest is left to width, length and the remaining devices. With 30 samples the fitted weights carry roughly 20 % of error.

## Timing and loads

The split bench (one column with its 16 cells and wire, the control block, the row decoder and the SAE and PRE_N loads of the 15 other columns) reads a 0 and a 1 from rows 14 and 15.

| Corner | Latch | Split at SAE | CLK to SAE | SAE to Q, slower read |
|---|---|---|---|---|
| sf_cold | single-stage | 527 mV | 1.90 ns | 1.11 ns |
| sf_cold | two-stage | 463 mV | 1.85 ns | 1.35 ns |
| ss_cold | single-stage | 586 mV | 2.41 ns | 1.41 ns |
| ss_cold | two-stage | 509 mV | 2.34 ns | 1.74 ns |

The split stays far above six sigma. It is smaller than before because the longer input pair loads the bitlines more and SAE rises slightly earlier. The slower read is the one that pulls Q low, through RSTN and RST, and the sense time is 0.24 ns longer at sf_cold and 0.34 ns longer at ss_cold, partly made up by SAE rising earlier on its lighter load. The access bench gave 3.996 ns at ss_cold with the two-stage latch and 3.811 ns with the single-stage latch, against the 5 ns limit (`signoff sim signoff/budlow.toml access --corner ss_cold` on the same drawn core). The power bench at tt stopped with a time step too small at 32 ns, during the supply ramp, with either latch, so active power was not measured. The function bench has not been run on the two-stage latch.

The two-stage latch draws more current in sleep (the note on the sleep current of the two-stage sense amplifier).
