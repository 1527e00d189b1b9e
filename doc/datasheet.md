# Budlow 256-bit retention SRAM macro

Budlow is a 256-bit SRAM macro, 16 words of 16 bits, for the always-on domain of a wearable chip on IHP SG13G2. It runs from one supply of 1.08 to 1.32 V between 0 and 70 C and keeps every bit through sleep. In sleep the source line of the array's pull-down transistors (VSSC) lifts off ground until the array's leakage equals the current of a diode-connected clamp, which cuts the array's leakage by 4 to 12 times. The sleep sequencer is powered through a switch that opens in sleep, and a latch that needs no clock holds the macro asleep.

Every figure below comes from a named run. "Extracted" means the drawn core's capacitance extraction with the other blocks as schematics with estimated wire loads, "schematic" means schematics only, and "model" the real-number model fitted to block runs of the extracted core. The corners are tt (1.2 V, 27 C), ss_cold (1.08 V, 0 C), ff_hot (1.32 V, 70 C), sf_cold (1.08 V, 0 C) and fs_hot (1.32 V, 70 C). Min, typ and max are taken over the five corners, typ being tt, unless a row names its corners.

## Pins

| Pin | Direction | Function |
|---|---|---|
| CLK | input | clock, whose rising edge starts an access and clocks the sequencer |
| CE | input | access enable, sampled on the rising edge of CLK |
| WE | input | write when high, read when low, sampled with CE |
| A[3:0] | input | word address |
| D[15:0] | input | write data |
| Q[15:0] | output | read data, held until the next read, for a load of one sg13g2_buf_1 input and 5 fF of wire |
| SLEEP | input | sleep request, high for sleep |
| RST_N | input | reset, active low, which clears the sleep latch and resets the sequencer |
| WAKE[3:0] | input | number of CLK cycles from the wake to READY, 0 counting as 1 |
| READY | output | high when the macro accepts accesses |
| VDD, VSS | supply | 1.08 to 1.32 V |

## Access

Inputs change while CLK is low and are sampled on its rising edge. With READY high and CE high, a high WE writes D into word A and a low WE reads word A onto Q, which holds it until the next read. The access time runs from the rising edge of CLK to Q crossing half of VDD, on the far row and the far column. Each Q is loaded by one sg13g2_buf_1 input and 5 fF of wire, and READY by the same. A heavier load on Q lengthens the access time, so Q should drive a buffer placed next to the macro. The design was verified with CLK at 20 MHz and inputs that change on its falling edge, a setup and a hold of half a period.

![Read of the far row at ss_cold](access.png)

## Sleep entry and exit

SLEEP is sampled on a rising edge of CLK. On the next falling edge the sequencer acknowledges, the sleep latch sets, READY falls, the footer turns off, the sequencer's supply switch opens and its reset is asserted. An access in the cycle that samples SLEEP completes, and from the next rising edge every access is ignored. CLK may stop after the falling edge. The source line then rises to its offset with the array's own leakage, which takes microseconds at the hot corners and milliseconds at the cold ones.

A falling SLEEP clears the latch at once, with or without CLK. The footer pulls the source line back to ground within the wake-up time, the sequencer's supply switch closes, and its reset is released after a delay that covers the supply's ramp. READY rises on the falling edge after the sequencer has counted max(WAKE, 1) rising edges of CLK. WAKE must cover the wake-up time. At 20 MHz one cycle covers it, with the READY margin of the timing table. A SLEEP pulse that no rising edge samples leaves the macro awake. A low RST_N in sleep clears the latch and wakes the macro as a falling SLEEP does. Once RST_N rises with SLEEP low, READY follows the count, and with SLEEP still high the macro enters sleep again on the next rising edge of CLK.

## Timing

| Figure | Min | Typ | Max | Unit | Condition | Source | Run |
|---|---|---|---|---|---|---|---|
| access time, CLK to Q | 2.114 | 2.813 | 4.336 | ns | far row and far column, both ways, one sg13g2_buf_1 input and 5 fF on each Q | extracted | make datasheet runs of b295bec |
| wake-up, SLEEP fall to VSSC within 20 mV | 1.642 | 2.200 | 3.401 | ns | from the settled offset | extracted | make datasheet runs of b295bec |
| READY margin over the wake-up, WAKE = 0 | 47.09 | 48.15 | 48.66 | ns | CLK back within one period | extracted | CI of bb4c1d0 |
| sequencer reset release after VDD_SEQ within 2 % | 6.93 | 6.93 | 8.50 | ns | | extracted | CI of bb4c1d0 |
| CLK rising edges from the sequencer's reset release to READY, WAKE = 2 | 2 | 2 | 2 | cycles | CLK at 20 MHz from a collapsed VDD_SEQ | extracted | CI of bb4c1d0 |

## Characteristics

| Figure | Min | Typ | Max | Unit | Condition | Source | Run |
|---|---|---|---|---|---|---|---|
| standby current, every bit held | 0.60 | 5.51 | 115.71 | nA | sleep, CLK stopped, settled | extracted | model bench's transistor standby, CI of bb4c1d0 |
| standby current, model | 0.61 | 5.62 | 116.02 | nA | as above | model | model bench, CI of bb4c1d0 |
| sleep offset (VSSC) | 224.6 | 242.7 | 296.2 | mV | as above | extracted | model bench's transistor standby, CI of bb4c1d0 |
| leakage reduction, array | 4.12 | 5.18 | 11.53 | | source-line current awake over asleep, settled, ss_cold stopped | extracted | make datasheet runs of b295bec |
| leakage reduction, whole macro | 3.00 | 3.72 | 6.57 | | supply current awake and idle over asleep, ss_cold stopped | extracted | make datasheet runs of b295bec |
| idle current awake, CLK stopped | 9.05 | 20.5 | 750 | nA | ss_cold stopped | extracted | make datasheet runs of b295bec |
| active power, reads and writes alternating | 35.6 | 46.2 | 60.3 | uW | 20 MHz, toggling data, every read checked | extracted | make datasheet runs of b295bec |
| hold SNM in sleep, worst of 30 samples of 32 cells | 249.7 | 283.9 | 293.1 | mV | 1.08 V, probes at the largest offset (367 mV) | schematic cell | CI of bb4c1d0 |
| read SNM, worst of 30 samples of 32 cells | 69.4 | 124.2 | 167.1 | mV | 1.08 V, bitlines 50 mV above VDD, VSSC 30 mV | schematic cell | CI of bb4c1d0 |
| read SNM with the sense amplifier's droop, worst of 30 samples of 32 cells | 77.6 | | 91.9 | mV | 1.08 V, bitlines 200 mV below VDD, VSSC 30 mV, ff_hot and fs_hot | schematic cell | CI of bb4c1d0 |
| sense amplifier offset sigma, 30 samples | 5.20 | 5.75 | 6.58 | mV | untrimmed | schematic | CI of bb4c1d0 |
| bitline split at SAE | 465.9 | | 522.9 | mV | ss_cold and sf_cold | schematic column | CI of bb4c1d0 |
| droop of the read cell's high-side bitline while SAE is high | 91.3 | | 163.9 | mV | ss_cold, sf_cold and fs_hot | schematic column | CI of bb4c1d0 |
| rise above VDD of the read cell's low-side bitline | 31.5 | | 33.9 | mV | precharge release, ss_cold, sf_cold and fs_hot | schematic column | CI of bb4c1d0 |
| VSSC bounce of a whole-row read | 7.86 | 10.89 | 14.40 | mV | drawn return at high metal resistance | extracted | CI of bb4c1d0 |

The standby current of the model against the settled transistor standby is within 2.0 % at every corner (model bench, CI of bb4c1d0), and the model's record over the corners is in doc/records.md. The standby bench waits 1 ms in sleep, which settles the source line at the hot corners only, so at ss_cold the settled figures come from the model bench and its transistor standby, which starts from the core's own solved operating point. The active power row of the specification stands at tt, where the program draws 46.2 uW against 60 uW. At ff_hot the same program draws 60.3 uW.

## Sleep current per bit

At tt the macro draws 21.5 pA a bit in sleep, and 452 pA a bit at ff_hot (5.51 and 115.71 nA for 256 bits, model bench's transistor standby, CI of bb4c1d0). The array alone carries 41.8 nA of the 116.0 nA at ff_hot (163 pA a bit, model bench), and the periphery, with its control block, decoder, 16 columns and sleep control, most of the rest. The kit's stock SRAM macro of 256 words of 16 bits (Liberty RM_IHPSG13_1P_256x16_c2_bm_bist, its typical, fast and slow libraries) gives a cell leakage power of 49.50 nW at 1.20 V and 25 C, 117.40 nW at 1.32 V and -55 C, and 326.65 nW at 1.08 V and 125 C. For its 4096 bits these are 10.1, 21.7 and 73.8 pA a bit. That macro has no sleep mode, and its Liberty gives no figure at 70 C. Budlow's small array leaves its periphery the larger share, so a bit costs more than in the kit's macro at tt. The offset pays off in the array, whose current falls 4 to 12 times in sleep.

## Idle current and leakage reduction

Awake and idle with CLK stopped, the macro draws 20.5 nA at tt and 750 nA at ff_hot. In sleep the array's source-line current falls by 5.18 at tt and 11.53 at ff_hot (the leakage reduction of the specification, which the core_leakage row of signoff/core.toml holds at 11.5 on the drawn core), and the whole macro's supply current by 3.72 and 6.48, because the periphery keeps its leakage in sleep (standby bench, make datasheet runs of b295bec). At sf_cold, where the slow NMOS leave the fast PMOS pull-ups the larger share, the array's reduction is 4.12 and the macro's 3.00.

## A clock in sleep

A clock that keeps running in sleep reaches only the control block's first gate and the unpowered sequencer's pins. At ff_hot the supply current was 115.71 nA with CLK stopped, 115.76 nA with CLK at 32 kHz and 115.64 nA at 20 MHz, so within 0.1 nA of each other. The CLK pin takes 1.37 nA from its driver at 32 kHz and 469 nA at 20 MHz, the charge of its rising edges and its leakage while high. At fs_hot the figures are 31.45, 31.48 and 31.21 nA, and 1.04 and 454 nA from the driver (sleep_clock bench of signoff/sweeps/datasheet.toml, make datasheet runs of b295bec).

## Area

The drawn core, with its 256 cells, the 32 um footer along the bottom edge, the clamp and the tie row across the middle, measures 68.34 um by 46.54 um, 3180.5 um2, from build/layout/core.gds of layout/core.py. A cell is 3.90 um by 2.34 um (9.13 um2), and the 256 cells fill 73 % of the core, which gives 80.5 kbit per mm2 for the core. The periphery is not drawn.

![Drawn core](core_layout.png)

## Retention against supply and temperature

Every bit was held down to 0.25 V at tt and 0 C, and the worst corner of the sweep, ff at 70 C, held down to 0.31 V and lost data at 0.30 V (30 mismatch samples of 32 cells, probes at the model's sleep offset for that supply, make sweep-vdd run in a clean clone of 59ef221, doc/records.md). The model carries the standby current and offset over the sweep. The transistors check it within 4 % at 1.32 V at all nine corners, and within 6.5 % at 0.84, 0.48 and 0.36 V at tt and 27 C and at ff and 70 C. Below 0.6 V the model extrapolates its block runs, and below 0.36 V it is unchecked.

| Process | Lowest supply held at 0 C | at 27 C | at 70 C | Standby at 1.32 V and 70 C (model) |
|---|---|---|---|---|
| tt | 0.25 V | 0.27 V | 0.30 V | 22.7 nA |
| ss | 0.21 V | 0.24 V | 0.28 V | 4.46 nA |
| ff | 0.27 V | 0.28 V | 0.31 V | 116 nA |

![Standby current and sleep offset against temperature at 1.32 V](standby_temperature.png)

The hold SNM row holds its probes at the largest sleep offset (367 mV at 1.08 V). The worst cell of its 30 samples at ff_hot, sample 24, keeps 250 mV (snm bench at ff_hot and 1.08 V, 30 samples).

![Hold butterfly of the worst cell at ff_hot and 1.08 V](butterfly.png)
