# Footer fingers along the bottom edge of the core

This note records the sixteen-finger footer of 14 um. The footer has since been redrawn as 32 gates of 1.0 um, two under each column, with a Metal2 source rail and the VSS pin beside it (The footer's ground return and the middle tie row).

The source-line footer is drawn as sixteen fingers of 0.875 um by 0.13 um, one under each column, below the substrate tie row of the bottom edge. Each finger is an active island of its own. Its drain sits on the centre line of its column and its source is strapped up to the tie row's VSS rail in Metal1. Every column carries a Metal3 source-line strap down its centre line, tied by a Via1 and Via2 stack to each of the eight Metal1 source-line rails that the row pairs share, and the strap lands on its finger's drain through a stack of its own. The gates are joined by a Metal1 line under the fingers, which runs to the gate buffer. The buffer now sits past the right edge of the array, under the end of the supply strap, which is extended down to it. The diode clamp sits at the left end of the row under column 0, and its drain and gate join the first finger's drain in Metal1.

The previous layout drew the footer as one device of seven 2 um fingers with shared diffusions, about 3.9 um wide, with the clamp beside it and the gate buffer to its left, all under columns 12 to 15. The eight source-line rails reached it only through one Metal2 strap on the right edge of the array, so the cells of column 0 had the full row length of Metal1 between them and the footer. That strap is removed.

## Schematic

The footer keeps its total width of 14 um and its length of 0.13 um. Its finger count in the source driver schematic is 16 (ng=16, was 7). The kit's LVS setup ignores ng, but the schematic now describes the drawn device. The narrow fingers carry slightly less current per micrometre than 2 um fingers. Scratch decks with the kit's corner models gave the following figures, and no project bench was rerun for them.

| Figure | 7 fingers of 2 um | 16 fingers of 0.875 um |
|---|---|---|
| on-current at ss_cold, gate 1.08 V, drain 21 mV | 353 uA | 321 uA |
| off-current at ff_hot, gate 0 V, drain 0.24 V | 5.9 nA | 5.2 nA |
| VSSC peak in a read of row 0, schematic core, ss_cold, 20 fF on every bitline | 20.4 mV | 22.2 mV |

The access bench gave a read bounce of 17.1 mV at ss_cold on the seven-finger extraction. It was not rerun when the sixteen-finger layout was committed. The clean-clone CI run of commit 7993fbf, on the sixteen-finger layout, later gave a read bounce of 17.3 mV and an access time of 3.993 ns at ss_cold (Design review, the rows A1 and F6). Both bounce figures come from the capacitance-only extraction and leave out the resistance of the ground return, which was about 39 ohm.

## Ties

The tie rows are unchanged. The footer gates stay 0.39 um below the tie row's pSD, clear of the 0.30 um of pSD.j. Every footer finger and the clamp lie less than 1.5 um from the substrate tie row, far inside the 20 um of LU.b. The gate buffer keeps its own NWell tie, and its NMOS lie within 4 um of the end of the substrate tie row. The kit's deck reports no LU.a or LU.b violation.

## Results

The figures below come from signoff run signoff/core.toml, 2026-12-20 20:35, which ended SIGNOFF PASS.

| Check | Result |
|---|---|
| DRC | no violation |
| LVS | 1543 devices and 51 ports match |
| leakage_reduction at ff_hot | 11.75 (at least 3), against 11.74 before |
| VSSC capacitance | 280.0 fF, against 228.3 fF before |
| core area | 3009.7 um2, against 2893.1 um2 before |
| planted fault core_vssc_open | caught by LVS |

The VSSC figure is the sum of every extracted capacitor on the net, as in Extracted wire loads of the core, whose VSSC figure it replaces. Of the 280.0 fF, 209.8 fF go to VDD, 38.8 fF to the 32 bitlines and 8.0 fF to VSS. The Metal3 straps account for the added bitline coupling, which raises each bitline's total by about 0.4 fF (BL3 from 6.35 to 6.72 fF). The footer gate line carries 8.5 fF of wiring, against 1.85 fF before.

The planted fault now starts the loop of source-line vias at the second row pair. LVS then finds the 64 pull-down sources of rows 0 and 1 on a net of their own.

## Rule failures met

The first DRC run of the new layout failed M1.b (Metal1 space 0.18 um) once, at (63.432, -1.844). The pad of the Via1 that joins the buffer's supply bar to the supply strap reached 5 nm below the bar, and that sliver stood 0.175 um from the source strip of the buffer's input PMOS. The Metal1 link was widened to the height of the pad and carried on to the strip, and DRC was clean from then on. LVS matched at the first run.
