# Extracted wire loads of the core

The core layout replaces the estimated wire loads of the schematics with extracted capacitance. The figures below come from Magic 8.3.629 run by `signoff extract` (signoff 1.6c) on the layout that the core layout script draws, capacitance only, with coupling between nets kept. Each figure is the sum of every capacitor on the net, to ground and to other nets. Device junction and gate capacitance are not included, because the transistor models carry them from the drawn source and drain areas.

| Net | Estimated load in the schematic | Extracted |
|---|---|---|
| VSSC | 80 fF | 228 fF |
| bitline, inner column (BL3) | 8 fF | 6.35 fF |
| bitline, edge column (BL0) | 8 fF | 5.24 fF |
| complement bitline, every column | 8 fF | 6.36 fF |
| wordline, inner row (WL3) | 6 fF | 14.08 fF |
| wordline, edge row (WL0) | 6 fF | 13.25 fF |

## Source line

VSSC carries 208 fF of its 228 fF to VDD. The source line and the supply run as parallel Metal1 rails at minimum space along every row, and VDD is an AC ground, so the whole of it loads the source line. A larger source-line capacitance lowers the bounce during a read and stretches the settling of the sleep offset. At ff_hot the offset still settles within 20 us of the footer turning off (time constant about 2.5 us).

## Bitlines and wordlines

A bitline is a Metal3 track over its column, so it sees less than the 8 fF estimate. BL0 and BL15 lie on the edges of the array with no bitline beside them, and carry about 1 fF less. The wordline carries more than twice its estimate, since every cell adds two poly gate straps with their contacts, and the Metal2 track runs over the storage nodes and under both bitlines of every cell. Note that the estimates in the macro schematic also cover the column periphery and the decoder, which the core extraction does not contain.
