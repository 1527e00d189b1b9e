# Estimated wire loads of the schematic blocks

The blocks that stay schematic (sense_amp, column_driver, control, row_decoder and sleep_control) carry estimated wire loads on their internal nodes, as the kit's cparasitic. Each load is the wire length that a compact layout of the block would need, at about 0.1 to 0.15 fF a micrometre, which is what the extraction of the core gives for its bitlines (6.35 fF on 37 um of Metal3) and wordlines. The midpoints of series stacks share their diffusion and carry no wire. The wires between blocks stay in spice/macro.spice, which gained ACC_EN (2 fF, from the sleep control to the clock gate).

| Block | Nets | Load each | Reason |
|---|---|---|---|
| sense_amp | D1, D2 | 0.6 fF | preamplifier outputs to the latch pair gates, about 4 um |
| sense_amp | P1, P2 | 0.8 fF | latch nodes with the cross-coupling and the clear and output gates, about 6 um |
| sense_amp | LT | 0.8 fF | head rail across both 4 um pair devices |
| sense_amp | TAIL, FOOT, X1, X2 | 0.3 to 0.4 fF | short straps between wide devices |
| sense_amp | SAE_N | 0.6 fF | enable to the head and both clear gates |
| sense_amp | SETB, RSTN, RST, QB | 0.3 to 0.5 fF | local output stage |
| column_driver | DB, WRITE | 0.4 fF | data inverter to the far write pull-down, shared write foot |
| control | START, PULSE_N, START_N, PULSE | 1.0 to 1.5 fF | nets that cross the block to the stage resets, 12 to 15 um |
| control | the other 15 internal nets | 0.4 to 0.6 fF | neighbour stages, 3 to 5 um |
| row_decoder | TRUE0 to TRUE3, COMP0 to COMP3 | 4 fF | predecoded lines along the 16 select gates, the height of the array (about 38 um) |
| row_decoder | AN0 to AN3, TRUE_N, COMP_N, WL_N | 0.3 to 0.5 fF | local |
| sleep_control | LATCH | 1.0 fF | latch output to the footer enable and the wide switch gate |
| sleep_control | LATCH_N, ACC_N, READY_N, HOLD, DELAY, DELAY_N | 0.3 to 0.5 fF | local |

The sense amplifier's loads are equal on the two sides of the pair, as its layout is to be mirrored, so they add no systematic offset.

## Effect on timing

The access bench at ss_cold and the split bench at sf_cold, with `signoff sim signoff/budlow.toml BENCH --corner NAME`:

| Netlist | Access time, ss_cold | Split at SAE, sf_cold | SAE delay, sf_cold |
|---|---|---|---|
| before the stacked control pull-ups, no wire loads (CI of 7993fbf, as the README gives) | 3.993 ns | 461 mV | |
| stacked control pull-ups, no wire loads | 4.017 ns | | |
| stacked pull-ups, wire loads in the decoder only | 4.017 ns | | |
| stacked pull-ups, every wire load | 4.336 ns | 450 mV | 2.018 ns |

The runs without some of the loads used copies of the netlists under build/. The decoder's loads cost nothing measurable, since the wordline path is set by the wordline drivers. The remaining 0.32 ns comes from the loads in the control block and the columns: the delay stages of the sense chain are sized by their gate loads (0.5 um), and a wire load on SENSE1, SENSE and PULSE slows them in proportion. The split at SAE is still 7.5 times the 60 mV bound, so the sense chain's gate loads can be cut to take the delay back. That was not done here, because it would have changed the netlists under the sequence runs. The access time stays within the specification's 5 ns, above the 3.5 ns design target.
