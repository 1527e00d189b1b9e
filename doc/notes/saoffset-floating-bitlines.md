# Sense amplifier offset with floating bitlines

The saoffset bench held both bitlines behind about 1 kOhm of kit rppd from ideal sources, a time constant near 30 ps, so the charge that the input pair throws back onto the bitlines when SAE fires was absorbed by the sources. In a read the bitlines float at that moment. The bench now applies the split through the same resistors and a bench switch, opens the switch 0.1 ns before each SAE pulse and closes it again 0.1 ns after SAE has fallen. Q holds its decision once SAE is low, so the bisection reads it 0.2 ns after the fall, moves the sources, and the bitlines reach the new split within the 0.6 ns left before the next release. The 8-step bisection and its 2.4 ns step are unchanged.

## Bitline capacitance

Each bitline first carried the extracted wire of the edge column's BL, 5.24 fF, then the smallest bitline of the drawn core. The 16 cell instances add their access drains and the column adds its own devices. The bench keeps both sides equal so that its figure is the amplifier's own offset.

The drawn core with the repaired ground return has wider source-line straps, and its inner bitlines carry 8.44 fF. The kickback turned out to put gain ahead of the latch (below), so a smaller wire gives a smaller sigma, not a larger one: 30 samples at fs_hot gave 6.25 mV with 5.24 fF (CI of afb7816) and 6.58 mV with 8.44 fF (`signoff sim signoff/budlow.toml saoffset --corner fs_hot --samples 30`). The bench now carries 8.44 fF on both sides, the wire of every bitline of the core within 0.02 fF.

The edge columns were unequal in the core before it had edge tracks: 7.19 fF on BL against 8.44 fF on BLB in column 0 and 7.39 fF in column 15 (5.24 against 6.36 fF before the ground return was repaired, which gave +12.2 mV at fs_hot). With column 0's two wires the bench gave a systematic offset without mismatch of +10.9 mV at fs_hot, +10.3 mV at ff_hot, +9.7 mV at tt, +7.2 mV at sf_cold and +5.9 mV at ss_cold, against -0.3 to +0.3 mV with equal wires (one bisection step is 0.625 mV, scratch copy of the deck, `--samples 0`). With the edge tracks BL0 and BL15 carry 8.45 fF, and column 0's wires give -0.31 mV at fs_hot, the figure of equal wires (note Edge column bitline balance).

## Release device

A kit PMOS of 2.0/0.13 um in place of the switch was tried first, its gate through rppd. Its channel charge lifted both bitlines by about 95 mV at release, above VDD, and took 4.5 % off a 40 mV split at fs_hot without mismatch. A precharged bitline does not carry that, so the release is a bench switch, as the start switch of the offset bench.

## Figures

Thirty samples at fs_hot (`signoff sim signoff/budlow.toml saoffset --corner fs_hot --samples 30`), the same seeds before and after:

| Bitlines | Mean | Sigma |
|---|---|---|
| held by the sources (old bench) | -1.06 mV | 9.72 mV |
| held, new timing and 5.24 fF wires | -1.08 mV | 9.70 mV |
| floating at SAE | 0.73 mV | 6.31 mV |

The second row is a scratch copy of each sample deck with the switch kept closed, so the change comes from the floating bitlines alone. The offsets of the same samples fall to 0.60 of the old ones (correlation 0.93), as if the kickback put gain ahead of the latch. Both bitlines drop by about 0.55 V while SAE is high (fs_hot, no mismatch), as the tail pulls the input pair's sources down through their gate capacitance.

One sample takes 4.2 to 5.4 s of CPU time in ngspice (4.3 to 5.0 s for the old deck, the same samples run in turn on one machine), and 5.4 s of wall time a sample through signoff with one core, beside two other runs.
