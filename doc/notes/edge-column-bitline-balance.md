# Edge column bitline balance

Columns in the core alternate, so every inner bitline runs beside the next column's bitline and carries its coupling (2.72 fF). BL0 and BL15 lie on the two edges of the array with no bitline beside them, and in the extracted core they carried 7.19 and 7.39 fF against 8.44 fF on their complements. The sense amplifier of an edge column then compared two unequal loads, and the saoffset bench with column 0's two wires gave a systematic offset without mismatch of +5.9 mV at ss_cold to +10.9 mV at fs_hot, against -0.3 to +0.3 mV with equal wires.

## Fix

A Metal3 edge track, as wide as a bitline, now runs beside BL0 and BL15 over the full bitline length, from below the bottom row across the middle tie row to the pin ends. Both tracks are on VSS, so the two edge columns see the same neighbour. The left one joins the Metal3 ground strap, and the right one drops through a Via2 onto the Metal2 ground rail below the array, clear of the Metal2 supply strap. No device was added and the schematic is unchanged. The kit's DRC and the LVS match both pass.

At the 0.95 um bitline pitch the tracks brought BL0 to 8.05 fF and BL15 to 8.33 fF, because an inner bitline also has a fringe to the next column's Metal1 and Metal2, which an edge bitline misses. The tracks were moved in to 0.835 um (left) and 0.91 um (right) from the edge bitlines, centre to centre, which matches the inner load within 0.02 fF.

## Figures

Capacitance summed over every extracted capacitor on the net (`signoff extract signoff/core.toml core`, signoff 1.6c):

| Net | Commit 1ed3b61 | Commit 51200ea |
|---|---|---|
| BL0 | 7.19 fF | 8.45 fF |
| BLB0 | 8.44 fF | 8.44 fF |
| BL15 | 7.39 fF | 8.45 fF |
| BLB15 | 8.44 fF | 8.44 fF |
| BL3 and BLB3 | 8.44 fF | 8.44 fF |
| VSSC | 399.30 fF | 399.34 fF |
| WL3 | 15.78 fF | 15.80 fF |

The saoffset bench at fs_hot without mismatch (`signoff sim signoff/budlow.toml saoffset --corner fs_hot --samples 0`, with a scratch copy of the deck carrying column 0's wires on BL and BLB) gives:

| Wires on BL and BLB | Offset |
|---|---|
| 7.19 and 8.44 fF (commit 1ed3b61) | +10.94 mV |
| 8.45 and 8.44 fF (commit 51200ea) | -0.31 mV |
| 8.44 and 8.44 fF (the committed deck) | -0.31 mV |

The edge column's offset is now that of equal wires, within one bisection step of 0.625 mV. Each run took 4.5 to 5.4 s of CPU time.
