# The footer's ground return and the middle tie row

The footer of the drawn core used to land its 16 finger sources on the 0.20 um Metal1 rail of the bottom substrate tie row. That rail, about 64 um long, reached the VSS pin only through one Via1 and Via2 at its left end and a 40 um Metal3 strap up to the top-left corner, about 39 ohm (65 ohm at high metal resistance) in series with a footer of about 64 ohm at ss_cold. The extraction is capacitance only, so no bench saw it. The footer and its return were redrawn, and the footer was widened so that a whole-row read bounces the source line by less than 30 mV at every corner with the drawn wiring in series.

## Footer

Under each column sits one active island with two gates of 1.0 um by 0.13 um. The source lies in the middle and the two drains outside, so each column has two drain stacks. The 32 gates give 32 um (`w=32u ng=32` in the source driver schematic, which was 14 um in 16 fingers). The two gates of an island are joined by a poly bar below it, contacted to the Metal1 gate line that runs to the gate buffer at the right end. The diode clamp sits left of the first island and reaches the first drain plate in Metal2.

The width was chosen with a DC deck of the schematic core (the bitcell schematic and the source driver's devices) with wordline 0 at VDD, every bitline held at VDD through a kit rppd of 2 um by 0.5 um, a checkerboard set by .nodeset and checked after the operating point, the return resistance in series at the VSS pin and the source-line resistance in series between the cells and the footer. The figure is the source line at the cells, against ground. Each operating point took 6 to 8 s of CPU.

| Corner | 14 um, no wiring | 32 um, wiring at high resistance |
|---|---|---|
| tt | 33.0 mV | 16.3 mV |
| ss_cold | 23.7 mV | 11.4 mV |
| ff_hot | 44.9 mV | 22.4 mV |
| sf_cold | 26.4 mV | 12.8 mV |
| fs_hot | 40.8 mV | 20.3 mV |

With the bitlines held at VDD the cells draw their full read current (16 cells, 0.94 mA at ff_hot), so these are upper bounds of a transient read. At the footer's drains, where a bench on the extracted core sees VSSC, the ff_hot figure is 21.2 mV. The DC deck at ff_hot gave 45 mV for the old footer where the design review's deck gave 36 mV, and a 1 kohm bitline resistor changed it by only 0.3 mV. With 1.2 and 1.4 ohm in the two places, 28 um gave 25.4 mV at ff_hot and 32 um 22.5 mV, so 32 um was taken.

The wider footer costs little in sleep. At ff_hot it leaks 12.1 nA at 0.24 V drain bias against 5.2 nA, but the source line then settles slightly lower, at 236 mV, and the source-line current in sleep is 42.1 nA (core_leakage on the extracted core, reduction 11.58 against 11.75 for the old footer). Its gate load is larger, and the footer gate reaches 90 % of VDD 2.7 ns after SLP_N crosses half VDD at ss_cold, against 1.4 ns for the old footer (scratch transient of the gate buffer with 12.8 fF and 8.5 fF of gate wiring, SLP_N through 1 kohm with a 100 ps edge).

## Ground return and source line

Every island's source runs up in a 0.36 um Metal1 strip into a source rail, which is the bottom tie strip's Metal1 widened to 0.485 um with a 1.045 um Metal2 rail over it and a row of 154 Via1 along its length. The VSS pin is on that Metal2 rail, between columns 7 and 8. Each column's Metal3 source-line strap is 1.5 um wide, meets the rail of each row pair through four cuts of Via1 and Via2, and widens to 2.0 um over its island, where ten Via2 land on one Metal2 plate and eight Via1 on the two drain pads.

The layout script computes both resistances from its own dimensions and writes them to build/layout/core_return.sp. The return is a nodal solution of the two rails and their vias with every finger carrying an equal share, taken at the worst finger, plus the source contacts and strips. The source line is one column's path from the far row pair to its drains (Metal1 rail to the crossing, crossing cuts, strap, drain cuts and contacts) divided by 16, since in a row read every column carries one cell's current. The sheet and cut values are those of the kit's Magic extraction rules: the default variant for typical, and the high-end corner variant (hrhc, hrlc) for high, which raises the metals to 135 and 103 milliohm a square and also raises Via1 and Via2 to 20 ohm and Cont to 22 ohm a cut.

| Path | Typical | High |
|---|---|---|
| ground return, fingers to VSS pin (return_ohm) | 0.935 ohm | 1.206 ohm |
| source line, far row to footer drains (return_vssc_ohm) | 0.760 ohm | 1.342 ohm |
| both | 1.70 ohm | 2.55 ohm |

The footer's small-signal on-resistance at ss_cold (1.08 V, 0 C, gate at VDD) is 27.4 ohm, from a DC deck of the footer alone with its drain stepped from 1 mV to 2 mV, so a tenth is 2.74 ohm and both paths together stay below it at high resistance. The old footer read 63.7 ohm in the same deck. The cuts dominate: the four-cut crossings and the drain stacks give about four fifths of the source line, and the source contacts and the rail's far end most of the return.

The wide straps load the bitlines and wordlines more. In the extraction VSSC carries 399 fF against 280 fF, of which 84.7 fF go to the 32 bitlines, an inner bitline rises from 6.72 to 8.44 fF and a wordline from 14.5 to 15.8 fF. The macro benches on this layout (`signoff sim signoff/budlow.toml BENCH --corner NAME`, extracted core, capacitance only, so without the wiring resistance) gave the figures below. The access time at ss_cold is the 3.993 ns of the CI run of commit 7993fbf within 3 ps, so the heavier bitlines cost nothing visible.

| Run | Figure | CPU time |
|---|---|---|
| access, ss_cold | t_access 3.991 ns, read bounce 7.2 mV | 6.3 min |
| access, ff_hot | t_access 1.972 ns, read bounce 13.0 mV | 5.3 min |
| access, fs_hot | t_access 2.322 ns, read bounce 11.6 mV | 5.3 min |
| wakeup, ss_cold | t_wake 3.33 ns, VSSC 293.7 mV before the release | 3.5 min |

## Middle tie row

The array is split between rows 7 and 8 by a tie row 2.5 um high, as SRAM arrays place strap rows. Each half's NWell columns end in a row of well ties on both sides, and one substrate tie strip runs between them, joined to the left Metal3 VSS strap. The bitline tracks and the source-line straps cross it in Metal3, and the supply strap takes the two new well-tie rails. The kit deck's LU.b test passes any diffusion that touches the grown tie region anywhere, so `make -f layout/layout.mk ties` measures the worst Euclidean distance on the GDS (layout/ties.py, contacted ties only, a 25 nm grid over every diffusion).

| Distance | Before | Now | LU.b |
|---|---|---|---|
| N+ diffusion in PWell to a substrate tie | 19.79 um | 10.45 um | 20 um |
| P+ diffusion in NWell to a well tie | 18.87 um | 9.51 um | 20 um |

## Cross-coupling routes

QB's route climbed over the right pull-up to the left gate's contact while Q's ran straight, so Q carried 0.796 fF and QB 0.869 fF in every cell. Q's stub over the left pull-up now climbs to the same height as QB's, and the extraction gives 0.908 fF and 0.924 fF (cell r0c0), a difference of 1.7 % against 9 %. Q carries 0.11 fF more than before and QB 0.06 fF more.

## Results

`signoff run signoff/core.toml` ended SIGNOFF PASS: DRC clean, LVS matched uniquely (1594 devices), leakage_reduction 11.58 at ff_hot, and the planted fault core_vssc_open caught by LVS. The extracted net names (xr<row>c<col>_q and _qb, vssc) and the pins are unchanged. The core is 3180.5 um2 against 3009.7 um2.

The first DRC run failed M1.c1 once, at the clamp's gate contact, whose Metal1 stopped flush with the cut. Carrying the Metal1 0.05 um past the cut cleared it.
