# Single pull-ups of the control drivers that sit low in sleep

In sleep CLK is stopped and ACC_EN is low, so START, PULSE, LATE, PRE_INT and PRE_N sit low and the pull-ups of their drivers sit off with the whole supply across them. Five of these drivers (xstart, xpulseb, xlate1, xpre and xpred) were single minimum-length PMOS, against the rule that the block's own control_driver follows, and at ff_hot they drew 12.9 nA of the block's 21.0 nA. The other outputs that sit low in sleep (WLEN_INT, SENSE, the delay stages W2 and W4, WLEN, SAE and WEI) already had a stacked or long pull-up.

## Fix

Each of the five now has its pull-up as two series devices: xstart, xpulseb, xlate1 and xpred are control_driver instances (which gained an nlength parameter for the slow trailing edge of xlate1), and xpre is control_driver_nand2, a NAND2 with a stacked pull-up on each input. The stacks are wider than the devices they replace, so the rising edges keep their speed, and the gates that drive the wider inputs were made stronger in the devices that are on or stacked in sleep (the NMOS of xgate, xpulse and xpre, the PMOS of xpulse and xpreb).

| Driver | Pull-up before | Pull-up after | Off current at ff_hot, before | after |
|---|---|---|---|---|
| xpred (PRE_N) | 2.0/0.13 | 2 x 3.0/0.13 | 4.44 nA | 1.65 nA |
| xstart (START) | 1.0/0.13 | 2 x 1.8/0.13 | 2.54 nA | 1.08 nA |
| xpre (PRE_INT) | 2 x 0.4/0.13 in parallel | 2 stacks of 2 x 0.6/0.13 | 2.51 nA | 0.96 nA |
| xpulseb (PULSE) | 0.6/0.13 | 2 x 0.9/0.13 | 1.72 nA | 0.64 nA |
| xlate1 (LATE) | 0.6/0.13 | 2 x 0.9/0.13 | 1.72 nA | 0.64 nA |

The wider NMOS of xpulse leaks 0.6 nA more, since only one device of its stack is off in sleep, and the wider on NMOS add some gate current.

## Sleep current of the block

The control block alone in its sleep state (benches/control_sleep.sp: CLK, CE, WE and ACC_EN low through kit rppd, the macro's wire loads on the outputs, operating point with the levels checked, nominal devices):

| Corner | Before | After |
|---|---|---|
| ff_hot | 21.04 nA | 14.45 nA |
| tt | 0.70 nA | 0.64 nA |

The saving is 6.6 nA at ff_hot, about half of the 13 nA that the five pull-ups drew, because a stack of two still leaks about a quarter of a single device of the same width. The estimated wire loads add no DC current and leave these figures unchanged. The deck is run with `signoff sim signoff/sweeps/studies.toml control_sleep --corner NAME`.

## Timing

One column with its 16 cells, the control and the decoder (a copy of the split bench with three reads and a write), at sf_cold, schematic without the new wire loads:

| Figure | Before | After |
|---|---|---|
| CLK to WLEN | 0.665 ns | 0.704 ns |
| CLK to SAE | 1.853 ns | 1.874 ns |
| CLK to Q, read of a 0 | 3.203 ns | 3.225 ns |
| bitline split at SAE, smaller | 461 mV | 441 mV |
| write enable width | 3.10 ns | 3.21 ns |
| CLK to precharge restart | 5.09 ns | 5.73 ns |

The access pulse ends later because the wider stacks load the slow trailing edges of LATE and PRE_B. The precharge still restarts long before CLK falls at 25 ns. The figures of the access and split benches on the final netlists, with the wire loads, are given in the note Estimated wire loads of the schematic blocks.
