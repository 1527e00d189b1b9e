# Read disturb from the sense amplifier's kickback

When SAE rises, the tail of the sense amplifier's input pair falls and pulls both floating bitlines down through the gate capacitance of the 6.0/0.2 um input devices. In a read the wordline stays open until the output latch has taken the result, so the read cell's high node sits behind an on access device while its bitline droops. The cell's pull-up (0.15/1.2 um) is weak, and a deep enough droop would act as a partial write of the high node.

With a split near zero the kickback takes both bitlines down by about 0.55 V (saoffset bench, fs_hot, note Sense amplifier offset with floating bitlines). In a read the split at SAE is large, the bitline on the cell's low side is discharged to ground by then, and the high side droops far less.

## Droop in a read

A scratch copy of the split bench saved the wordlines, both bitlines and the storage nodes of the two read cells (row 14 holding 0, row 15 holding 1), and was run once at each corner at its own supply and at fs_hot at 1.08 V (`signoff sim` of the copy, nominal devices). The droop is VDD less the lowest level of the high-side bitline while SAE and the wordline are both high. The storage nodes are taken while the wordline is open. Each figure is the worse of the two reads.

| Corner | VDD | Split at SAE | Droop | High node, lowest | Low node, highest | Smallest storage split | CPU |
|---|---|---|---|---|---|---|---|
| fs_hot | 1.32 V | 815.7 mV | 163.9 mV | 1296.9 mV | 123.4 mV | 1223.7 mV | 76 s |
| ff_hot | 1.32 V | 822.8 mV | 145.8 mV | 1295.3 mV | 133.6 mV | 1218.4 mV | 77 s |
| tt | 1.20 V | 654.9 mV | 128.4 mV | 1179.9 mV | 107.2 mV | 1111.1 mV | 86 s |
| ss_cold | 1.08 V | 522.9 mV | 98.2 mV | 1062.4 mV | 86.6 mV | 1002.3 mV | 123 s |
| sf_cold | 1.08 V | 465.9 mV | 91.3 mV | 1063.0 mV | 94.3 mV | 996.9 mV | 171 s |
| fs_hot | 1.08 V | 720.8 mV | 118.2 mV | 1059.4 mV | 103.3 mV | 998.8 mV | 86 s |

Every read cell and every load cell on the read rows held its data to the end of the run. The access device stays below its threshold at these droops, so the high node dips by at most 25 mV, and the low node's highest level is the ordinary read bump at the start of the access, not the kickback.

The droop grows as the split at SAE shrinks. Three further copies at fs_hot and 1.08 V replaced the two read cells to give smaller splits:

| Read cell | Split at SAE | Droop | CPU |
|---|---|---|---|
| both access devices 4.5 sigma weak (90 mV gate offset, 20.1 mV sigma at 0.15/0.25 um) | 633.0 mV | 124.9 mV | 102 s |
| access devices 0.15/1.0 um | 327.8 mV | 281.2 mV | 82 s |
| access devices 0.15/2.5 um | 97.2 mV | 362.0 mV | 78 s |

Mismatch in the read cell moves the droop by a few millivolts only. The lengthened access devices stand in for a sense delay that leaves a small split, and are not cells the array can hold.

## Static bound with mismatch

The snm bench gives the margin with mismatch. Its 32 probes are swept a third time, as in the read sweep (wordline at VDD, VSSC at 30 mV) but with both bitlines held below VDD. Holding both bitlines at the high side's lowest level bounds the read, because the high node sees its bitline's lowest level all through the sweep and the low node sees a higher bitline, and so a larger read bump, than in the read. Nominal read SNM at 1.08 V, from scratch copies of the bench:

| Droop | fs_hot | ff_hot |
|---|---|---|
| 0 | 140.9 mV | 127.2 mV |
| 200 mV | 146.7 mV | 133.5 mV |
| 300 mV | 145.1 mV | 128.1 mV |
| 400 mV | 87.2 mV | 59.9 mV |
| 500 mV | 0 | 0 |

Up to about 300 mV the lower bitline costs nothing, since it mostly lowers the read bump on the low node. Beyond that the access device turns on against the pull-up and the butterfly closes quickly.

The bench holds the droop at 200 mV (read_droop in benches/snm.sp), above the deepest droop measured at any corner (163.9 mV at fs_hot). Its figure disturb_snm_mv is judged by the row read_disturb_snm against the read SNM floor of the row read_snm, 50 mV, at ff_hot and fs_hot, the corners with the lowest read SNM. The split bench prints droop_mv, and the row read_droop_held keeps it at most 200 mV at fs_hot, where it is deepest, and at ss_cold and sf_cold, where the split at SAE is smallest. The split bench now also fails when either read cell has lost its data at the end of the run.

## Results

Thirty samples at 1.08 V (`signoff sim signoff/budlow.toml snm --corner C -j 1`), and the split bench at three corners (`signoff sim signoff/budlow.toml split --corner C`):

| Row | Corner | Figure | Limit | Worst sample | CPU |
|---|---|---|---|---|---|
| read_disturb_snm | fs_hot | 91.85 mV | at least 50 mV | 15 (read_snm there 85.56 mV, bitlines at VDD) | 174 s for 60 samples |
| read_disturb_snm | ff_hot | 77.62 mV | at least 50 mV | 15 (read_snm there 71.02 mV, bitlines at VDD) | 195 s for 60 samples |
| read_droop_held | fs_hot | 163.9 mV | at most 200 mV | | 93 s |
| read_droop_held | ss_cold | 98.2 mV | at most 200 mV | | 120 s |
| read_droop_held | sf_cold | 91.3 mV | at most 200 mV | | 187 s |

Both rows are met. The kickback does not disturb the read cell, because the sense delay leaves a split of 466 mV or more at SAE at every corner. The margin rests on that split and not on the 60 mV floor of the row bitline_split. The same 30 samples at ff_hot with the droop held at 362 mV, as after a read with a 97 mV split, gave 27.52 mV, with 12 of 30 samples below 50 mV (`--at read_droop=0.36`, 166 s). A sense delay cut towards a 100 mV split therefore needs a disturb-free sense amplifier (an input pair isolated from the bitlines, or the wordline closed at SAE) and fails read_droop_held first.

## Cost

The third sweep raises the Newton iterations of one snm sample from 1119 to 1770, about 0.8 s more a sample, and about 4 CPU minutes over the 300 samples of a CI run. The split bench runs at fs_hot as well, about 1.5 CPU minutes more. The sweeps of `make sweep-vdd` carry the third sweep too.

## Bitlines above VDD

When the precharge releases the bitlines, its gate's rise couples both of them up, to 1.352 V at fs_hot and 1.32 V, just as the wordline opens. The cell's low node then sees a bitline above VDD and a larger read bump than the read sweep gave with its bitlines at VDD. After SAE falls the high-side bitline rises further, to 1.475 V at fs_hot, but by then the wordline is closing and that bitline sits on the cell's high node, so it cannot disturb the cell. The low-side bitline is near ground at that time.

The split bench prints overshoot_mv, the highest level above VDD of the read cell's low-side bitline from the clock edge until its wordline closes, the larger of the two reads. It gave 31.5 mV at ss_cold, 32.2 mV at sf_cold, 33.9 mV at fs_hot and 33.7 mV at ff_hot (`signoff sim signoff/budlow.toml split --corner C`). The snm bench's read sweep now holds both probe bitlines 50 mV above VDD (read_overshoot in benches/snm.sp), and the row read_overshoot_held keeps overshoot_mv at most 50 mV at the split bench's corners. With the raised bitlines the worst read SNM at ff_hot and 1.08 V fell from 71.02 to 69.43 mV (sample 15, `signoff sim signoff/budlow.toml snm --corner ff_hot`), against the 50 mV of read_snm.

A bitline 155 mV above VDD forward-biases the precharge devices' drains to their well by that much, which passes no current of note, and the precharge pulls it back to VDD within 0.8 ns.
