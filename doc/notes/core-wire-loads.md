# Extracted wire loads of the core

The core layout replaces the estimated wire loads of the schematics with extracted capacitance. The figures below come from Magic 8.3.629 run by `signoff extract signoff/core.toml core` (signoff 1.6c) on the layout of commit 51200ea, with the 32 um footer, the wide source-line straps, the middle tie row and the edge tracks, capacitance only, with coupling between nets kept. Each figure is the sum of every capacitor on the net, to ground and to other nets. Device junction and gate capacitance are not included, because the transistor models carry them from the drawn source and drain areas.

| Net | Estimated load in the schematic | Extracted |
|---|---|---|
| VSSC | 80 fF | 399.3 fF |
| bitline, inner column (BL3, BLB3) | 8 fF | 8.44 fF |
| bitline, edge column (BL0, BL15) | 8 fF | 8.45 fF |
| complement bitline, edge column (BLB0, BLB15) | 8 fF | 8.44 fF |
| wordline, inner row (WL3) | 6 fF | 15.80 fF |
| wordline beside the middle tie row (WL7, WL8) | 6 fF | 15.04 fF |
| wordline, top row (WL15) | 6 fF | 13.52 fF |
| cell node Q and QB (r0c0) | none | 0.91 and 0.92 fF |

## Source line

VSSC carries 220 fF of its 399 fF to VDD, 85 fF to the 32 bitlines, 40 fF to the wordlines and 29 fF to VSS. The source line and the supply run as parallel Metal1 rails at minimum space along every row, and VDD is an AC ground, so that part loads the source line in full. The source-line straps, widened to 1.5 um with four-cut crossings, raised the coupling to the bitlines from 39 fF and to the wordlines from 13 fF. A larger source-line capacitance lowers the bounce during a read and stretches the settling of the sleep offset. At ff_hot the offset still settles within 20 us of the footer turning off (the core_leakage run moved 0.22 mV between 16 and 19 us).

## Bitlines and wordlines

A bitline is a Metal3 track over its column, beside that column's source-line strap, which adds about 1.7 fF to each. Columns alternate, so every inner bitline has the next column's bitline beside it (2.72 fF between the two). BL0 and BL15 lie on the edges of the array, and each has a Metal3 edge track on VSS beside it over its full length. The edge tracks sit 0.835 um (left) and 0.91 um (right) from the edge bitlines, centre to centre, against the 0.95 um pitch of the bitlines, because an edge bitline misses the fringe to the next column's Metal1 and Metal2. BL0 and BL15 carry 8.45 fF each, within 0.02 fF of their complements. Without the edge tracks they carried 7.19 and 7.39 fF (commit 1ed3b61), which gave the edge columns' sense amplifiers a systematic offset (note Edge column bitline balance). The wordline carries more than twice its estimate, since every cell adds two poly gate straps with their contacts, and the Metal2 track runs over the storage nodes and under both bitlines of every cell. Note that the estimates in the macro schematic also cover the column periphery and the decoder, which the core extraction does not contain.
